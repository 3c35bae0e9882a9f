.subckt pha_lsup vdd vdd_dig vss a y yb

* input inverter at vdd_dig
XMPI ab a vdd_dig vdd_dig sg13_hv_pmos w=4u l=0.4u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; low overdrive at 1.08 v
XMNI ab a vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* pull-downs see only vdd_dig at the gate, so they are wide
XMN1 xb a vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; beats xmp1 at 1.08 v against 3.6 v
XMN2 x ab vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* cross-coupled loads
XMP1 xb x vdd vdd sg13_hv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; sets the slow edge, 5 ns at ss
XMP2 x xb vdd vdd sg13_hv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* outputs
* both outputs come from xb, whose edge is the fast one when a rises, so y and yb
* cross within one inverter delay at the hold instant
XMPY y xb vdd vdd sg13_hv_pmos w=6u l=0.4u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; about 100 ff of gates and wire
XMNY y xb vss vss sg13_hv_nmos w=6u l=0.45u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMPC c xb vdd vdd sg13_hv_pmos w=2u l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; small, so yb lags y by a fraction of a ns
XMNC c xb vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMPYB yb c vdd vdd sg13_hv_pmos w=6u l=0.4u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMNYB yb c vss vss sg13_hv_nmos w=6u l=0.45u ad=1.8p as=1.8p pd=12.6u ps=12.6u

* load on x matching the output inverter on xb
XMPX xd x vdd vdd sg13_hv_pmos w=6u l=0.4u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMNX xd x vss vss sg13_hv_nmos w=6u l=0.45u ad=1.8p as=1.8p pd=12.6u ps=12.6u
.ends pha_lsup
