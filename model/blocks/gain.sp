model block: gain stage with the hg hold as its load
.include HEADER
.include NETLIST
.include ROOT/spice/pha_th.spice

vdd vdd 0 {vdd}
xbias vdd 0 ib_hg ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref vdd 0 ib_vref vcm vcmg vcmg pha_vref

* input as an offset from vcm, where the hg amplifier leaves outh
ein inref 0 vcm 0 1
vin in inref dc 0 ac 1
xgain vdd 0 in vcmg outg outg ib_gain pha_gain
cw_outg outg 0 40f
xthh vdd 0 outg 0 vdd heldh heldh ib_thh pha_th

vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(in) v(outg) v(vcm) v(vcmg) v(xbias.vr) i(vrref)
let vcm_op = -1
let ib_op = -1
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
.include ROOT/benches/oppoint.inc

* transfer up to saturation
dc vin -0.05 0.6 5m
wrdata gain_dc.txt v(in) v(outg) v(vcm)

* gain and lag
ac dec 1 10k 1meg
wrdata gain_ac.txt v(in) v(outg)
quit 0
.endc
.end
