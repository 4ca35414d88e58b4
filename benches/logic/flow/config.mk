# Calibration FSM on ihp-sg13g2, stock ORFS flow
export DESIGN_NAME = anicol_cal
export DESIGN_NICKNAME = anicol_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ANICOL_ROOT)/rtl/anicol_cal.sv
export SDC_FILE = $(ANICOL_ROOT)/benches/logic/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so the tracks follow the cells' pitches.
export MAKE_TRACKS = $(ANICOL_ROOT)/benches/logic/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ANICOL_ROOT)/benches/logic/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
