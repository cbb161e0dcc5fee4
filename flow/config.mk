# ============================================================================
# config.mk    OpenROAD flow settings of the trim logic
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = pharb_trim
export DESIGN_NICKNAME = pharb_trim
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ROOT_DIR)/rtl/pharb_clock_gate.sv $(ROOT_DIR)/rtl/pharb_trim.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# The clock gate becomes the kit's integrated cell, sky130_fd_sc_hd__dlclkp_1
export VERILOG_DEFINES = -DPHARB_KIT_CELLS

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The Liberty corners nearest the project's ss_cold (1.62 V, -40 C) and
# ff_hot (1.98 V, 85 C). Synthesis still maps against the platform's tt view.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
