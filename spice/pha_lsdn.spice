.subckt pha_lsdn vdd_dig vss a y

* first inverter takes the full vdd swing at its gates
XMP1 ab a vdd_dig vdd_dig sg13_hv_pmos w=4u l=0.4u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; only vdd_dig of drive at ss, -40 c
XMN1 ab a vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; driven by the full vdd swing

* output inverter
XMP2 y ab vdd_dig vdd_dig sg13_hv_pmos w=6u l=0.4u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; drives a logic input and its wire
XMN2 y ab vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends pha_lsdn
