* the high-gain core with the reference, the low-gain amplifier and the gain stage around it
vdd vdd 0 {vdd}
xbias vdd 0 ib ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref vdd 0 ib_vref vcm vcmg vcmg pha_vref
xlg vdd 0 vgl vcm corel corel outl outl ib_lg pha_csa_lg
xgain vdd 0 outh vcmg outg outg ib_gain pha_gain
cw_outg outg 0 40f
cpad pad 0 680p
cw_outh outh 0 50f
vhg vdd vdd_hg 0
xhg vdd_hg 0 pad vgh vgl vcm outh outh ib outh pha_hgcore

.options method=gear reltol=1e-4
