#------------------------------------------------------------------------------
# config.mk                   ORFS design of brisqm_ctrl on sky130hd
#------------------------------------------------------------------------------
# make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=DIR
# (tclsh flow/flow.tcl runs it so, from inside WORK_HOME)

FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_SRC)/..)
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = brisqm_ctrl
export DESIGN_NICKNAME    = brisqm_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/brisqm_ctrl.sv
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- output
# everything under build/ (or the bench's folder), never in $(FLOW_HOME)
export WORK_HOME ?= $(PROJECT)/build/flow

# ---------------------------------------------------------------- corners
# stock platform has tt only; repair at ss (setup) and ff (hold)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
# about 150 cells; 60 um core keeps two straps of each PDN layer
export DIE_AREA           = 0 0 70 70
# lower left on the site grid (0.46 x 2.72 um)
export CORE_AREA          = 5.06 5.44 64.86 64.6

# ---------------------------------------------------------------- repair
# 100 ps over-fix covers the 5% derate of sign-off's STA
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------- run
export OR_SEED            = 42
export NUM_CORES          = 2
export USE_FILL           = 0
