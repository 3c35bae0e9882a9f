.subckt pha_buf vdd vss in out fb ib

* bias
XMB ib ib vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; low vov keeps the tail in saturation at 1.15 v in
XMT tail ib vss vss sg13_hv_nmos w=32u l=2u ng=4 ad=9.6p as=9.6p pd=66.4u ps=66.4u ; 16 ua tail

* input pair
* the feedback gate is the fb port, which every parent ties to out
XM1 d1 fb tail vss sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; near weak inversion for input range
XM2 d2 in tail vss sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XM3 d1 d1 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; density matched to xm6 for zero systematic offset
XM4 d2 d1 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* output stage
XM6 out d2 vdd vdd sg13_hv_pmos w=150u l=1u ng=10 ad=45p as=45p pd=306u ps=306u ; 60 ua, sources the adc kick
XM7 out ib vss vss sg13_hv_nmos w=120u l=2u ng=8 ad=36p as=36p pd=244.8u ps=244.8u ; 6 x bias

* compensation
XRZ d2 cz vss rhigh w=1u l=3u b=0 ; zero near the output pole with the adc load
XCC cz out cap_cmim w=42u l=42u ; 2.6 pf, ugf near 8 mhz
.ends
