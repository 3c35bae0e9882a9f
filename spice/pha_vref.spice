.subckt pha_vref vdd vss ib vcm vcmg

* level, carried by the bias current itself
* the bias current falls where vth rises, so the strong-inversion overdrive of xmd
* cancels the vth shift and the rhigh drop adds back the rest
XRX ib dn vss rhigh w=1u l=11.3u b=0 ; 0.16 v at 10 ua, sets 1.40 v at tt
XMD dn dn vss vss sg13_hv_nmos w=3.2u l=6u ad=0.96p as=0.96p pd=7u ps=7u ; large area for matching, overdrive near 0.5 v

* buffer bias
XMN pg dn vss vss sg13_hv_nmos w=3.2u l=6u ad=0.96p as=0.96p pd=7u ps=7u ; copy of xmd
XMP pg pg vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XMP2 bb pg vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* noise filter, 10 mohm and 34 pf, corner near 470 hz
XRF ib vcm vss rhigh w=0.5u l=3380u b=0
XCF1 vcm vss cap_cmim w=75u l=75u
XCF2 vcm vss cap_cmim w=75u l=75u
XCF3 vcm vss cap_cmim w=75u l=75u
XCF4 vcm vss cap_cmim w=75u l=75u

* buffered copy
XBUF vdd vss vcm vcmg bb pha_buf
Cw_vcmg vcmg vss 100f ; route to the gain stage
.ends
