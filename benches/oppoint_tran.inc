* operating point of a transient at 0.4 us, before any charge; op_path names
* the instance that holds vcm and the bias (xdut. or xdut.xana.)
let vcm_op = -1
let vr_op = -1
let rref_a = 0
meas tran vcm_op find v({$op_path}vcm) at=0.4u
meas tran vr_op find v({$op_path}xbias.vr) at=0.4u
meas tran rref_a find i(vrref) at=0.4u
let ib_op = vr_op * abs(rref_a)
.include oppoint.inc
