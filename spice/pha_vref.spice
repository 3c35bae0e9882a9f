.subckt pha_vref vdd vss ib vcm vcmg fb

* ptat core, i = n ut ln(8) / ra, about 1 ua
* Both nmos sit in weak inversion so the difference of their vgs carries no
* threshold. xma2 and xmc hold the drain of xmb at the drain of xma, so the
* current does not move with vdd.
XMA g g vss vss sg13_hv_nmos w=100u l=2u ng=4 ad=30p as=30p pd=202.4u ps=202.4u
XMA2 g2 g2 g vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XMB pb g s vss sg13_hv_nmos w=800u l=2u ng=32 ad=240p as=240p pd=1619.2u ps=1619.2u ; eight units of xma
XMC p g2 pb vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; copy of xma2
XRA s vss vss rppd w=1u l=212u b=0 ; 56 kohm
XMPA g2 p vdd vdd sg13_hv_pmos w=8u l=16u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; large area for the mirror ratio
XMPB p p vdd vdd sg13_hv_pmos w=8u l=16u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* start-up
* xs4 carries up to four times the core current and pulls st low once g is up
XS3 st vss vdd vdd sg13_hv_pmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; well under 1 ua
XS4 st g vss vss sg13_hv_nmos w=400u l=2u ng=16 ad=120p as=120p pd=809.6u ps=809.6u
XS1 p st vss vss sg13_hv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* level, vcm = i rb + vgs(xmd) (1 + r1/r2)
* The ptat drop on rb cancels the fall of vgs with temperature, and rb over ra
* is a ratio of like resistors. The divider is rhigh while ra and rb are rppd:
* it takes a third of the output current, so the current left in xmd hardly
* moves with the resistor corner. The slope is left slightly ptat, so that the
* threshold's process shift and the temperature partly cancel at ss and -40 c
* and at ff and 85 c.
XMPO top p vdd vdd sg13_hv_pmos w=80u l=16u ng=10 ad=24p as=24p pd=166u ps=166u ; 10 ua, which also charges vcm at start-up
XRB top d vss rppd w=1u l=206u b=0
XR1 d dg vss rhigh w=2u l=68.6u b=0 ; wide units for the ratio
XR2 dg vss vss rhigh w=2u l=118.6u b=0
XMD d dg vss vss sg13_hv_nmos w=160u l=2u ng=16 ad=48p as=48p pd=329.6u ps=329.6u

* buffer bias
* xmh copies the buffer's bias diode, so the buffer takes half of ib
XMH ib ib vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* noise filter
* 2 mohm and 26 pf near 3 khz take the core's noise off the level, then
* 10 mohm and 34 pf near 470 hz
XRF2 top lf vss rhigh w=0.5u l=735u b=0
XCL1 vss lf vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=406u ps=406u ; 8.6p gate unit
XCL2 vss lf vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=406u ps=406u
XCL3 vss lf vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=406u ps=406u
XRF lf vcm vss rhigh w=0.5u l=3380u b=0
XCF1 vcm vss cap_cmim w=75u l=75u
XCF2 vcm vss cap_cmim w=75u l=75u
XCF3 vcm vss cap_cmim w=75u l=75u
XCF4 vcm vss cap_cmim w=75u l=75u

* fast start
* The filter alone takes milliseconds, so an nmos switch joins vcm to the level
* while its gate, coupled to vdd by xctn, is high. About 1 na from xmt1 to xmt3
* pulls the gate down, and the switch opens 3 to 4 ms after power-up. The
* level needs vdd near 2.2 v, so this outlasts a 1 ms ramp.
* In operation the gate sits at vss, and the switch has no voltage across it.
* A pmos switch with its well on the level made the operating point of the
* start-up bench fail at slow_cold and fast_hot.
XCTN vdd tn cap_cmim w=52u l=52u ; 4.1 pf
XMT1 tn ib u1 vss sg13_hv_nmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; three in series
XMT2 u1 ib u2 vss sg13_hv_nmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMT3 u2 ib vss vss sg13_hv_nmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW top tn vcm vss sg13_hv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; under 10 kohm while tn is near vdd

* buffered copy
XBUF vdd vss vcm vcmg fb ib pha_buf
Cw_vcmg vcmg vss 100f ; route to the gain stage
.ends
