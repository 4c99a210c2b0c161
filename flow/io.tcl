# ============================================================================
# io.tcl  pin sides of lectia_seq in the macro
# ============================================================================

# The sequencer sits at the macro's top edge, so the SoC's pins leave by its
# top edge and the gain selects by its bottom edge, towards the switches.
set_io_pin_constraint -pin_names {clk pd gain ready} -region top:*
set_io_pin_constraint -pin_names {g20 g80} -region bottom:*
