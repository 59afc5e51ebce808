# pa_cal flow settings
#
# ORFS design configuration of the calibration SAR (rtl/pa_cal.sv) on
# ihp-sg13g2, at 50 MHz, timed at the slow and fast Liberty corners.
# flow/run.sh passes it as DESIGN_CONFIG, with WORK_HOME under build/flow.

# Locate the project from this file
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

# Name the design and its sources
export DESIGN_NAME = pa_cal
export DESIGN_NICKNAME = pa_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pa_cal.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners in every OpenROAD step (the kit's 1.08 V, 125 C
# and 1.32 V, -40 C views); synthesis maps on the typical view
export CORNERS = slow fast

# Keep two threads
export NUM_CORES = 2

# Size the core: about 40 cells, so the core is set by the power rings'
# margin and the PDN stripes, not by the cells
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Widen the margin around the core from the kit's 17.5 um to 37.5 um. The
# kit's global density rules (Activ and Metal1 to Metal5 35 %, TopMetal
# 25 %) are judged on the block's own outline; the rows hold about 26 %
# Activ and take no Activ fill, so only a filled margin brings the die to
# 35 %. At 37.5 um all but TopMetal2 pass with the kit's ring (24.2 %),
# hence the wider ring of flow/pdn.tcl; at 42.5 and 50 um all but Metal3
# (34.7 % at 50 um: its fill in the margin reaches 32 %)
export CORE_MARGIN = 37.5

# Draw the power grid of flow/pdn.tcl: the kit's, with a wider TopMetal2 ring
export PDN_TCL = $(PROJECT_DIR)/flow/pdn.tcl

# Repair hold with margin at both corners after the tree and routing
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Build the clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells only: decaps placed after routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fill Metal1 to Metal5 in the core denser than the platform's fill.json:
# 5 x 2, 3 x 1 and 1 x 1 um shapes, 0.6 um apart and from drawn metal (the
# kit's rules: 1 to 5 um wide, 0.42 um apart). flow/run.sh then fills the
# rest of the die with the kit's own filler (flow/fill.py). The platform's
# config, read after this file, sets FILL_CONFIG outright: hence override
export USE_FILL = 1
override export FILL_CONFIG = $(PROJECT_DIR)/flow/fill.json
