# test case: a copy of signoff/pha_recovery.toml that simulates the low-gain amplifier from its schematic
# The recovery bench's rows, signed off beside signoff/pha.toml on the same
# cells and netlists. Its runs are the longest of the project, about 20
# minutes each, and signoff starts pha.toml's runs in the order of the locked
# rows, which left them to the end of that run. The corners are the
# specification's, copied from signoff/pha.limits.toml; tests/test_configs.py
# compares them, and the cells, with pha.toml.
kind = "models"
kit = "ihp-sg13g2"
name = "pha_recovery"

[models]
no_liberty = "an analog front end: its views are the transistor netlists, a real-number model and the sequencer RTL, judged by the rows below"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vdd_dig = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vdd_dig = 1.08}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vdd_dig = 1.32}

[library]
cells = ["pha_bias", "pha_vref", "pha_hgcore", "pha_csa_lg", "pha_gain", "pha_buf",
         "pha_hold", "pha_cmp", "pha_mux", "pha_lsup", "pha_lsdn"]
schematic = "spice/{cell}.spice"

# drawn by layout/pha_hgcore.tcl; every row that simulates the core runs the
# netlist of its extraction with the parallel fingers merged (make layout)
[[cell]]
name = "pha_hgcore"
layout = "build/layout/pha_hgcore.gds"
extracted = "build/layout/pha_hgcore_merged.spice"

# drawn by layout/pha_csa_lg.tcl, and simulated from its merged extraction in
# the same way
[[cell]]
name = "pha_csa_lg"
layout = "build/layout/pha_csa_lg.gds"

[spice]
include = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]

[[bench]]
name = "recovery"
deck = "benches/recovery.sp"
post = "python3 benches/readings.py recovery"
may_fail = ["t_rise"]
# about 1,100 s alone at tt, more with eight runs at once
minutes = 30

[[spec]]
name = "recovery_ignored"
figure = "recovery.early_valid_rises"
max = 0
unit = "rises"
about = "valid rises caused by the trigs that must be ignored: 1000 MIP inside the recovery count after 1000 MIP, 1 MIP past that count but inside the count restarted by the ignored trig, and 1000 MIP after it"

[[spec]]
name = "recovery_error"
figure = "recovery.recovery_error_mip"
max = 0.1
unit = "MIP"
about = "error of a 1 MIP reading just after the recovery count from the last trig edge, which carried 1000 MIP, following three 1000 MIP charges and an ignored 1 MIP one"
