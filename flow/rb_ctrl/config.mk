ROSE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME     = rb_ctrl
export DESIGN_NICKNAME = rb_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES       = $(ROSE_ROOT)/rtl/rb_ctrl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(ROSE_ROOT)/flow/rb_ctrl/constraint.sdc

# FLOORPLAN
# The core is 50 um square, enough for about 60 cells and two met4 straps of the stock grid
# (27 um pitch).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# TIMING CORNERS
# The kit has no libraries at the ends of the chip's range (1.62 to 1.98 V, -40 to 85 C), so the
# nearest are used: ss at 1.60 V and ff at 1.95 V, both at -40 C. On the routed block, ss gave 0.15 ns
# less setup slack and ff less hold slack than the same libraries at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 0.1 ns margin, because the flow repairs at one parasitic corner only.
export HOLD_SLACK_MARGIN = 0.1
