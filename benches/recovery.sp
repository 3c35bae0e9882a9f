recovery count after 1000 MIP, three ignored trigs, then 1 MIP, product count
.include recovery_stim.inc
.include fixture.inc
.model pha_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pha_seq.vvp"]

.control
set num_threads=1
save v(adc) v(aout) v(valid) v(range) v(xdut.xana.vgh) v(xdut.xana.vcm) v(xdut.xana.xbias.vr) i(vrref)
tran 1n $&t_stop 0 20n
rusage time totiter traniter tranpoints accept rejected > usage.txt
set op_path = "xdut.xana."
.include oppoint_tran.inc

* the high-gain baseline: aout in track mode, sel on high gain since reset,
* just before the calibration charge (acquisition 1)
let aout_track = -99
let t_from = t_charge_1 - 300n
let t_to = t_charge_1 - 20n
meas tran aout_track avg v(aout) from=$&t_from to=$&t_to
echo "aout_track_v = $&aout_track" > track.txt

* valid rises from each ignored trig (acquisitions 3 to 5) to the next
* charge; -1 where valid was not read
echo "index valid_rises" > ignored.txt
foreach k 3 4 5
  let next = $k + 1
  let t_from = t_charge_$k
  let t_to = t_charge_$&next
  let rises = 0
  foreach n 1 2 3
    let t_rise = -1
    let before = $n - 1
    if rises = before
      meas tran t_rise when v(valid)=0.6 rise=$n from=$&t_from to=$&t_to
      if t_rise > 0
        let rises = $n
      end
    end
  end
  if rises = 0
    let valid_max = -1
    meas tran valid_max max v(valid) from=$&t_from to=$&t_to
    if valid_max < -0.5
      let rises = -1
    end
    if valid_max > 0.3
      let rises = -1
    end
  end
  echo "$k $&rises" >> ignored.txt
end

* the accepted acquisitions, in the chain bench's format: the adc 1 us after
* valid rises within each one's own window
echo "index t_valid v_adc v_range vgh_excursion_mv vdd_dig" > readings.txt
let row = 1
foreach k 1 2 6
  let t_valid = -1
  let v_adc = -99
  let v_range = -99
  let vgh_before = -99
  let vgh_after = -99
  let t_from = t_charge_$k
  let t_to = t_stop
  if $k < 6
    let next = $k + 1
    let t_to = t_charge_$&next
  end
  meas tran t_valid when v(valid)=0.6 rise=1 from=$&t_from to=$&t_to
  if t_valid > 0
    let t_read = t_valid + 1u
    meas tran v_adc find v(adc) at=$&t_read
    meas tran v_range find v(range) at=$&t_read
  end
  let t_quiet = t_from - 300n
  let t_edge = t_from - 20n
  let t_end = t_from + 3u
  meas tran vgh_before avg v(xdut.xana.vgh) from=$&t_quiet to=$&t_edge
  meas tran vgh_after avg v(xdut.xana.vgh) from=$&t_from to=$&t_end
  let excursion_mv = 1000 * (vgh_after - vgh_before)
  echo "$&row $&t_valid $&v_adc $&v_range $&excursion_mv $&vdd_dig_level" >> readings.txt
  let row = row + 1
end
.endc
.end
