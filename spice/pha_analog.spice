.include pha_th.spice

.subckt pha_analog vdd vdd_dig vss pad aout vth hold_lv strobe_lv sel_lv cmp_lv

* bias and references
xbias vdd vss ib_hg ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref vdd vss ib_vref vcm vcmg vcmg pha_vref

* high-gain channel
xhg vdd vss pad vgh vgl vcm outh outh ib_hg outh pha_hgcore
xgain vdd vss outh vcmg outg outg ib_gain pha_gain
xthh vdd vss outg hold holdb heldh heldh ib_thh pha_th

* low-gain channel
xlg vdd vss vgl vcm corel corel outl outl ib_lg pha_csa_lg
xthl vdd vss outl hold holdb heldl heldl ib_thl pha_th

* range select and output
xcmp vdd vss heldh vth strobe cmp_q ib_cmp pha_cmp
xmux vdd vss heldh heldl sel selb aout pha_mux

* level shifters
xlshold vdd vdd_dig vss hold_lv hold holdb pha_lsup
xlsstrobe vdd vdd_dig vss strobe_lv strobe strobeb pha_lsup
xlssel vdd vdd_dig vss sel_lv sel selb pha_lsup
xlscmp vdd_dig vss cmp_q cmp_lv pha_lsdn

* wire loads
Cw_heldh heldh vss 100f
Cw_heldl heldl vss 100f
Cw_aout aout vss 150f
Cw_hold hold vss 60f
Cw_holdb holdb vss 60f
Cw_vcm vcm vss 80f
Cw_vcmg vcmg vss 40f
Cw_outg outg vss 40f
Cw_outl outl vss 40f

.ends
