quiescent supply current of each block, both channels in track, for the budget table
.include ../spice/pha_th.spice
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd_dig}
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0
vs_bias vdd d_bias 0
vs_vref vdd d_vref 0
vs_hg vdd d_hg 0
vs_gain vdd d_gain 0
vs_thh vdd d_thh 0
vs_thl vdd d_thl 0
vs_lg vdd d_lg 0
vs_cmp vdd d_cmp 0
xbias d_bias 0 ib_hg ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref d_vref 0 ib_vref vcm vcmg vcmg pha_vref
cpad pad 0 680p
xhg d_hg 0 pad vgh vgl vcm outh outh ib_hg outh pha_hgcore
xgain d_gain 0 outh vcmg outg outg ib_gain pha_gain
xthh d_thh 0 outg hold holdb heldh heldh ib_thh pha_th
xlg d_lg 0 vgl vcm corel corel outl outl ib_lg pha_csa_lg
xthl d_thl 0 outl hold holdb heldl heldl ib_thl pha_th
vvth vth_src 0 2.12
rvth vth_src vth 5k
cvth vth 0 10p
xcmp d_cmp 0 heldh vth strobe cmp_q ib_cmp pha_cmp
vlow low_lv 0 0
xlshold vdd vdd_dig 0 low_lv hold holdb pha_lsup
xlsstrobe vdd vdd_dig 0 low_lv strobe strobeb pha_lsup
xlssel vdd vdd_dig 0 low_lv sel selb pha_lsup
xmux vdd 0 heldh heldl sel selb aout pha_mux
radc aout adc 1k
cadc adc 0 10p
.options method=gear reltol=1e-4 rshunt=1e13
.control
set num_threads=1
save all
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
.include oppoint.inc
let i_bias = 1e6*i(vs_bias)
let i_vref = 1e6*i(vs_vref)
let i_hg = 1e6*i(vs_hg)
let i_gain = 1e6*i(vs_gain)
let i_thh = 1e6*i(vs_thh)
let i_thl = 1e6*i(vs_thl)
let i_lg = 1e6*i(vs_lg)
let i_cmp = 1e6*i(vs_cmp)
let i_all = -1e6*i(vdd)
echo "idd_bias_ua = $&i_bias"
echo "idd_vref_ua = $&i_vref"
echo "idd_hgcore_ua = $&i_hg"
echo "idd_gain_ua = $&i_gain"
echo "idd_thh_ua = $&i_thh"
echo "idd_thl_ua = $&i_thl"
echo "idd_csa_lg_ua = $&i_lg"
echo "idd_cmp_ua = $&i_cmp"
echo "idd_total_ua = $&i_all"
.endc
.end
