.subckt pha_hold vdd vss in hold holdb out

* pole resistor, 54 kohm of rppd
* 0.55 us with the hold capacitor takes back the delay of r_h's middle capacitor
XR1 in r1 vss rppd w=2u l=83u b=0 ; 2 um wide for matching between the two channels
XR2 r1 r2 vss rppd w=2u l=83u b=0
XR3 r2 r3 vss rppd w=2u l=83u b=0
XR4 r3 r4 vss rppd w=2u l=83u b=0
XR5 r4 sw vss rppd w=2u l=83u b=0

* gate resistors
* they set about 1 ns edges at the switch whatever drives hold, because the
* split of the channel charge, and so the right dummy size, depends on the edge
XRH hold hg vss rhigh w=1u l=18u b=0
XRHB holdb hgb vss rhigh w=1u l=18u b=0

* transmission gate
XMN sw hgb out vss sg13_hv_nmos w=10u l=0.45u ad=3p as=3p pd=20.6u ps=20.6u ; under 0.6 kohm with xmp, so the pole follows rppd
XMP sw hg out vdd sg13_hv_pmos w=20u l=0.4u ad=6p as=6p pd=41.2u ps=41.2u ; twice xmn for mobility

* dummies
* the 68 kohm on the input side sends most of the channel charge into the
* capacitor, so the dummies are 0.8 of the switch rather than half
XDN out hg out vss sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XDP out hgb out vdd sg13_hv_pmos w=16u l=0.4u ad=4.8p as=4.8p pd=32.6u ps=32.6u

* hold capacitor, 10.1 pf
XC1 out vss cap_cmim w=58u l=58u ; two plates, one would pass the 75 um limit
XC2 out vss cap_cmim w=58u l=58u
.ends pha_hold
