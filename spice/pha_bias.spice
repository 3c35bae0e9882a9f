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
XO2 ib_lg vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO3 ib_gain vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO4 ib_thh vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO5 ib_thl vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO6 ib_vref vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XO7 ib_cmp vpb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* constant-gm core on rppd for the high-gain amplifier, i = n ut ln(4) / r
* Both nmos run in weak inversion like the amplifier's input pairs, so the pairs'
* gm follows 1/r of rppd (within 10 %) rather than rhigh or temperature.
XMG1 gn gn vss vss sg13_hv_nmos w=40u l=2u ng=2 ad=12p as=12p pd=82.4u ps=82.4u ; two 20/2 units
XMG2 gp gn gs vss sg13_hv_nmos w=160u l=2u ng=8 ad=48p as=48p pd=329.6u ps=329.6u ; eight units, k = 4
XRG gs vss vss rppd w=2u l=83u b=0 ; 10.8 kohm, 5 ua per branch at tt
XMG3 gn gp vdd vdd sg13_hv_pmos w=10u l=4u ad=3p as=3p pd=20.6u ps=20.6u ; long l, equal drains
XMG4 gp gp vdd vdd sg13_hv_pmos w=10u l=4u ad=3p as=3p pd=20.6u ps=20.6u
XCG gp vdd cap_cmim w=20u l=20u ; 0.6p, holds the gate line against supply steps

* start-up of the constant-gm core
* xgs4 copies xmg1 and pulls t low once gn is up, so xgs1 is off in operation
XGS3 t vss vdd vdd sg13_hv_pmos w=0.5u l=40u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; about 1 ua pull-up
XGS4 t gn vss vss sg13_hv_nmos w=40u l=2u ng=2 ad=12p as=12p pd=82.4u ps=82.4u
XGS1 gp t vss vss sg13_hv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* high-gain output, twice the branch current
* The gate line is filtered near 40 khz, because the core's resistor and devices
* would otherwise reach the amplifier's tail and output branch as noise.
XRGF gp gpf vss rhigh w=0.5u l=169u b=0 ; 500 kohm
XCGF vdd gpf cap_cmim w=75u l=75u ; 8.4p
XGO1 ib_hg gpf vdd vdd sg13_hv_pmos w=10u l=4u ad=3p as=3p pd=20.6u ps=20.6u
XGO2 ib_hg gpf vdd vdd sg13_hv_pmos w=10u l=4u ad=3p as=3p pd=20.6u ps=20.6u

* wiring
Cw_vpb vpb vss 100f ; gate line to six outputs
Cw_gp gp vss 50f
.ends
