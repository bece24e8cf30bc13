# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the SAR logic
# ----------------------------------------------------------------------------
# Read by the stock flow in $(FLOW_HOME) as DESIGN_CONFIG. Paths count from
# this file, so the flow can run from any folder.
SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR_ROOT     := $(patsubst %/,%,$(dir $(SAR_FLOW_DIR)))

# ---- Design ----------------------------------------------------------------
export DESIGN_NAME        = sar_cal
export DESIGN_NICKNAME    = sar_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_cal.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES         ?= 1

# ---- Corners ---------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ---- Ports -----------------------------------------------------------------
# No buffers at the ports. The strobes reach the trim pins through two
# gates, and a buffer at each end would cost a third of the slack.
export DONT_BUFFER_PORTS  = 1

# ---- Floorplan -------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export MAKE_TRACKS        = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(SAR_FLOW_DIR)/fastroute.tcl

# ---- Placement and clock tree ----------------------------------------------
export PLACE_DENSITY          = 0.60
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR_FLOW_DIR)/post_cts.tcl
export SAR_SDC                = $(SDC_FILE)

# ---- Routing and finish ----------------------------------------------------
# Fill without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
