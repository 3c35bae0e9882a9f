.subckt pha_hgcore vdd vss pad vgh vgl vcm outh fb ib fbc

* split array, 43k units with a dummy at each end
* 3.5 um wide units keep the r_h to r_l split within 0.14 % (one sigma)
* r_h is 20 pairs in parallel and r_l 10 units in series, each with its middle
* on a capacitor of equal r x c / 4, so the current into vgh rises over about
* 72 ns in both legs and the clamp can take over before vgh dips.
XRD0 vss vss vss rhigh w=3.5u l=104.8u b=0 ; dummy
XRHA0 pad mh vss rhigh w=3.5u l=104.8u b=0 ; 43k, pad side of a pair
XRHA1 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA2 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA3 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA4 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA5 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA6 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA7 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA8 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA9 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA10 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA11 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA12 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA13 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA14 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA15 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA16 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA17 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA18 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHA19 pad mh vss rhigh w=3.5u l=104.8u b=0
XRHB0 mh vgh vss rhigh w=3.5u l=104.8u b=0 ; 43k, vgh side of a pair
XRHB1 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB2 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB3 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB4 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB5 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB6 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB7 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB8 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB9 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB10 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB11 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB12 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB13 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB14 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB15 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB16 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB17 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB18 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRHB19 mh vgh vss rhigh w=3.5u l=104.8u b=0
XRL0 pad l1 vss rhigh w=3.5u l=104.8u b=0 ; ten in series make r_l, ml at the middle
XRL1 l1 l2 vss rhigh w=3.5u l=104.8u b=0
XRL2 l2 l3 vss rhigh w=3.5u l=104.8u b=0
XRL3 l3 l4 vss rhigh w=3.5u l=104.8u b=0
XRL4 l4 ml vss rhigh w=3.5u l=104.8u b=0
XRL5 ml l6 vss rhigh w=3.5u l=104.8u b=0
XRL6 l6 l7 vss rhigh w=3.5u l=104.8u b=0
XRL7 l7 l8 vss rhigh w=3.5u l=104.8u b=0
XRL8 l8 l9 vss rhigh w=3.5u l=104.8u b=0
XRL9 l9 vgl vss rhigh w=3.5u l=104.8u b=0
XRD1 vss vss vss rhigh w=3.5u l=104.8u b=0 ; dummy
XCTH0 mh vss cap_cmim w=75u l=75u ; 8.4p unit, 67p at the middle of r_h
XCTH1 mh vss cap_cmim w=75u l=75u
XCTH2 mh vss cap_cmim w=75u l=75u
XCTH3 mh vss cap_cmim w=75u l=75u
XCTH4 mh vss cap_cmim w=75u l=75u
XCTH5 mh vss cap_cmim w=75u l=75u
XCTH6 mh vss cap_cmim w=75u l=75u
XCTH7 mh vss cap_cmim w=75u l=75u
XCTL ml vss cap_cmim w=21u l=21u ; 0.67p, r_l x c / 4 equal to r_h's

* bias
XMB0 ib ib vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 10u reference diode, long l for matching
XMB2 vbp ibf vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 10u into the pmos reference
XMB1 vbp vbp vdd vdd sg13_hv_pmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u ; pmos unit for the tail and loads

* nmos bias line filter near 20 khz, keeps the reference's noise out of the folding sinks
XRFN ib ibf vss rhigh w=0.5u l=169u b=0 ; 500 kohm
XCFN0 vdd ibf vdd vdd sg13_hv_pmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u ; 8.9p pmos gate to vdd, inverted at any corner
XCFN1 vdd ibf vdd vdd sg13_hv_pmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XMB4 vbpc ibf vss vss sg13_hv_nmos w=8u l=2u ad=2.4p as=2.4p pd=17.2u ps=17.2u
XMB3 vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; weak diode, sets the output cascode gate
XMB5 vbnc vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; 5u
* The nmos cascode gates sit a diode in moderate inversion and an rhigh drop above sn.
* A strongly inverted diode rose with heat and put xmnc in triode at fast_hot;
* this pair keeps xm3, xmc3 and xmnc in saturation at every corner.
XMB6 vbnc vbnc vbr6 vss sg13_hv_nmos w=8u l=6u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; fold about 0.46 v above sn
XRB6 vbr6 sn vss rhigh w=1u l=34u b=0 ; 46k
XMB7 vbc vbp vdd vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; 5u
XMB8 vbc vbc vbr8 vss sg13_hv_nmos w=10u l=1.4u ad=3p as=3p pd=20.6u ps=20.6u ; d3 about 0.2 v above sn at every corner
XRB8 vbr8 sn vss rhigh w=1u l=20u b=0 ; 27k
XMB10 vbcp ibf vss vss sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 5u
XMB9 vbcp vbcp sp sp sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; d1 about 0.25 v below sp

