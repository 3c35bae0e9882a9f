model block: split array and charge amplifiers, each with its next stage
.include HEADER
.include NETLIST
.include ROOT/spice/pha_th.spice
.include ROOT/benches/core.inc

* loads of the lg amplifier and of the gain stage, in track mode
xthl vdd 0 outl 0 vdd heldl heldl ib_thl pha_th
xthh vdd 0 outg 0 vdd heldh heldh ib_thh pha_th

* the buffers of the two hold loads leave the operating point singular at
* -40 c; 10 tohm from every node, as in the chain's decks, fixes it
.options rshunt=1e13

* currents drawn out of the pad and the two virtual grounds
ipad pad 0 dc 0
ihg vgh 0 dc 0 ac 0
ilg vgl 0 dc 0 ac 0

* reference units for the bias resistor and the cmim at the middles of r_h and r_l
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0
vcrefh crefh 0 dc 0 ac 0
xcrefh crefh 0 cap_cmim w=75u l=75u
vcrefl crefl 0 dc 0 ac 0
xcrefl crefl 0 cap_cmim w=21u l=21u

.control
set num_threads=1
save v(pad) v(vgh) v(vgl) v(outh) v(corel) v(outl) v(vcm) v(xbias.vr) i(vrref) i(vcrefh) i(vcrefl)
let vcm_op = -1
let ib_op = -1
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
.include ROOT/benches/oppoint.inc
wrdata csa_op.txt v(vcm) v(outh) v(vgh) v(corel) v(vgl) v(outl)

* split of 0.5 ua drawn from the pad
dc ipad 0 0.5u 0.5u
wrdata csa_split.txt v(pad) v(vgh) v(outh) v(vgl) v(corel)

* clamp carrying 20 ua out of vgh, and 0.5 ua more for its input resistance
dc ihg 20u 20.5u 0.5u
wrdata csa_clamp.txt v(vgh) v(outh)

* hg amplifier with 1 a out of vgh, and the cmim units
alter ihg acmag=1
alter vcrefh acmag=1
alter vcrefl acmag=1
ac dec 1 10k 1meg
wrdata csa_ac_h.txt v(pad) v(vgh) v(outh) i(vcrefh) i(vcrefl)

* lg amplifier and its buffer, 1 a out of vgl
alter ihg acmag=0
alter vcrefh acmag=0
alter vcrefl acmag=0
alter ilg acmag=1
ac dec 1 10k 1meg
wrdata csa_ac_l.txt v(pad) v(vgl) v(corel) v(outl)
quit 0
.endc
.end
