low-gain charge amplifier loop gain, with the low-gain track-and-hold as its load
* the drawn amplifier's configuration lists it alone, so its neighbours come from here
.include ../spice/pha_bias.spice
.include ../spice/pha_vref.spice
.include ../spice/pha_buf.spice
.include ../spice/pha_gain.spice
.include ../spice/pha_hgcore.spice
.include ../spice/pha_hold.spice
.include ../spice/pha_th.spice
.include ../spice/pha_lsup.spice
.include ../spice/pha_csa_lg.spice
.include stability_hg.inc

* static control lines: the channel tracks
vdd_dig vdd_dig 0 {vdd_dig}
vlow low_lv 0 0
xlshold vdd vdd_dig 0 low_lv hold holdb pha_lsup
cw_hold hold 0 60f
cw_holdb holdb 0 60f

* low-gain track-and-hold on the buffered output
xthl vdd 0 o_lgbuf hold holdb heldl heldl ib_thl pha_th
cw_heldl heldl 0 100f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vcm) v(xbias.vr) i(vrref) v(o_lg) v(r_lg) vp_lg#branch
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
.include oppoint.inc

set loop = lg
.include loopgain.inc
if pm_ok = 1
  echo "pm_lg_deg = $&pm"
  echo "ugf_lg_mhz = $&ugf_mhz"
else
  echo "low-gain loop: phase margin cannot be read"
end
.endc
.end
