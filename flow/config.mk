# tx_digital on the kit's stock OpenROAD flow
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = tx_digital
export DESIGN_NICKNAME = tx_digital
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,ser16to8.sv reset_sync.sv bit_sync.sv \
	toggle_monitor.sv cal_frame.sv cal_search.sv prbs_gen.sv prbs_check.sv tx_registers.sv \
	tx_sequencer.sv tx_digital.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tx_digital.sdc
export TX_DIGITAL_SDC = $(FLOW_DIR)/tx_digital.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
# Repair aims past the 5 % derate that the timing session applies, about 0.15 ns on the
# longest ck312 paths at the slow library.
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# floorplan and placement
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/pre_floorplan.tcl
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# The port budgets are taken from the clock tree's mean arrival, so timing is repaired after the
# SDC has been read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_detail_route.tcl

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export SKIP_REPORT_METRICS = 1
