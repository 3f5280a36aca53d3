# stock ORFS run of the logic on sky130hd; run by rangecount.logic_flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = rangecount_logic
export DESIGN_NICKNAME = rangecount_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(filter-out %/rangecount_cosim.sv,$(sort $(wildcard $(ROOT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = TAPS $(TAPS)
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# timed and repaired at the kit's slow and fast Liberty
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION   = 40
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# run time
# cells are spread just above the placer's lower bound in place of a density of 0.60, which
# shortens the placement steps
export PLACE_DENSITY_LB_ADDON = 0.10
# the bench reads its own report, not the flow's metrics
export SKIP_REPORT_METRICS    = 1
