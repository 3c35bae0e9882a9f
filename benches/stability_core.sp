high-gain charge amplifier loop gain, clamp off, with the gain stage as its load
* the drawn core's configuration lists the core alone, so its neighbours come from here
.include ../spice/pha_bias.spice
.include ../spice/pha_vref.spice
.include ../spice/pha_buf.spice
.include ../spice/pha_gain.spice
.include ../spice/pha_csa_lg.spice
.include stability_hg.inc
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vcm) v(xbias.vr) i(vrref) v(o_hg) v(r_hg) vp_hg#branch
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
.include oppoint.inc

set loop = hg
.include loopgain.inc
if pm_ok = 1
  echo "pm_hg_deg = $&pm"
  echo "ugf_hg_mhz = $&ugf_mhz"
else
  echo "high-gain loop: phase margin cannot be read"
end
.endc
.end
