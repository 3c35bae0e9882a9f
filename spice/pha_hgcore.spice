.subckt pha_hgcore vdd vss pad vgh vgl vcm outh fb ib

* split array, 43k units with a dummy at each end
XRD0 vss vss vss rhigh w=1u l=29u b=0 ; dummy
XRH0 pad vgh vss rhigh w=1u l=29u b=0 ; 43k unit, ten in parallel make r_h
XRH1 pad vgh vss rhigh w=1u l=29u b=0
XRH2 pad vgh vss rhigh w=1u l=29u b=0
XRH3 pad vgh vss rhigh w=1u l=29u b=0
XRH4 pad vgh vss rhigh w=1u l=29u b=0
XRH5 pad vgh vss rhigh w=1u l=29u b=0
XRH6 pad vgh vss rhigh w=1u l=29u b=0
XRH7 pad vgh vss rhigh w=1u l=29u b=0
XRH8 pad vgh vss rhigh w=1u l=29u b=0
XRH9 pad vgh vss rhigh w=1u l=29u b=0
XRL0 pad l1 vss rhigh w=1u l=29u b=0 ; ten in series make r_l
XRL1 l1 l2 vss rhigh w=1u l=29u b=0
XRL2 l2 l3 vss rhigh w=1u l=29u b=0
XRL3 l3 l4 vss rhigh w=1u l=29u b=0
XRL4 l4 l5 vss rhigh w=1u l=29u b=0
XRL5 l5 l6 vss rhigh w=1u l=29u b=0
XRL6 l6 l7 vss rhigh w=1u l=29u b=0
XRL7 l7 l8 vss rhigh w=1u l=29u b=0
XRL8 l8 l9 vss rhigh w=1u l=29u b=0
XRL9 l9 vgl vss rhigh w=1u l=29u b=0
XRD1 vss vss vss rhigh w=1u l=29u b=0 ; dummy

* bias
XMB0 ib ib vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 10u reference diode, long l for matching
XMB2 vbp ib vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 10u into the pmos reference
XMB1 vbp vbp vdd vdd sg13_hv_pmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u ; pmos unit for the tail and loads
XMB4 vbpc ib vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u
XMB3 vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; weak diode, sets the output cascode gate
XMB5 vbnc vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; 5u
XMB6 vbnc vbnc sn vss sg13_hv_nmos w=1.5u l=4u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; fold about 0.5 v above sn
XMB7 vbc vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; 5u
XMB8 vbc vbc sn vss sg13_hv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; d3 about 0.15 v above sn
XMB10 vbcp ib vss vss sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 5u
XMB9 vbcp vbcp sp sp sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; d1 about 0.25 v below sp

* cascode gates follow their source nodes at high frequency
XCB1 vbnc sn cap_cmim w=40u l=40u ; 2.4p
XCB2 vbc sn cap_cmim w=40u l=40u ; 2.4p
XCB3 sp vbcp cap_cmim w=40u l=40u ; 2.4p

* input tails
XMPT sp vbp vdd vdd sg13_hv_pmos w=1280u l=1u ng=64 ad=384p as=384p pd=2598u ps=2598u ; 64 units, 640u
XMNT sn nb vss vss sg13_hv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u ; vgs near 1.2 v keeps nb inside the pair's range
XCNB nb vss cap_cmim w=30u l=30u ; 1.35p, common-mode loop pole

* complementary input, 320u per device in weak inversion
* The vcm side returns through nb onto the nmos tail, so the vgh side delivers (gm_n + gm_p) at the fold.
XM1 d1 vgh sp sp sg13_hv_pmos w=6000u l=0.5u ng=120 ad=1800p as=1800p pd=12072u ps=12072u ; gm/id near 20
XM2 nb vcm sp sp sg13_hv_pmos w=6000u l=0.5u ng=120 ad=1800p as=1800p pd=12072u ps=12072u ; matches xm1
XM3 d3 vgh sn vss sg13_hv_nmos w=4000u l=1u ng=80 ad=1200p as=1200p pd=8048u ps=8048u ; l=1u for output resistance
XM4 nb vcm sn vss sg13_hv_nmos w=4000u l=1u ng=80 ad=1200p as=1200p pd=8048u ps=8048u ; matches xm3
XMC1 fold vbcp d1 sp sg13_hv_pmos w=800u l=0.5u ng=16 ad=240p as=240p pd=1609.6u ps=1609.6u ; hides xm1 drain from the fold
XMC3 fold vbc d3 vss sg13_hv_nmos w=500u l=0.5u ng=10 ad=150p as=150p pd=1006u ps=1006u ; hides xm3 drain from the fold

* folded cascode output, 60u
XMNS fold ib vss vss sg13_hv_nmos w=48u l=2u ng=4 ad=14.4p as=14.4p pd=98.4u ps=98.4u ; 6 units
XMNC outh vbnc fold vss sg13_hv_nmos w=200u l=1u ng=8 ad=60p as=60p pd=404.8u ps=404.8u ; wide for the fold pole
XMPL top vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=6 ad=36p as=36p pd=243.6u ps=243.6u ; 6 units
XMPC outh vbpc top vdd sg13_hv_pmos w=120u l=0.5u ng=6 ad=36p as=36p pd=243.6u ps=243.6u

