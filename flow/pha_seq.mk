export DESIGN_NAME = pha_seq
export DESIGN_NICKNAME = pha_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PHA_ROOT)/rtl/pha_seq.sv
export SDC_FILE = $(PHA_ROOT)/flow/pha_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# both corners repaired, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the kit's liberty limits fanout to 8, the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
