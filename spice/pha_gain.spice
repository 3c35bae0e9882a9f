.subckt pha_gain vdd vss in vcmg out fb ib

* bias
XMB ib ib vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; low vov, same as the buffer
XMT tail ib vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=12p as=12p pd=82.4u ps=82.4u ; 20 ua tail

* input lag
* The lg pulse reaches its hold capacitor about 60 ns after this one (the
* substrate capacitance along r_l and the lg buffer). The hold sits before the
* peak at slow_cold and after it at fast_hot, so that delay moved the range
* ratio by +0.8 % and -0.6 %. This lag, about 30 ns at tt, grows with rhigh
* as the r_l term does. Its capacitor loads outh above the core's open-loop
* pole, where the input resistance is (1 + c_l/cf_h)/gm, so it is kept small:
* 1 pF took 100 khz to 86.7 ohm at slow_cold.
XRL in inl vss rhigh w=1u l=75.4u b=0 ; 112k
XCL inl vss cap_cmim w=12.9u l=12.9u ; 0.25p

* input pair
XM1 d1 tap tail vss sg13_hv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u ; gm for a 10 mhz loop with 0.6 pf
XM2 d2 inl tail vss sg13_hv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u
XM3 d1 d1 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; density matched to xm6
XM4 d2 d1 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* output stage
XM6 out d2 vdd vdd sg13_hv_pmos w=120u l=1u ng=8 ad=36p as=36p pd=244.8u ps=244.8u ; 60 ua, saturated up to 2.40 v at vdd 3.0 v
XM7 out ib vss vss sg13_hv_nmos w=120u l=2u ng=8 ad=36p as=36p pd=244.8u ps=244.8u ; 6 x bias, the hold pole and the r string take under 30 ua

* compensation
XRZ d2 cz vss rhigh w=1u l=3u b=0 ; zero near the output pole
XCC cz out cap_cmim w=20u l=20u ; 0.6 pf, delay near 12 ns

* feedback, returned from fb, which every parent ties to out
* r2/r1 = 29/10 units of 2.1 kohm, 12/18 um for a ratio sigma near 0.10 %
* unit resistors in series keep the ratio free of contact and end effects
XR2_1 fb f2_1 vss rhigh w=12u l=18u b=0
XR2_2 f2_1 f2_2 vss rhigh w=12u l=18u b=0
XR2_3 f2_2 f2_3 vss rhigh w=12u l=18u b=0
XR2_4 f2_3 f2_4 vss rhigh w=12u l=18u b=0
XR2_5 f2_4 f2_5 vss rhigh w=12u l=18u b=0
XR2_6 f2_5 f2_6 vss rhigh w=12u l=18u b=0
XR2_7 f2_6 f2_7 vss rhigh w=12u l=18u b=0
XR2_8 f2_7 f2_8 vss rhigh w=12u l=18u b=0
XR2_9 f2_8 f2_9 vss rhigh w=12u l=18u b=0
XR2_10 f2_9 f2_10 vss rhigh w=12u l=18u b=0
XR2_11 f2_10 f2_11 vss rhigh w=12u l=18u b=0
XR2_12 f2_11 f2_12 vss rhigh w=12u l=18u b=0
XR2_13 f2_12 f2_13 vss rhigh w=12u l=18u b=0
XR2_14 f2_13 f2_14 vss rhigh w=12u l=18u b=0
XR2_15 f2_14 f2_15 vss rhigh w=12u l=18u b=0
XR2_16 f2_15 f2_16 vss rhigh w=12u l=18u b=0
XR2_17 f2_16 f2_17 vss rhigh w=12u l=18u b=0
XR2_18 f2_17 f2_18 vss rhigh w=12u l=18u b=0
XR2_19 f2_18 f2_19 vss rhigh w=12u l=18u b=0
XR2_20 f2_19 f2_20 vss rhigh w=12u l=18u b=0
XR2_21 f2_20 f2_21 vss rhigh w=12u l=18u b=0
XR2_22 f2_21 f2_22 vss rhigh w=12u l=18u b=0
XR2_23 f2_22 f2_23 vss rhigh w=12u l=18u b=0
XR2_24 f2_23 f2_24 vss rhigh w=12u l=18u b=0
XR2_25 f2_24 f2_25 vss rhigh w=12u l=18u b=0
XR2_26 f2_25 f2_26 vss rhigh w=12u l=18u b=0
XR2_27 f2_26 f2_27 vss rhigh w=12u l=18u b=0
XR2_28 f2_27 f2_28 vss rhigh w=12u l=18u b=0
XR2_29 f2_28 tap vss rhigh w=12u l=18u b=0
XR1_1 tap f1_1 vss rhigh w=12u l=18u b=0
XR1_2 f1_1 f1_2 vss rhigh w=12u l=18u b=0
XR1_3 f1_2 f1_3 vss rhigh w=12u l=18u b=0
XR1_4 f1_3 f1_4 vss rhigh w=12u l=18u b=0
XR1_5 f1_4 f1_5 vss rhigh w=12u l=18u b=0
XR1_6 f1_5 f1_6 vss rhigh w=12u l=18u b=0
XR1_7 f1_6 f1_7 vss rhigh w=12u l=18u b=0
XR1_8 f1_7 f1_8 vss rhigh w=12u l=18u b=0
XR1_9 f1_8 f1_9 vss rhigh w=12u l=18u b=0
XR1_10 f1_9 vcmg vss rhigh w=12u l=18u b=0

* the wide units carry about 0.7 pf to the substrate along the string, which cost
* 35 degrees of phase margin; capacitors in the ratio of the resistors keep the
* divider flat to well past the loop's crossing
XC2 fb tap cap_cmim w=18.3u l=18.3u ; 0.5 pf across r2
XC1 tap vcmg cap_cmim w=31.1u l=31.1u ; 1.45 pf across r1, 2.9 x xc2
Cw_out out vss 50f ; route to the hold input
.ends
