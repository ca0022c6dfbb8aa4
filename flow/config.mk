# Sequencer flow settings
export DESIGN_NAME = burst_seq
export DESIGN_NICKNAME = burst_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/build/flow/burst_seq.v
export SDC_FILE = $(FLOW_ROOT)/flow/burst_seq.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export CORNERS = slow fast
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export USE_FILL = 1
