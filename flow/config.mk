# pll_ctrl through the stock OpenROAD-flow-scripts (ORFS) on its platform ihp-sg13g2.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.py starts it with URTIDE_ROOT (the
# project's root), WORK_HOME and FLOW_VARIANT set, so that every file the flow writes lies
# under build/flow/ (results, logs, reports, objects).
# The corner settings follow `signoff help closing` (every kit, ihp-sg13g2), each with its
# reason beside it.

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = ihp-sg13g2

# Synthesis reads the SystemVerilog with read_slang (built into this Yosys): the stock
# synthesis preamble's SYNTH_HDL_FRONTEND = slang hook (scripts/synth_preamble.tcl).
export VERILOG_FILES      = $(URTIDE_ROOT)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(URTIDE_ROOT)/flow/pll_ctrl.sdc
# The SDC's clock periods are Tcl variables, which the platform's sed scan for ABC's period
# can't read: ABC maps for the fastest clock, fb (flow/pll_ctrl.sdc: 3.0 ns).
export ABC_CLOCK_PERIOD_IN_PS = 3000

# The kit's own slow and fast Liberty of sg13g2_stdcell (the platform's lib/ holds an older
# revision of the same files); the stock flow repairs both corners.
KIT_LIB      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
# Repair margins (ns): the flow's last slack lies within some 25 ps of a sign-off that
# loads one corner at a time (signoff help closing); 0.1 ns covers that.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Floorplan: a small block (a few hundred cells); a loose core keeps routing short.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Port budgets follow the built tree (the SDC's at_mean_arrival): CTS's own repair is
# skipped, and flow/post_cts.tcl sources the SDC again after the tree is built, then
# repairs and legalises. SDC_FILE is unset by then: URTIDE_SDC carries its path.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(URTIDE_ROOT)/flow/post_cts.tcl
export URTIDE_SDC             = $(URTIDE_ROOT)/flow/pll_ctrl.sdc
# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, and
# buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a
# global-routing layer adjustment of 0.3: the platform's own tracks miss the grid, and
# routing took a third of the time with these (signoff help closing, ihp-sg13g2).
export MAKE_TRACKS   = $(URTIDE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(URTIDE_ROOT)/flow/fastroute.tcl

# Filler cells without the decap cells of the platform's list.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# At most two threads (the machine's cores are shared).
export NUM_CORES = 2
