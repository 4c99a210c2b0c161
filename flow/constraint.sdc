# ============================================================================
# constraint.sdc  timing constraints of lectia_seq
# ============================================================================

current_design lectia_seq

# ---------------------------------------------------------------- clock

# The clock runs at 50 MHz +-5 %, at most 52.5 MHz (19.05 ns). The period
# below leaves about 1 ns of that as margin.
set clk_period 18.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports

set_input_transition 0.20 [all_inputs]
set_load             0.01 [all_outputs]

# pd is asynchronous to clk. It is given clk's edge only so that no input is
# left unclocked, and set_max_delay replaces the single-cycle check. Its
# release is synchronised by sync, so the bound only keeps the spread between
# the reset pins and the clock gate well inside the two edges that the
# synchroniser takes, and lets a pd pulse clear ready within a few ns. No
# clock launches pd, so there is no hold check to keep.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# gain is a static register bit of the SoC and may change at any time, so it
# is asynchronous to clk as well. Its only load is the first register of its
# synchroniser, and the bound keeps that wire short, the same as pd's. No
# clock launches gain, so there is no hold check to keep.
set_input_delay 0.0 -clock clk [get_ports gain]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports gain]
set_false_path -hold -from [get_ports gain]

# test is a static register bit like gain, with its own synchroniser.
set_input_delay 0.0 -clock clk [get_ports test]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]

# ready is read outside the macro on the rising edge of the same clock. The
# receiver keeps 6 ns for its wiring and setup, and -min 0 keeps a hold check.
set_output_delay -max 6.0 -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]

# g20 and g80 drive the gain switches' gates, about 80 fF on g20 with the
# OTA's switch. No register reads them, but ready falls one edge before they
# move, so they keep the same 6 ns as ready and that lead stays a whole period
# give or take the spread of the two outputs.
set_load 0.08 [get_ports {g20 g80}]
set_output_delay -max 6.0 -clock clk [get_ports {g20 g80}]

# t20 and t80 drive the test block's steering switch and gate, about 30 fF
# with the strap, and keep the same bound as the gain selects.
set_load 0.03 [get_ports {t20 t80}]
set_output_delay -max 6.0 -clock clk [get_ports {t20 t80}]
