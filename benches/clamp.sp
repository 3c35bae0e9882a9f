hg overload clamp, 900 and 1000 MIP into the pad
.param mip=900
.param qpulse={mip*0.64p}
.param ipeak={qpulse/20n}

.include core.inc

* anode charge leaves the pad: 5 ns edges, 20 ns equivalent width
ipmt pad 0 pwl(0 0 1u 0 1.005u {ipeak} 1.02u {ipeak} 1.025u 0)

* reference unit of the clamp source resistor, for its corner value
vref rref 0 1
xrref rref 0 0 rhigh w=2u l=3u b=0

.control
set num_threads=1
save v(vgh) v(outh) v(xhg.cls) i(vref)
op
let rs = -1/i(vref)
foreach q 900 1000
  alterparam mip = $q
  reset
  tran 1n 4.5u 0 5n
  meas tran vgh0 avg v(vgh) from=0.5u to=1u
  meas tran outh0 avg v(outh) from=0.5u to=1u
  let dvgh = 1000*(v(vgh) - vgh0)
  let adv = abs(dvgh)
  meas tran peak max adv from=1u to=4.5u
  meas tran settled find dvgh at=4u
  meas tran mean avg dvgh from=1u to=4u
  meas tran omax max v(outh) from=1u to=4.5u
  let icl = 1e6*(v(vdd) - v(xhg.cls))/op1.rs
  meas tran iclmax max icl from=1u to=4.5u
  if peak > 0
    let o = omax - outh0
    let as = abs(settled)
    let am = abs(mean)
    if $q = 900
      echo "vgh_peak_mv = $&peak"
      echo "vgh_settled_mv = $&as"
      echo "vgh_mean_mv = $&am"
      echo "outh_max_v = $&o"
      echo "iclamp_max_ua = $&iclmax"
    else
      echo "vgh_peak_mv_$q = $&peak"
      echo "vgh_settled_mv_$q = $&as"
      echo "vgh_mean_mv_$q = $&am"
      echo "outh_max_v_$q = $&o"
      echo "iclamp_max_ua_$q = $&iclmax"
    end
  end
end
.endc
.end
