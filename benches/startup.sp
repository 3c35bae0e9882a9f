start-up of the references and vcm after supply ramps of 1 us and 1 ms from 0 V
.include ../spice/pha_th.spice
.param tramp=1u vstart={vdd}
* vstart is the full supply for the operating point and 0 for the ramps
vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
vdd_dig vdd_dig 0 {vdd_dig}

* reference unit of the bias resistor, for its value at the corner
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0

* bias outputs, each through a meter into its own block
xbias vdd 0 b_hg b_lg b_gain b_thh b_thl b_vref b_cmp pha_bias
vm_hg b_hg ib_hg 0
vm_lg b_lg ib_lg 0
vm_gain b_gain ib_gain 0
vm_thh b_thh ib_thh 0
vm_thl b_thl ib_thl 0
vm_vref b_vref ib_vref 0
vm_cmp b_cmp ib_cmp 0

* the blocks, as in the analog part, with both channels in track
xvref vdd 0 ib_vref vcm vcmg vcmg pha_vref
cpad pad 0 680p
* the core's supply is metered for its input tail, 640 of its 860 uA, which
* follows its own filtered gate line
vm_core vdd vdd_hg 0
xhg vdd_hg 0 pad vgh vgl vcm outh outh ib_hg outh pha_hgcore
xgain vdd 0 outh vcmg outg outg ib_gain pha_gain
xthh vdd 0 outg hold holdb heldh heldh ib_thh pha_th
xlg vdd 0 vgl vcm corel corel outl outl ib_lg pha_csa_lg
xthl vdd 0 outl hold holdb heldl heldl ib_thl pha_th
vvth vth_src 0 2.12
rvth vth_src vth 5k
cvth vth 0 10p
xcmp vdd 0 heldh vth strobe cmp_q ib_cmp pha_cmp
vlow low_lv 0 0
xlshold vdd vdd_dig 0 low_lv hold holdb pha_lsup
xlsstrobe vdd vdd_dig 0 low_lv strobe strobeb pha_lsup

.options method=gear reltol=1e-4
* 1 Tohm from every node; at 10 Tohm the ramp at slow_cold stopped with
* 'timestep too small' on the threshold reference's compensation node
.options rshunt=1e12

.control
set num_threads=1
save i(vm_core) i(vm_hg) i(vm_lg) i(vm_gain) i(vm_thh) i(vm_thl) i(vm_vref) i(vm_cmp) v(vcm) v(xbias.vr) i(vrref)

* final state, from the operating point at the full supply
* A failed operating point leaves vcm_op at zero, so the check below stops
* the run rather than judging the ramps against a missing final state.
op
set final = $curplot
let vcm_op = 0
let ib_op = 0
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
let op_found = (vcm_op gt 0.5)*(ib_op gt 1u)
if op_found = 0
  echo "no operating point at the full supply: no figures"
  quit 1
end
.include oppoint.inc
let worst_bias = 0
let worst_vcm = 0
let failed = 0

foreach ramp 1u 1m
  alterparam tramp = $ramp
  alterparam vstart = 0
  reset
  let tstop = $ramp + 400u
  * Longer step limits stopped runs with 'timestep too small' while the
  * low-gain output slewed as vcm came up: a 0.2 us limit 14 us after the 1 us
  * ramp at tt and -40 C, a 5 us limit during the 1 ms ramp at tt and
  * slow_cold. ngspice names the threshold reference's compensation node,
  * which sits settled then.
  let tmax = 50n + 950n*($ramp gt 10u)
  tran 20n $&tstop 0 $&tmax uic
  let tr = $ramp
  let n = length(time) - 1

  * a transient that stopped early has no end state to judge
  let tend = $ramp + 400u
  if time[n] < 0.999*tend
    let t_stop_us = 1e6*time[n]
    echo "ramp $ramp: the transient stopped at $&t_stop_us us: no figures"
    quit 1
  end

  * state at the end of the run
  let ib_op = -v(xbias.vr)[n]*i(vrref)[n]
  let vcm_op = v(vcm)[n]
.include oppoint.inc

  * every bias output and the core's tail, then vcm
  set worst = worst_bias
  foreach probe i(vm_hg) i(vm_lg) i(vm_gain) i(vm_thh) i(vm_thl) i(vm_vref) i(vm_cmp) i(vm_core)
.include startup_settle.inc
  end
  set worst = worst_vcm
  set probe = v(vcm)
.include startup_settle.inc
end

setplot $final
if failed = 0
  let worst_us = max(worst_bias, worst_vcm)
  echo "time_bias_us = $&worst_bias"
  echo "time_vcm_us = $&worst_vcm"
  echo "time_us = $&worst_us"
end
.endc
.end
