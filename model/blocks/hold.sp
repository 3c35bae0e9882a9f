model block: hold with its buffer, driven by its level shifter
.include HEADER
.include NETLIST
.include ROOT/spice/pha_th.spice

vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd_dig}
xbias vdd 0 ib_hg ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref vdd 0 ib_vref vcm vcmg vcmg pha_vref

* inputs 0 and 100 mv above vcm, about the levels of no charge and 1 mip
ein0 inref 0 vcm 0 1
vin0 in0 inref dc 0 ac 1
vin1 in1 inref dc 0.1 ac 0
xth0 vdd 0 in0 hold holdb held0 held0 ib_thh pha_th
xth1 vdd 0 in1 hold holdb held1 held1 ib_thl pha_th
cw_held0 held0 0 100f
cw_held1 held1 0 100f

* hold from the sequencer's line through its level shifter
vhold hold_drv 0 pwl(0 0 2u 0 2.001u {vdd_dig})
rhold hold_drv hold_lv 50
xlshold vdd vdd_dig 0 hold_lv hold holdb pha_lsup
cw_hold hold 0 60f
cw_holdb holdb 0 60f

vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(in0) v(in1) v(xth0.held) v(held0) v(held1) v(vcm) v(xbias.vr) i(vrref)
let vcm_op = -1
let ib_op = -1
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
.include ROOT/benches/oppoint.inc

* pole in track mode
ac dec 1 10k 1meg
wrdata hold_ac.txt v(in0) v(xth0.held)

* pedestal, 1.2 us after hold, when the bench reads
tran 5n 3.2u 0 5n
let v0_track = -99
let v0_held = -99
let v1_track = -99
let v1_held = -99
let in0_track = -99
let in1_track = -99
meas tran in0_track find v(in0) at=1.9u
meas tran in1_track find v(in1) at=1.9u
meas tran v0_track find v(held0) at=1.9u
meas tran v1_track find v(held1) at=1.9u
meas tran v0_held find v(held0) at=3.2u
meas tran v1_held find v(held1) at=3.2u
if (v0_track < -90) | (v1_track < -90) | (v0_held < -90) | (v1_held < -90) | (in0_track < -90) | (in1_track < -90)
  echo "hold: a measurement failed"
  quit 1
end
echo "hold_levels = $&in0_track $&v0_track $&v0_held $&in1_track $&v1_track $&v1_held"
quit 0
.endc
.end
