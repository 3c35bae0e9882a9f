peaking time of the high-gain channel with the drawn core, 5 MIP, track mode
* the drawn core's configuration lists the core alone, so the rest of the
* analog part comes from here
.include ../spice/pha_bias.spice
.include ../spice/pha_vref.spice
.include ../spice/pha_buf.spice
.include ../spice/pha_gain.spice
.include ../spice/pha_csa_lg.spice
.include ../spice/pha_hold.spice
.include ../spice/pha_cmp.spice
.include ../spice/pha_mux.spice
.include ../spice/pha_lsup.spice
.include ../spice/pha_lsdn.spice
.include peaking.inc
.end
