# Revlo logic on sky130hd, stock ORFS

FLOW_SRC   := $(abspath $(dir $(DESIGN_CONFIG)))
REVLO_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME     = revlo_ctrl
export DESIGN_NICKNAME = revlo_ctrl
export PLATFORM        = sky130hd

# revlo_cosim.sv is the ngspice wrapper and stays out
export VERILOG_FILES      = $(REVLO_ROOT)/rtl/revlo_ctrl.sv $(REVLO_ROOT)/rtl/revlo_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/revlo_ctrl.sdc

# Timing corners around VDDL 1.62 to 1.98 V and 0 to 70 C. At 1.60 V the cells are slower cold
# than hot, so both ends are the kit's -40 C files.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been read again
# against the built tree. The flow unsets SDC_FILE by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SRC)/post_cts.tcl
export REVLO_SDC    = $(SDC_FILE)

# Stages that legalise read the padding first.
export PRE_DETAIL_PLACE_TCL = $(FLOW_SRC)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_SRC)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SRC)/padding.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

export OR_SEED = 7
