# ============================================================================
# io.tcl  pin sides of lectia_seq in the macro
# ============================================================================

# The sequencer sits at the macro's top edge, so the SoC's pins leave by its
# top edge, and the gain and test selects by its bottom edge, towards the
# switches and the test block.
set_io_pin_constraint -pin_names {clk pd gain test ready} -region top:*
set_io_pin_constraint -pin_names {g20 g80 t20 t80} -region bottom:*
