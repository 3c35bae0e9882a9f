supply current over one 1 MIP acquisition
.include supply_stim.inc
.include acquire.inc

.control
set num_threads=1
save i(vsup) v(src_trig)
tran 1n $&t_stop 0 100n

let idd_ma = -1
let t_from = t_charge_1 - 100n
meas tran t_release when v(src_trig)=0.5 fall=1
meas tran i_avg avg i(vsup) from=$&t_from to=$&t_release
let idd_ma = -1000 * i_avg
if idd_ma > 0
  echo "idd_ma = $&idd_ma"
else
  echo "supply: no current measured"
end
.endc
.end
