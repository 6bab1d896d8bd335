# nctl on sky130hd, the kit's stock ORFS flow (flow/run.sh sets FLOW_ROOT)
export DESIGN_NAME = nctl
export DESIGN_NICKNAME = nctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/nctl.sv
export SDC_FILE = $(FLOW_ROOT)/flow/nctl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow: ss, 100 C, 1.60 V, a little beyond the IP's 85 C and 1.62 V. Fast: ff, -40 C, 1.95 V,
# the kit's nearest to 1.98 V, so its hold slack is a little optimistic.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a 50 um die holds one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.45

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 16 clock sinks: small clock buffers, and one thread on a shared machine
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export NUM_CORES = 1
