# ============================================================================
# config.mk  stock OpenROAD flow settings of rx_sequencer
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = rx_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(RTL_DIR)/rx_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The views cover VDDD from 1.62 to 1.98 V and 0 to 85 C, except that the
# kit's fastest view is at 1.95 V, 30 mV under the top of the range.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.4
export PLACE_DENSITY      = 0.50

# ---------------------------------------------------------------- timing repair
# Hold is repaired on estimated parasitics, so the flow aims 100 ps high to
# keep the extracted layout clear.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export RX_SEQUENCER_SDC       = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- tie cell padding
export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/tie_padding.tcl

# ---------------------------------------------------------------- machine
export NUM_CORES              = 2
