# ORFS reads this through DESIGN_CONFIG, so paths count from this file's folder
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    mash111.sv fb_counter.sv band_search.sv lock_detect.sv offset_trim.sv sequencer.sv regs.sv pll_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is erased before POST_CTS_TCL runs, so the hook reads this copy of the path
export PLL_CTRL_SDC  = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The slow library is the kit's nearest below 1.71 V and the fast one the coldest at 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# The kit's full-adder cells make a 20-bit ripple carry of 16 ns at the slow corner, so the
# adder map is left out and the stock Kogge-Stone carry stays. Each module goes through ABC
# on its own, because ABC on the flattened design turns the modulator's adders back into
# carry chains 2.4 ns too slow.
export ADDER_MAP_FILE :=
export SYNTH_HIERARCHICAL = 1

# The kit's set flip-flops take 1.35 ns from clock to output at the slow corner, which the
# ratio bits cannot afford. Registers that reset to 1 become reset flip-flops between inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Port budgets follow the clock tree, so the SDC is read again once the tree is built
# and timing is repaired there instead of in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Detailed routing reuses the pin access that global routing ran and kept current through its
# repairs (the same routed result, 2 minutes less at two threads), and the stock arguments are
# repeated because this variable replaces them.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
