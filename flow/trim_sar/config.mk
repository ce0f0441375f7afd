export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LEYRA_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(LEYRA_ROOT)/flow/trim_sar/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