* input capacitance, keeps the feedback factor low
XCI0 vgh vss cap_cmim w=75u l=75u ; 8.4p each, 67p in all
XCI1 vgh vss cap_cmim w=75u l=75u
XCI2 vgh vss cap_cmim w=75u l=75u
XCI3 vgh vss cap_cmim w=75u l=75u
XCI4 vgh vss cap_cmim w=75u l=75u
XCI5 vgh vss cap_cmim w=75u l=75u
XCI6 vgh vss cap_cmim w=75u l=75u
XCI7 vgh vss cap_cmim w=75u l=75u

* vcm decoupling, equal to the vgh input capacitance, because the input pair's
* source swing reaches vcm through the gate capacitance of xm2 and xm4 and
* would otherwise raise the input impedance above 10 khz
XCV0 vcm vss cap_cmim w=75u l=75u
XCV1 vcm vss cap_cmim w=75u l=75u
XCV2 vcm vss cap_cmim w=75u l=75u
XCV3 vcm vss cap_cmim w=75u l=75u
XCV4 vcm vss cap_cmim w=75u l=75u
XCV5 vcm vss cap_cmim w=75u l=75u
XCV6 vcm vss cap_cmim w=75u l=75u
XCV7 vcm vss cap_cmim w=75u l=75u

* feedback, four cap units and one rf unit
* The network returns from fb, which the parent ties to outh; the stability
* bench breaks the loop between the two.
XCF0 fb vgh cap_cmim w=32.1u l=32.1u ; 1.55p unit, cf_h 6.2p
XCF1 fb vgh cap_cmim w=32.1u l=32.1u
XCF2 fb vgh cap_cmim w=32.1u l=32.1u
XCF3 fb vgh cap_cmim w=32.1u l=32.1u
XRF fb vgh vss rhigh w=1u l=152.8u b=0 ; 226k unit, rf x cf 1.40 us

* clamp onset divider, tap at 17/21 of outh
XRT0 fb t1 vss rhigh w=1u l=250u b=0 ; 370k units, 7.8m load on outh
XRT1 t1 t2 vss rhigh w=1u l=250u b=0
XRT2 t2 t3 vss rhigh w=1u l=250u b=0
XRT3 t3 tap vss rhigh w=1u l=250u b=0
XRB0 tap b1 vss rhigh w=1u l=250u b=0
XRB1 b1 b2 vss rhigh w=1u l=250u b=0
XRB2 b2 b3 vss rhigh w=1u l=250u b=0
XRB3 b3 b4 vss rhigh w=1u l=250u b=0
XRB4 b4 b5 vss rhigh w=1u l=250u b=0
XRB5 b5 b6 vss rhigh w=1u l=250u b=0
XRB6 b6 b7 vss rhigh w=1u l=250u b=0
XRB7 b7 b8 vss rhigh w=1u l=250u b=0
XRB8 b8 b9 vss rhigh w=1u l=250u b=0
XRB9 b9 b10 vss rhigh w=1u l=250u b=0
XRB10 b10 b11 vss rhigh w=1u l=250u b=0
XRB11 b11 b12 vss rhigh w=1u l=250u b=0
XRB12 b12 b13 vss rhigh w=1u l=250u b=0
XRB13 b13 b14 vss rhigh w=1u l=250u b=0
XRB14 b14 b15 vss rhigh w=1u l=250u b=0
XRB15 b15 b16 vss rhigh w=1u l=250u b=0
XRB16 b16 vss vss rhigh w=1u l=250u b=0
XCT fb tap cap_cmim w=33.7u l=33.7u ; 1.7p, compensates the divider
XCBT tap vss cap_cmim w=16.3u l=16.3u ; 0.4p, ratio 17 to 4

* clamp driver, trips where the tap crosses vcm (outh at vcm + 0.33 v)
XMDT dt ib vss vss sg13_hv_nmos w=16u l=2u ng=2 ad=4.8p as=4.8p pd=33.2u ps=33.2u ; 20u tail
XMD1 e tap d1s vss sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u
XMD2 dm vcm d2s vss sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u
XRG1 d1s dt vss rhigh w=1u l=27u b=0 ; 40k degeneration limits the clamp loop gain
XRG2 d2s dt vss rhigh w=1u l=27u b=0
XMD3 dm dm vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMD4 e dm vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
* The driver output carries a lag-lead network: high static gain for a sharp onset,
* 60k at high frequency so the clamp loop crosses near 5 MHz, below the amplifier loop.
XRZ e ez vss rhigh w=1u l=40u b=0 ; 60k
XCZ vdd ez cap_cmim w=36.5u l=36.5u ; 2p, zero near 1.3 MHz

* shunt clamp from vdd into vgh
XRS vdd cls vss rhigh w=2u l=3u b=0 ; 2.2k degeneration
XMCL vgh e cls vdd sg13_hv_pmos w=100u l=0.5u ng=4 ad=30p as=30p pd=202.4u ps=202.4u ; 350u at about 1 v overdrive

* wire loads
Cw_pad pad vss 100f ; array to the pad ring
Cw_vgh vgh vss 100f ; array, input devices and clamp
Cw_sp sp vss 50f
Cw_sn sn vss 50f
Cw_fold fold vss 50f
Cw_outh outh vss 50f ; feedback and divider

.ends pha_hgcore