* cascode gates follow their source nodes at high frequency
XCB1 vbnc sn cap_cmim w=40u l=40u ; 2.4p
XCB2 vbc sn cap_cmim w=40u l=40u ; 2.4p
XCB3 sp vbcp cap_cmim w=40u l=40u ; 2.4p

* tail gate line, filtered to vdd
* The tail's gate noise moves the pair's sources, and reaches vcm through the
* gate capacitance of its vcm-side devices; vcm sits behind 10 mohm.
XRT0 vbp t1 vss rhigh w=0.5u l=169u b=0 ; 500 kohm, three in series
XRT1 t1 t2 vss rhigh w=0.5u l=169u b=0
XRT2 t2 vbpt vss rhigh w=0.5u l=169u b=0
XCT0 vdd vbpt vdd vdd sg13_hv_pmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u ; 8.9p gate to vdd
XCT1 vdd vbpt vdd vdd sg13_hv_pmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u

* tail line fast start
* The line's 27 us would hold the tail current off by more than 5 % for about
* 100 us after a 1 ms ramp at slow_cold, so xst joins vbpt to vbp while its gate,
* held at vss by xcst, is low. About 1 na from xms1 to xms3 lifts the gate, and
* the switch opens some milliseconds after power-up, with no voltage across it.
XCST ts vss cap_cmim w=40u l=40u ; 2.4p
XMS1 ts vbp s1t vdd sg13_hv_pmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; three in series, 1e-4 of xmb1
XMS2 s1t vbp s2t vdd sg13_hv_pmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMS3 s2t vbp vdd vdd sg13_hv_pmos w=0.5u l=80u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XST vbpt ts vbp vdd sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; shorts the line while ts is low

* input tails
XMPT sp vbpt vdd vdd sg13_hv_pmos w=1280u l=1u ng=64 ad=384p as=384p pd=2598u ps=2598u ; 64 units, 640u
XMNT sn nb vss vss sg13_hv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u ; vgs near 1.2 v keeps nb inside the pair's range
XCNB nb vss cap_cmim w=30u l=30u ; 1.35p, common-mode loop pole

* complementary input, 320u per device in weak inversion
* The vcm side returns through nb onto the nmos tail, so the vgh side delivers (gm_n + gm_p) at the fold.
XM1 d1 vgh sp sp sg13_hv_pmos w=6000u l=0.5u ng=120 ad=1800p as=1800p pd=12072u ps=12072u ; gm/id near 20
XM2 nb vcm sp sp sg13_hv_pmos w=6000u l=0.5u ng=120 ad=1800p as=1800p pd=12072u ps=12072u ; matches xm1
XM3 d3 vgh sn vss sg13_hv_nmos w=4000u l=1u ng=80 ad=1200p as=1200p pd=8048u ps=8048u ; l=1u for output resistance
XM4 nb vcm sn vss sg13_hv_nmos w=4000u l=1u ng=80 ad=1200p as=1200p pd=8048u ps=8048u ; matches xm3
* The cascodes run near weak inversion, so half their width costs little gm and halves
* their junctions on the fold, whose pole sets most of the 1000 mip edge dip.
XMC1 fold vbcp d1 sp sg13_hv_pmos w=400u l=0.5u ng=8 ad=120p as=120p pd=804.8u ps=804.8u ; hides xm1 drain from the fold, half width for the fold pole
XMC3 fold vbc d3 vss sg13_hv_nmos w=250u l=0.5u ng=5 ad=75p as=75p pd=503u ps=503u ; hides xm3 drain from the fold, half width for the fold pole

