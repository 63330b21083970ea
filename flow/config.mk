# Ranzel logic on ASAP7

export PLATFORM         = asap7
export DESIGN_NAME      = ranzel_logic
export DESIGN_NICKNAME  = ranzel

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow reads a copy of the SDC from its results folder, so the window's path is passed on its own
export RANZEL_ARRIVAL     = $(FLOW_DIR)/arrival.tcl

# Synthesis at the slow library, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.62

# Skip the per-stage metric reports, which no check reads
export SKIP_REPORT_METRICS = 1

# Repair past zero, because sign-off times each corner in its own session
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
