linearity of both channels to their held outputs
.include analog.inc
vstrobe strobe_drv 0 0
vsel sel_drv 0 0
.param q_mip=1
.param i_peak={q_mip*0.64p/15n}
ichg pad 0 pwl(0 0 0.5u 0 0.505u {i_peak} 0.515u {i_peak} 0.52u 0)
* hold where the sequencer holds: count 86 of 32 MHz after the trigger
vhold hold_drv 0 pwl(0 0 3.22u 0 3.221u {vdd_dig})

.control
set num_threads=1
save v(xdut.heldh) v(xdut.heldl) v(xdut.vcm) v(xdut.xbias.vr) i(vrref)
echo "mip v_hg v_lg" > points.txt
foreach q 0 0.1 0.2 0.5 1 2 3 5 7 10 12 20 30 50 100 200 500 700 1000
  alterparam q_mip=$q
  reset
  tran 5n 4u 0 20n
  set op_path = "xdut."
  .include oppoint_tran.inc
  let v_hg = -99
  let v_lg = -99
  meas tran v_hg find v(xdut.heldh) at=3.9u
  meas tran v_lg find v(xdut.heldl) at=3.9u
  echo "$q $&v_hg $&v_lg" >> points.txt
  destroy all
end
.endc
.end
