export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = ihp-sg13g2

SELFTEST_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SELFTEST_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(abspath $(SELFTEST_FLOW)/../rtl/selftest.sv)
export SDC_FILE = $(SELFTEST_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow repairs against the kit's own views, the ones the corners are timed with
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SELFTEST_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SELFTEST_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SELFTEST_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# the power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired once the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SELFTEST_FLOW)/post_cts.tcl
export SELFTEST_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export MAKE_TRACKS = $(SELFTEST_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SELFTEST_FLOW)/fastroute.tcl

# decap cells placed as fill break the detailed router
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
