project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = regfold_logic
export DESIGN_NICKNAME = regfold_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/regfold_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/constraint.sdc

# the stage scripts lose SDC_FILE after synthesis, so the tree's hook reads this name
export REGFOLD_SDC = $(project)/flow/constraint.sdc

# repair at both ends of the supply and temperature range, the corners sign-off uses for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# with the default 1 um margin the last met4 strap's via stack came 25 nm below the met3 pins
# on the right edge (KLayout m3.2), which the router does not flag
export CORE_MARGIN = 2

# timing repair after the tree, against budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(project)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2

# the kit's KLayout deck asks for four threads; run.sh writes a one-thread copy
export KLAYOUT_DRC_FILE = $(WORK_HOME)/sky130hd_one_thread.lydrc
