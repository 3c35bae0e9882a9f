hg overload clamp, 9 to 1000 MIP into the pad
.param mip=900
.param qpulse={mip*0.64p}
.param ipeak={qpulse/20n}
.param idc=0

.include core.inc

* anode charge leaves the pad: 5 ns edges, 20 ns equivalent width
ipmt pad 0 pwl(0 0 1u 0 1.005u {ipeak} 1.02u {ipeak} 1.025u 0)

* steady current for the clamp leakage at the 9 MIP peak of outh
idc vgh 0 dc {idc}

* reference units for the corner values of the bias, clamp source and rf_h resistors
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0
vsref sref 0 1
xsref sref 0 0 rppd w=4u l=4u b=0
vfref fref 0 1
xfref fref 0 0 rhigh w=2.5u l=97.8u b=0

.control
set num_threads=1
save v(vgh) v(outh) v(vdd_hg) v(xhg.cls) v(vcm) v(xbias.vr) i(vrref) i(vsref) i(vfref)
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
let rs = -1/i(vsref)
let rf = -4/i(vfref)
.include oppoint.inc
set opplot = $curplot

foreach q 9 50 900 1000
  alterparam mip = $q
  reset
  tran 1n 4.5u 0 5n
  let peak = -1
  let settled = -1e9
  let mean = -1e9
  let omax = -1e9
  let iclmax = -1e9
  meas tran vgh0 avg v(vgh) from=0.5u to=1u
  meas tran outh0 avg v(outh) from=0.5u to=1u
  let dvgh = 1000*(v(vgh) - vgh0)
  let adv = abs(dvgh)
  let douth = v(outh) - outh0
  meas tran peak max adv from=1u to=4.5u
  meas tran settled find dvgh at=4u
  meas tran mean avg dvgh from=1u to=4u
  meas tran omax max douth from=1u to=4.5u
  let icl = 1e6*(v(vdd_hg) - v(xhg.cls))/{$opplot}.rs
  meas tran iclmax max icl from=1u to=4.5u
  if (peak < 0) | (settled < -1e8) | (mean < -1e8) | (omax < -1e8) | (iclmax < -1e8)
    echo "a measurement failed at $q MIP: no figures"
    quit 1
  end
  let as = abs(settled)
  let am = abs(mean)
  set peak_$q = "$&peak"
  set settled_$q = "$&as"
  set mean_$q = "$&am"
  set omax_$q = "$&omax"
  set iclmax_$q = "$&iclmax"
end
setplot $opplot

* clamp current with outh held at its 9 MIP peak and at 10/9 of it, the
* 10 MIP full scale, swept up from the operating point with tight
* tolerances. A fresh operating point at these tolerances failed with the
* extracted core at fast_hot and fell back to a transient one with outh at
* vss, so the points are reached by continuation and outh is checked.
let idcv = $omax_9/rf
let idc10 = idcv*10/9
let idcstep = idcv/45
option reltol=1e-8 vntol=1e-12 abstol=1e-12
dc idc 0 $&idc10 $&idcstep
let last = length(v(outh)) - 1
let at9 = 45
let i9 = 1e9*(v(vdd_hg)[at9] - v(xhg.cls)[at9])/{$opplot}.rs
let d9 = v(outh)[at9] - v(vgh)[at9]
let i10 = 1e9*(v(vdd_hg)[last] - v(xhg.cls)[last])/{$opplot}.rs
let d10 = v(outh)[last] - v(vgh)[last]
echo "outh_9mip_v = $omax_9"
echo "outh_dc_9mip_v = $&d9"
echo "outh_dc_10mip_v = $&d10"
let dmiss = abs(d9 - $omax_9)
if dmiss > 0.01
  echo "outh held at $&d9 V against the 9 MIP peak of $omax_9 V: no figures"
  quit 1
end

echo "vgh_peak_mv = $peak_900"
echo "vgh_settled_mv = $settled_900"
echo "vgh_mean_mv = $mean_900"
echo "outh_max_v = $omax_900"
echo "iclamp_max_ua = $iclmax_900"
echo "vgh_peak_mv_1000 = $peak_1000"
echo "vgh_settled_mv_1000 = $settled_1000"
echo "vgh_mean_mv_1000 = $mean_1000"
echo "outh_max_v_1000 = $omax_1000"
echo "iclamp_max_ua_1000 = $iclmax_1000"
echo "vgh_mean_mv_50 = $mean_50"
echo "vgh_peak_mv_50 = $peak_50"
echo "iclamp_9mip_na = $&i9"
echo "iclamp_10mip_na = $&i10"
.endc
.end
