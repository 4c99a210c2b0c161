# ============================================================================
# supply.tcl  supply pins of the preserved clock gate
# ============================================================================

# global_connect skips an instance marked dont_touch, so the clock gate is
# released for the connection and marked again at once.
set gate [get_cells clock_gate]
unset_dont_touch $gate
global_connect
set_dont_touch $gate
