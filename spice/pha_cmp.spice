.subckt pha_cmp vdd vss inp inn strobe q ib

* bias
XMB ib ib vss vss sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; long for mirror accuracy
XMT tail ib vss vss sg13_hv_nmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 20 ua preamp tail

* preamplifier, gain near 5, settled long before the strobe
XM1 on inp tail vss sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; large area for offset
XM2 op inn tail vss sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XM3 on on vdd vdd sg13_hv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; high vov keeps load gm low
XM4 op op vdd vdd sg13_hv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* without these caps the latch kicks inp by 7 mv at its peak, and with them the
* preamplifier still settles within the 250 ns from hold to strobe
XCP op vss cap_cmim w=30u l=30u ; 1.4 pf, kick at inp under 0.4 mv
XCN on vss cap_cmim w=30u l=30u

* strongarm latch, inputs swapped so that outn falls when inp is above inn
XLT t strobe vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; decides in under 1 ns at 5 mv
XL1 d1 op t vss sg13_hv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; offset divided by the preamplifier gain
XL2 d2 on t vss sg13_hv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XL3 outn outp d1 vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; minimum length for regeneration speed
XL4 outp outn d2 vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XL5 outn outp vdd vdd sg13_hv_pmos w=4u l=0.4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XL6 outp outn vdd vdd sg13_hv_pmos w=4u l=0.4u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* reset while strobe is low
XR1 outn strobe vdd vdd sg13_hv_pmos w=2u l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XR2 outp strobe vdd vdd sg13_hv_pmos w=2u l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XR3 d1 strobe vdd vdd sg13_hv_pmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; clears the last decision from d1 and d2
XR4 d2 strobe vdd vdd sg13_hv_pmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* inverters give outn and outp equal loads whatever the stored state, because a
* latch hung on them directly adds a state-dependent gate capacitance (hysteresis)
XI1 set outn vdd vdd sg13_hv_pmos w=2u l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XI2 set outn vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XI3 rst outp vdd vdd sg13_hv_pmos w=2u l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XI4 rst outp vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ratioed set-reset latch keeps the decision after strobe falls
* A nor latch left its series pmos node floating with both devices off, kicked
* 0.34 v above vdd, and at slow_cold the solver could not follow it down when
* rst fell. Here every node is driven, and set or rst overpowers the keeper.
XK1 q qb vdd vdd sg13_hv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; keeper, about a twentieth of the drive of xs3
XK2 q qb vss vss sg13_hv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XK3 qb q vdd vdd sg13_hv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XK4 qb q vss vss sg13_hv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XS3 q rst vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS7 qb set vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends pha_cmp
