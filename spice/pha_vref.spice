.subckt pha_vref vdd vss ib vcm vcmg fb

* level, carried by the bias current itself
* the bias current falls where vth rises, so the strong-inversion overdrive of xmd
* cancels the vth shift and the rhigh drop adds back the rest
XRX ib dn vss rhigh w=1u l=11.3u b=0 ; 0.16 v at 10 ua, sets 1.40 v at tt
XMD dn dn vss vss sg13_hv_nmos w=3.2u l=6u ad=0.96p as=0.96p pd=7u ps=7u ; large area for matching, overdrive near 0.5 v

* buffer bias
XMN pg dn vss vss sg13_hv_nmos w=1.6u l=6u ad=0.48p as=0.48p pd=3.8u ps=3.8u ; half of xmd, 5u
XMP pg pg vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XMP2 bb pg vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; 5u, the output stage feeds only the r1 string

* noise filter, 10 mohm and 34 pf, corner near 470 hz
XRF ib vcm vss rhigh w=0.5u l=3380u b=0
XCF1 vcm vss cap_cmim w=75u l=75u
XCF2 vcm vss cap_cmim w=75u l=75u
XCF3 vcm vss cap_cmim w=75u l=75u
XCF4 vcm vss cap_cmim w=75u l=75u

* fast start
* the filter alone takes about 4 ms from power-up, so a switch across it joins
* vcm to the level until a timer of about 1.3 ms has run. The timer must outlast
* a 1 ms supply ramp, because the level is low until vdd is near its final value.
* In operation the switch has no voltage across it and its gate sits at vdd, so
* it adds neither leakage nor noise to vcm. Its well is tied to the level, because
* at vdd the body effect left it too weak to charge vcm.
XMT1 tm pg t1 vdd sg13_hv_pmos w=0.5u l=50u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; three in series, about 3 na
XMT2 t1 pg t2 vdd sg13_hv_pmos w=0.5u l=50u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMT3 t2 pg vdd vdd sg13_hv_pmos w=0.5u l=50u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XCTM tm vss cap_cmim w=65u l=65u ; 6.3 pf, the switch opens near 0.75 v
XMSW vcm tm ib ib sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; about 20 kohm while tm is low

* buffered copy
XBUF vdd vss vcm vcmg fb bb pha_buf
Cw_vcmg vcmg vss 100f ; route to the gain stage
.ends
