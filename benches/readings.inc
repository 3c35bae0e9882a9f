.control
set num_threads=1
save v(adc) v(valid) v(range) v(xdut.xana.vgh) v(aout) v(xdut.xana.vcm) v(xdut.xana.xbias.vr) i(vrref)
* steps of at most 20 ns: with 100 ns, mismatch samples stopped with 'timestep
* too small' 40 ns after the strobe fell
tran 1n $&t_stop 0 20n
rusage time totiter traniter tranpoints accept rejected > usage.txt
set op_path = "xdut.xana."
.include oppoint_tran.inc

* one line per acquisition: the adc reading 1 us after valid rises,
* the range pin then, and the mean vgh excursion over 3 us from the charge
echo "index t_valid v_adc v_range vgh_excursion_mv vdd_dig" > readings.txt
let k = 1
while k <= acq_count
  let t_valid = -1
  let v_adc = -99
  let v_range = -99
  let vgh_before = -99
  let vgh_after = -99
  meas tran t_valid when v(valid)=0.6 rise=$&k
  if t_valid > 0
    let t_read = t_valid + 1u
    meas tran v_adc find v(adc) at=$&t_read
    meas tran v_range find v(range) at=$&t_read
  end
  let t_charge = t_charge_$&k
  let t_quiet = t_charge - 300n
  let t_edge = t_charge - 20n
  let t_end = t_charge + 3u
  meas tran vgh_before avg v(xdut.xana.vgh) from=$&t_quiet to=$&t_edge
  meas tran vgh_after avg v(xdut.xana.vgh) from=$&t_charge to=$&t_end
  let excursion_mv = 1000 * (vgh_after - vgh_before)
  echo "$&k $&t_valid $&v_adc $&v_range $&excursion_mv $&vdd_dig_level" >> readings.txt
  let k = k + 1
end
.endc
