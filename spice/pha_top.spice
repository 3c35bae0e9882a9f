.include pha_analog.spice

.subckt pha_top vdd vdd_dig vss pad aout vth clk rst_n trig manual man_range range valid

xana vdd vdd_dig vss pad aout vth hold_lv strobe_lv sel_lv cmp_lv pha_analog

* sequencer pins, read by the logic's own inputs
Cw_clk clk vss 30f
Cw_rst_n rst_n vss 30f
Cw_trig trig vss 30f
Cw_manual manual vss 30f
Cw_man_range man_range vss 30f

* sequencer, co-simulated from its RTL
aseqin [clk rst_n trig manual man_range cmp_lv] [dclk drst dtrig dman dmr dcmp] pha_seq_in
aseq [dclk drst dtrig dman dmr dcmp] [dhold dstrobe dsel drange dvalid] pha_seq_rtl
aseqout [dhold dstrobe dsel drange dvalid] [hold_q strobe_q sel_q range_q valid_q] pha_seq_out
.model pha_seq_in adc_bridge(in_low={0.5*vdd_dig} in_high={0.5*vdd_dig} rise_delay=1p fall_delay=1p)
.model pha_seq_out dac_bridge(out_low=0 out_high={vdd_dig} out_undef={0.5*vdd_dig} t_rise=0.15n t_fall=0.15n)

* sequencer outputs through standard cells
xbhold hold_lv hold_q vdd_dig vss sg13g2_buf_1
xbstrobe strobe_lv strobe_q vdd_dig vss sg13g2_buf_1
xbsel sel_lv sel_q vdd_dig vss sg13g2_buf_1
xbrange range range_q vdd_dig vss sg13g2_buf_2
xbvalid valid valid_q vdd_dig vss sg13g2_buf_2

.ends