* folded cascode output, 60u
XMNS fold ibf vss vss sg13_hv_nmos w=48u l=2u ng=4 ad=14.4p as=14.4p pd=98.4u ps=98.4u ; 6 units
XMNC outh vbnc fold vss sg13_hv_nmos w=200u l=1u ng=8 ad=60p as=60p pd=404.8u ps=404.8u ; wide for the fold pole
XMPL top vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=6 ad=36p as=36p pd=243.6u ps=243.6u ; 6 units
XMPC outh vbpc top vdd sg13_hv_pmos w=120u l=0.5u ng=6 ad=36p as=36p pd=243.6u ps=243.6u

* class-ab source on outh
* When the input pulls more than the output branch can take, the fold rises and
* xmf carries the excess through two mirrors into xmbo, which sources up to about
* 400 ua into outh. xpf is four copies of xmf on fr, a replica of the fold.
* outh reaches the fold through the drain conductance of xmnc. With fr held, xmf and
* the mirrors return that to outh as a positive loop of gain 1.4 to 2.3. xmrf runs
* near the density of xmnc with its drain on outh, so fr moves with outh as the fold
* does and xmf sees only the fold's own excursion.
XMRF outh vbnc fr vss sg13_hv_nmos w=3u l=1u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; near the density of xmnc
XPF vgf vgf fr fr sg13_hv_pmos w=80u l=0.5u ng=4 ad=24p as=24p pd=164u ps=164u ; four units of xmf
XNF vgf ibf vss vss sg13_hv_nmos w=1u l=2u ad=0.3p as=0.3p pd=3u ps=3u ; 1.25u
XMF q vgf fold fold sg13_hv_pmos w=20u l=0.5u ad=6p as=6p pd=41u ps=41u ; 0.3u at rest
XDQ q q vss vss sg13_hv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u
XMQ pb q vss vss sg13_hv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u
XPB pb pb vdd vdd sg13_hv_pmos w=15u l=0.5u ad=4.5p as=4.5p pd=30.6u ps=30.6u
XMBO outh pb vdd vdd sg13_hv_pmos w=60u l=0.5u ng=4 ad=18p as=18p pd=122.4u ps=122.4u ; four units of xpb

* input capacitance, 40 thick-oxide nmos units of 8.6p, 342p in all
* Gate capacitors in strong inversion at 1.4 v take a third of the area of cmim,
* which keeps the core under the kit's recommended mim area per chip.
* The 46 ohm of rppd in series puts a zero near 10 mhz into the clamp-on loop,
* which needs it for 45 degrees at 300 ua. It adds about 1 mv to the edge dip.
XRC0 vgh cin vss rppd w=2.5u l=1.5u b=0 ; 184 ohm, four in parallel
XRC1 vgh cin vss rppd w=2.5u l=1.5u b=0
XRC2 vgh cin vss rppd w=2.5u l=1.5u b=0
XRC3 vgh cin vss rppd w=2.5u l=1.5u b=0
XCI0 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u ; 2000 um2 of gate, 8.6p
XCI1 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI2 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI3 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI4 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI5 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI6 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI7 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI8 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI9 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI10 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI11 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI12 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI13 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI14 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI15 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI16 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI17 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI18 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI19 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI20 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI21 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI22 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI23 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI24 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI25 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI26 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI27 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI28 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI29 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI30 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI31 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI32 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI33 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI34 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI35 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI36 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI37 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI38 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCI39 vss cin vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u

* vcm decoupling
* The input pair's source swing reaches vcm through the gate capacitance of xm2
* and xm4, and would otherwise raise the input impedance above 10 khz.
XCV0 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u ; 8.6p gate unit, 68p in all
XCV1 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCV2 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCV3 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCV4 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCV5 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCV6 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u
XCV7 vss vcm vss vss sg13_hv_nmos w=200u l=10u ng=10 ad=60p as=60p pd=412u ps=412u

