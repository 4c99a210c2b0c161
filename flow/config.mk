# ============================================================================
# config.mk  ORFS design configuration of lectia_seq
# ============================================================================

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = lectia_seq
export DESIGN_NICKNAME    = lectia_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/lectia_seq.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- sleep leakage

# In sleep every register holds 0. With those inputs these cells leak 25 to
# 47 nA each at fast_1p32V_125C, against 1 to 17 nA for a NAND, a NOR with
# high inputs or an inverter, and leaving them out takes about 75 nA off the
# sequencer's sleep current.
export DONT_USE_CELLS    += sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_nand2b_1 sg13g2_nand2b_2 \
                            sg13g2_xor2_1

# ---------------------------------------------------------------- corners

# The flow repairs both corners that the figures are timed at, from the kit's
# own Liberty, so that repair and report read the same views.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)

# ---------------------------------------------------------------- floorplan

# A die of its own inside the macro, 40.32 x 42.0 um on the cells' grid:
# eleven rows of 3.78 um, so the bottom and top rails are vss and vdd, and a
# margin of two tracks. The supply grid is pdn.tcl's.
export DIE_AREA           = 0 0 40.32 43.26
export CORE_AREA          = 0.96 0.84 39.36 42.42
export PLACE_DENSITY      = 0.60
export PDN_TCL            = $(FLOW_SOURCE)/pdn.tcl
export IO_CONSTRAINTS     = $(FLOW_SOURCE)/io.tcl
export LECTIA_STRIPE         = 1.6
export LECTIA_STRIPE_SPACING = 34.6
export LECTIA_STRIPE_PITCH   = 100.0
export LECTIA_STRIPE_OFFSET  = 0.0
export MAKE_TRACKS        = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCE)/fastroute.tcl
export PRE_FLOORPLAN_TCL  = $(FLOW_SOURCE)/preserve.tcl
export POST_PDN_TCL       = $(FLOW_SOURCE)/supply.tcl

# Every cell leaks in sleep, about 20 to 30 nA at fast_1p32V_125C, so the
# ports are not buffered. Each port has one short wire to the analog blocks
# or to the macro's pin, and repair still buffers a net that breaks a slew,
# capacitance or fanout limit.
export DONT_BUFFER_PORTS  = 1

# ---------------------------------------------------------------- clock tree and repair

# The Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# A hold cell (dlygate4sd3) leaks almost as much as a register. Each
# synchroniser's direct register-to-register path, near 0.08 ns before repair
# at the fast corner, takes one at a margin of 0.10 ns. 0.05 ns still leaves
# margin on top of the hold uncertainty and derate.
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.10

# The tree is built without dummy loads. A dummy load leaves a cell output
# floating, which the transistor netlist rejects and on which the flow's
# final image step hangs. ORFS has no variable for it, so the arguments are
# given whole. Its buffers are held to buf_1, which drives two leaves of six
# or seven registers each within the slew limit, because CTS otherwise takes
# buf_4, which leaks more than twice as much in sleep.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -root_buf sg13g2_buf_1 -buf_list sg13g2_buf_1

# Repair after the tree runs in post_cts.tcl, which reads the SDC again once
# the tree is built. ORFS unsets SDC_FILE by then, so the path goes by its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export LECTIA_SDC             = $(SDC_FILE)

# ---------------------------------------------------------------- routing

export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)/fill.tcl
export OR_SEED             = 17
