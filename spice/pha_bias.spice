.subckt pha_bias vdd vss ib_hg ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp

* threshold-referenced core, i = vgs(xm1)/r1
XM1 a vr vss vss sg13_hv_nmos w=120u l=4u ng=12 ad=36p as=36p pd=247.2u ps=247.2u ; weak inversion at 5 ua, vgs tracks vth
XM2 vpb a vr vss sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; follower closing the loop
XM3 vpb vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; long l for output matching
XM4 a vpb vdd vdd sg13_hv_pmos w=10u l=4u ad=3p as=3p pd=20.6u ps=20.6u ; half current into xm1
XR1 vr vss vss rhigh w=1u l=38.5u b=0 ; 10 ua at tt
XCA a vss cap_cmim w=20u l=20u ; dominant pole of the core loop

* start-up
* xms4 copies xm1 and pulls s low once vr is up, so xms1 is off in operation
XMS3 s vss vdd vdd sg13_hv_pmos w=0.5u l=40u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; about 1 ua pull-up
XMS4 s vr vss vss sg13_hv_nmos w=120u l=4u ng=12 ad=36p as=36p pd=247.2u ps=247.2u
XMS1 vpb s vss vss sg13_hv_nmos w=1u l=20u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; weak, leaves headroom for xm2

* outputs, 10 ua each
XO1 ib_hg vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO2 ib_lg vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO3 ib_gain vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO4 ib_thh vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO5 ib_thl vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO6 ib_vref vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO7 ib_cmp vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* wiring
Cw_vpb vpb vss 100f ; gate line to seven outputs
.ends
