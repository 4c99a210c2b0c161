# ============================================================================
# preserve.tcl  keep the clock gate first on clk
# ============================================================================

# Set before the floorplan's buffer removal and timing repair, and kept in
# the database for every later step.
set gate [get_cells clock_gate]
if { [llength $gate] != 1 } {
    error "lectia flow: no instance clock_gate after synthesis"
}
set_dont_touch $gate
set_dont_touch [get_nets clk]
