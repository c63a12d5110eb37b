# hak24e_ctrl through the stock ORFS flow on ihp-sg13g2 (run by flow/run.sh)

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = hak24e_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(HERE)/../rtl/hak24e_ctrl.sv
export SDC_FILE           = $(HERE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow repairs at the kit's own slow and fast Liberty, which the final timing reads too.
# The platform's copies are an older revision.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.65

# Liberty's fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cells' pitch, and lighter layer adjustment
export MAKE_TRACKS   = $(HERE)/make_tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
