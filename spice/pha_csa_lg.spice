.subckt pha_csa_lg vdd vss vgl vcm core fb outl fbl ib

* bias
XMB0 ib ib vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 10u reference diode
XMB2 vbp ib vss vss sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 5u into the pmos reference
XMB1 vbp vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; pmos unit, 5u per 10u of width
XMB4 vbpc ib vss vss sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 5u
XMB3 vbpc vbpc vdd vdd sg13_hv_pmos w=3u l=1u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; output cascode gate near vdd - 1 v
XMB5 vbnc vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; 5u
XMB6 vbnc vbnc vss vss sg13_hv_nmos w=1u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; fold nodes near 0.45 v

* pmos input pair, 15u each
XMPT sp vbp vdd vdd sg13_hv_pmos w=60u l=1u ng=4 ad=18p as=18p pd=121.8u ps=121.8u ; 30u tail
XM1 folda vgl sp sp sg13_hv_pmos w=200u l=1u ng=8 ad=60p as=60p pd=404.8u ps=404.8u ; weak inversion
XM2 foldb vref sp sp sg13_hv_pmos w=200u l=1u ng=8 ad=60p as=60p pd=404.8u ps=404.8u ; matches xm1

* folded cascode, 10u per branch
XMNA folda ib vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; 25u sink
XMNB foldb ib vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; 25u sink
XMCA core vbnc folda vss sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u
XMCB mg vbnc foldb vss sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u
XMPA ta mg vdd vdd sg13_hv_pmos w=40u l=1u ng=2 ad=12p as=12p pd=81.2u ps=81.2u ; wide, the output reaches vdd - 0.5 v
XMPB tb mg vdd vdd sg13_hv_pmos w=40u l=1u ng=2 ad=12p as=12p pd=81.2u ps=81.2u
XMQA core vbpc ta vdd sg13_hv_pmos w=40u l=0.5u ng=2 ad=12p as=12p pd=81.2u ps=81.2u
XMQB mg vbpc tb vdd sg13_hv_pmos w=40u l=0.5u ng=2 ad=12p as=12p pd=81.2u ps=81.2u

* reference filter
* A large charge swings the high-gain pair's sources, which moves vcm by up to
* 60 uV for several us; the lg amplifier read that 6.5 times over and read
* 12 MIP 2 % high. The 86 us filter holds its reference over the pulse. The
* resistor's noise current flows into vcm too, so it is as large as the one in
* pha_vref; 2.1 megohm added 7 % to the high-gain noise power.
* The 10 megohm resistor is drawn as 34 units of 99.32 um, because one
* 3380 um strip fits no array; the shorter units make up for the
* contacts of the 33 extra heads, so the chain matches the strip within 0.01 %.
XRV0 vcm v1 vss rhigh w=0.5u l=99.32u b=0 ; 10 megohm in all
XRV1 v1 v2 vss rhigh w=0.5u l=99.32u b=0
XRV2 v2 v3 vss rhigh w=0.5u l=99.32u b=0
XRV3 v3 v4 vss rhigh w=0.5u l=99.32u b=0
XRV4 v4 v5 vss rhigh w=0.5u l=99.32u b=0
XRV5 v5 v6 vss rhigh w=0.5u l=99.32u b=0
XRV6 v6 v7 vss rhigh w=0.5u l=99.32u b=0
XRV7 v7 v8 vss rhigh w=0.5u l=99.32u b=0
XRV8 v8 v9 vss rhigh w=0.5u l=99.32u b=0
XRV9 v9 v10 vss rhigh w=0.5u l=99.32u b=0
XRV10 v10 v11 vss rhigh w=0.5u l=99.32u b=0
XRV11 v11 v12 vss rhigh w=0.5u l=99.32u b=0
XRV12 v12 v13 vss rhigh w=0.5u l=99.32u b=0
XRV13 v13 v14 vss rhigh w=0.5u l=99.32u b=0
XRV14 v14 v15 vss rhigh w=0.5u l=99.32u b=0
XRV15 v15 v16 vss rhigh w=0.5u l=99.32u b=0
XRV16 v16 v17 vss rhigh w=0.5u l=99.32u b=0
XRV17 v17 v18 vss rhigh w=0.5u l=99.32u b=0
XRV18 v18 v19 vss rhigh w=0.5u l=99.32u b=0
XRV19 v19 v20 vss rhigh w=0.5u l=99.32u b=0
XRV20 v20 v21 vss rhigh w=0.5u l=99.32u b=0
XRV21 v21 v22 vss rhigh w=0.5u l=99.32u b=0
XRV22 v22 v23 vss rhigh w=0.5u l=99.32u b=0
XRV23 v23 v24 vss rhigh w=0.5u l=99.32u b=0
XRV24 v24 v25 vss rhigh w=0.5u l=99.32u b=0
XRV25 v25 v26 vss rhigh w=0.5u l=99.32u b=0
XRV26 v26 v27 vss rhigh w=0.5u l=99.32u b=0
XRV27 v27 v28 vss rhigh w=0.5u l=99.32u b=0
XRV28 v28 v29 vss rhigh w=0.5u l=99.32u b=0
XRV29 v29 v30 vss rhigh w=0.5u l=99.32u b=0
XRV30 v30 v31 vss rhigh w=0.5u l=99.32u b=0
XRV31 v31 v32 vss rhigh w=0.5u l=99.32u b=0
XRV32 v32 v33 vss rhigh w=0.5u l=99.32u b=0
XRV33 v33 vref vss rhigh w=0.5u l=99.32u b=0
XCV vss vref vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u ; 8.6p gate unit

* input capacitance, keeps the feedback factor low
XCI vgl vss cap_cmim w=75u l=75u ; 8.4p

* feedback, one cap unit and eight rf units
* Rf_L is eight 1.4 um units rather than sixteen Rf_H units. The substrate
* capacitance along a 2.5 um string is 0.3 of cf_l and gave the charge gain a
* corner term of 1.4 %, while 0.7 um units left rf_l's mismatch as most of the
* range ratio's spread.
* returned from fb, which the parent ties to core
XCF fb vgl cap_cmim w=32.1u l=32.1u ; 1.55p, cf_l
XRF0 fb f1 vss rhigh w=1.4u l=106.8u b=0 ; 110k, eight make rf_l = 4 rf_h
XRF1 f1 f2 vss rhigh w=1.4u l=106.8u b=0
XRF2 f2 f3 vss rhigh w=1.4u l=106.8u b=0
XRF3 f3 f4 vss rhigh w=1.4u l=106.8u b=0
XRF4 f4 f5 vss rhigh w=1.4u l=106.8u b=0
XRF5 f5 f6 vss rhigh w=1.4u l=106.8u b=0
XRF6 f6 f7 vss rhigh w=1.4u l=106.8u b=0
XRF7 f7 vgl vss rhigh w=1.4u l=106.8u b=0

* output buffer, outside the loop, because the hold pole resistor loads outl
* with 68 kohm in the signal band and cut the open-loop gain to 40 db, which
* left the charge gain 6 % dependent on the corner
XMBB bb vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; 5u, a 30u output stage is plenty for 68k and the hold capacitor
XBUF vdd vss core outl fbl bb pha_buf

.ends pha_csa_lg
