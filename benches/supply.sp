supply current over one 1 MIP acquisition, idle current and charge of a 1000 MIP event
.include supply_stim.inc
.include acquire.inc

.control
set num_threads=1
save i(vsup) v(src_trig) v(xdut.xana.vcm) v(xdut.xana.xbias.vr) i(vrref)
tran 1n $&t_stop 0 100n
set op_path = "xdut.xana."
.include oppoint_tran.inc

* the row: mean current from the 1 MIP charge to the release of the hold
let idd_ma = -1
let i_avg = 1
let t_from = t_charge_1 - 100n
meas tran t_release when v(src_trig)=0.5 fall=1
meas tran i_avg avg i(vsup) from=$&t_from to=$&t_release
let idd_ma = -1000 * i_avg

* idle: reset released, clk stopped, no charge
let i_idle = 1
meas tran i_idle avg i(vsup) from=1.0u to=1.9u
let idle_ma = -1000 * i_idle

* a 1000 MIP event: the clamp returns the detector's charge from vdd, so the
* charge drawn above idle over 20 us is reported in pC rather than as bias
let q_event = 1
let t_event = t_charge_2 - 100n
let t_event_end = t_charge_2 + 19.9u
meas tran q_event integ i(vsup) from=$&t_event to=$&t_event_end
let charge_1000_pc = -1e12 * (q_event - i_idle * (t_event_end - t_event))

if idd_ma > 0
  echo "idd_ma = $&idd_ma"
else
  echo "supply: no current measured"
end
if idle_ma > 0
  echo "idle_ma = $&idle_ma"
end
if charge_1000_pc > 0
  echo "charge_1000_pc = $&charge_1000_pc"
end
.endc
.end
