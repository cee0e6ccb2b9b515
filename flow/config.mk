HUAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HUAL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hual_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(HUAL_FLOW)/../rtl/,hual_vn4w.sv hual_health.sv hual_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HUAL_FLOW)/hual_logic.sdc

# ORFS unsets SDC_FILE after synthesis, so the post-CTS hook reads this copy
export HUAL_SDC = $(SDC_FILE)

# repair at both corners, on the views that flow.py times. No view has the ss
# corner's 1.5 V at -40 C, so the slow one is the next supply down. The fast one
# is cold at 1.95 V, whose clock-to-Q is shorter than the 100 C view's.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HUAL_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(HUAL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# timing repair after the tree runs in post_cts.tcl, once the SDC is read again
# with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HUAL_FLOW)/post_cts.tcl

# every legalisation
export PRE_DETAIL_PLACE_TCL = $(HUAL_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HUAL_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(HUAL_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HUAL_FLOW)/tie_padding.tcl
