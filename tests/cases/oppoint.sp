operating-point check on a divider standing in for vcm and a resistor for the bias
.param vcm_level=1.40 ib_level=10u
vsup vdd 0 3.3
rtop vdd vcm {(3.3 - vcm_level) / 1m}
rbottom vcm 0 {vcm_level / 1m}
ibias 0 vr {ib_level}
rbias vr 0 1

.control
set num_threads=1
op
let vcm_op = v(vcm)
let ib_op = v(vr)
.include ../../benches/oppoint.inc
echo "figure_after_check = 1"
.endc
.end