* feedback, four cap units and four rf units
* The network returns from fb, which the parent ties to outh; the stability
* bench breaks the loop between the two.
XCF0 fb vgh cap_cmim w=32.1u l=32.1u ; 1.55p unit, cf_h 6.2p
XCF1 fb vgh cap_cmim w=32.1u l=32.1u
XCF2 fb vgh cap_cmim w=32.1u l=32.1u
XCF3 fb vgh cap_cmim w=32.1u l=32.1u
XRF0 fb f1 vss rhigh w=2.5u l=97.8u b=0 ; 54k unit, 2.5 um wide for a 0.12 % sigma of rf_h
XRF1 f1 f2 vss rhigh w=2.5u l=97.8u b=0
XRF2 f2 f3 vss rhigh w=2.5u l=97.8u b=0
XRF3 f3 vgh vss rhigh w=2.5u l=97.8u b=0

* clamp driver
* The driver reads the clamp loop's own return, fbc, which the parent ties to outh
* like fb, so that the stability bench can break the clamp loop alone.
* The pmos pair compares fbc with vcm through 14k of degeneration, and xdnb copies
* the fbc side onto r. xdof and xof take about 23u out of r, so r sits at ground
* and the shunt carries no current until fbc is about 0.31 v above vcm.
* xdc adds a derivative term, a zero near 4.7 mhz, so the shunt starts early on a
* fast edge.
* The poles at r and e fall with the current through them. xka keeps 4u in the
* rectifier diode from just below the onset, so r stays fast at small shunt
* currents, and xke with xre returns 1.25 times its copy in xdn to e, which
* holds e at vdd until the pair's current passes the onset. r steps by about 0.45 v where xdr1
* starts to conduct, at the top of the high-gain range at ff. Through the drain
* of xdp2 the step would reach vcm, which the amplifier carries to outh 56 times,
* so the cascode xdpc holds that drain. xpr is as wide as the shunt, so e
* carries as much current as the shunt at small currents and the loop's gain is
* lowest there; its 2.1k against the shunt's 280 ohm lets the shunt take more than
* the replica's current as the current grows.
XDT1 s1 vbp vdd vdd sg13_hv_pmos w=72u l=1u ng=4 ad=21.6p as=21.6p pd=146.4u ps=146.4u ; 36u, the rectifier carries 25 to 53u at the pad current
XDT2 s2 vbp vdd vdd sg13_hv_pmos w=72u l=1u ng=4 ad=21.6p as=21.6p pd=146.4u ps=146.4u ; 36u
XDRA s1 sm vss rppd w=1u l=26.9u b=0 ; 7k, rppd like the bias and onset references
XDRB sm s2 vss rppd w=1u l=26.9u b=0 ; 7k
XDC s1 s2 cap_cmim w=40u l=40u ; 2.4p
XDP1 da fbc s1 vdd sg13_hv_pmos w=40u l=1u ng=2 ad=12p as=12p pd=82u ps=82u ; body on vdd keeps the well off s1
XDP2 rp vcm s2 vdd sg13_hv_pmos w=40u l=1u ng=2 ad=12p as=12p pd=82u ps=82u
XDPC r vss rp vdd sg13_hv_pmos w=40u l=0.5u ng=2 ad=12p as=12p pd=82u ps=82u ; keeps the step at r off the gate of xdp2
XDNA da da vss vss sg13_hv_nmos w=14u l=1u ad=4.2p as=4.2p pd=28.6u ps=28.6u
XDNB r da vss vss sg13_hv_nmos w=14u l=1u ad=4.2p as=4.2p pd=28.6u ps=28.6u
XDR1 r r vss vss sg13_hv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; rectifier diode, l=1u so xdn copies it closely from the higher drain voltage at e
XDN e r vss vss sg13_hv_nmos w=12u l=1u ng=2 ad=3.6p as=3.6p pd=25.2u ps=25.2u ; three times xdr1
XKA r vbp vdd vdd sg13_hv_pmos w=8u l=1u ad=2.4p as=2.4p pd=17.2u ps=17.2u ; 4u keep-alive
XKE e vbp vdd vdd sg13_hv_pmos w=23.4u l=1u ad=7p as=7p pd=47.4u ps=47.4u ; 11.7u, with xre's 3.3u at the onset 1.25 times xdn's copy of xka
XRE0 vdd re1 vss rppd w=1u l=143u b=0 ; 150k in four, a floor under the conductance of e
XRE1 re1 re2 vss rppd w=1u l=143u b=0
XRE2 re2 re3 vss rppd w=1u l=143u b=0
XRE3 re3 e vss rppd w=1u l=143u b=0

