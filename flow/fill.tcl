# ============================================================================
# fill.tcl  filler cells ahead of detailed routing
# ============================================================================

# Fillers placed before detailed routing are routed around and come out clean.
filler_placement $::env(FILL_CELLS)
check_placement
