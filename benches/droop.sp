hold droop over 20 us with the adc sampling load
.include analog.inc
vstrobe strobe_drv 0 0
.param q_mip=9 sel_level=0
.param i_peak={q_mip*0.64p/15n}
ichg pad 0 pwl(0 0 0.5u 0 0.505u {i_peak} 0.515u {i_peak} 0.52u 0)
vhold hold_drv 0 pwl(0 0 3.22u 0 3.221u {vdd_dig})
vsel sel_drv 0 {sel_level*vdd_dig}

* adc windows of 1 us, 20 us apart, each starting from 0 V
vwin win 0 pwl(0 0 3.72u 0 3.721u 1.2 4.72u 1.2 4.721u 0 23.72u 0 23.721u 1.2 24.72u 1.2 24.721u 0)
radc aout adc_in 1k
gadc adc_in adc cur = (v(adc_in) - v(adc)) * (1e-12 + 0.5 + 0.5 * tanh((v(win) - 0.6) / 0.025))
greset adc 0 cur = v(adc) * (1e-12 + 0.05 - 0.05 * tanh((v(win) - 0.6) / 0.025))
cadc adc 0 10p

.control
set num_threads=1
save v(adc) v(xdut.heldh) v(xdut.heldl) v(xdut.vcm) v(xdut.xbias.vr) i(vrref)
let worst_mv = -1
let missing = 0
* high gain at 90 % of full scale, then low gain at 900 MIP
foreach q 9 900
  alterparam q_mip=$q
  if $q > 100
    alterparam sel_level=1
  else
    alterparam sel_level=0
  end
  reset
  tran 5n 25u 0 50n
  set op_path = "xdut."
  .include oppoint_tran.inc
  let first = -99
  let second = -99
  meas tran first find v(adc) at=4.719u
  meas tran second find v(adc) at=24.719u
  echo "charge $q MIP: adc $&first V, then $&second V 20 us later"
  if first < 1
    let missing = 1
  end
  if second < 1
    let missing = 1
  end
  let droop_run_mv = 1000 * abs(second - first)
  if droop_run_mv > worst_mv
    let worst_mv = droop_run_mv
  end
  destroy all
end
if missing = 0
  let droop_mv = worst_mv
  echo "droop_mv = $&droop_mv"
else
  echo "droop: an adc reading is missing"
end
.endc
.end