* onset offset
* The pair's overdrive and a bias current's drop on the degeneration both rise
* with heat, by about 65 mv from -40 to 85 c together. xof adds
* 2.4 times vsg(xoa) over xro, a current that falls with heat, to the bias
* current of xdof, and the share of xre at e falls with heat as well, so the
* onset holds within 0.27 to 0.35 v at every crossing of corner, supply and
* temperature. It is lowest with ff transistors, where
* outh swings furthest at 10 mip.
XDOF r ibf vss vss sg13_hv_nmos w=11.4u l=2u ng=2 ad=3.4p as=3.4p pd=24u ps=24u ; 14.2u
XON oa ibf vss vss sg13_hv_nmos w=0.5u l=2u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; 0.6u
XOA oa og vdd vdd sg13_hv_pmos w=200u l=1u ng=8 ad=60p as=60p pd=404.8u ps=404.8u ; deep weak inversion, steepest fall of vsg with heat
XOB oc oa og vdd sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u ; follower holds vsg(xoa) across xro
XRO0 vdd o1 vss rppd w=1u l=132.75u b=0 ; 34.5k, four in series
XRO1 o1 o2 vss rppd w=1u l=132.75u b=0
XRO2 o2 o3 vss rppd w=1u l=132.75u b=0
XRO3 o3 og vss rppd w=1u l=132.75u b=0
XOD oc oc vss vss sg13_hv_nmos w=10u l=4u ad=3p as=3p pd=20.6u ps=20.6u ; 3.8u
XOF r oc vss vss sg13_hv_nmos w=24u l=4u ng=2 ad=7.2p as=7.2p pd=49.2u ps=49.2u ; 2.4 times xod

* shunt clamp from vdd into vgh and its replica diode xpr
XRPR vdd pe vss rppd w=1u l=8u b=0 ; 2.1k
* xpz adds 0.1u to xke's 11.7u pull-up on e and is redundant beside it; it is
* still drawn
XPZ e vbp vdd vdd sg13_hv_pmos w=1u l=5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 0.1u
XPR e e pe vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=24p as=24p pd=164u ps=164u ; the shunt's size
XRS vdd cls vss rppd w=4u l=4u b=0 ; 280 ohm, 84 mv at 300 ua
XMCL vgh e lim vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=24p as=24p pd=164u ps=164u

* shunt current limit
* xml sits between xrs and the shunt and runs out of headroom at 1.05 to 1.15
* times 0.94 v / r_h over the corners, so the shunt no longer overshoots to
* about 1.4 times the pad current on a 1000 mip edge. Its reference is about 1.15 v across eight units of r_h: vcm is
* lifted by the pmos follower xlf and lowered by xln, whose thresholds cancel in
* part over the corners, so the limit follows r_h as the pad current does.
XLS lc vbp vdd vdd sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 1u
XLF vss vcm lc lc sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; well on its source
XLN ld lc la vss sg13_hv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XRQ0 la q1 vss rhigh w=3.5u l=104.8u b=0 ; units of r_h, eight in series
XRQ1 q1 q2 vss rhigh w=3.5u l=104.8u b=0
XRQ2 q2 q3 vss rhigh w=3.5u l=104.8u b=0
XRQ3 q3 q4 vss rhigh w=3.5u l=104.8u b=0
XRQ4 q4 q5 vss rhigh w=3.5u l=104.8u b=0
XRQ5 q5 q6 vss rhigh w=3.5u l=104.8u b=0
XRQ6 q6 q7 vss rhigh w=3.5u l=104.8u b=0
XRQ7 q7 vss vss rhigh w=3.5u l=104.8u b=0
XLD ld ld vdd vdd sg13_hv_pmos w=1.5u l=0.5u ad=0.45p as=0.45p pd=4.1u ps=4.1u ; 3.3u, sets the limit
XML lim ld cls vdd sg13_hv_pmos w=320u l=0.5u ng=80 ad=96p as=96p pd=648u ps=648u ; 213 times xld
.ends pha_hgcore
