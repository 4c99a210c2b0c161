# ============================================================================
# liberty_timing.tcl  macro pin paths of the routed lectia_seq
# ============================================================================

# One corner a session, from LECTIA_CORNER (slow or fast), like timing.tcl.
set corner $::env(LECTIA_CORNER)
set kit    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set design $::env(LECTIA_RESULTS)
array set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if { ![info exists libraries($corner)] } {
    error "lectia liberty timing: unknown corner '$corner'"
}

# ---------------------------------------------------------------- grid

# Input transition of clk and pd (ns) and external load on ready (pf). The
# SDC's own point (0.20 ns, 0.01 pf) lies on the grid.
set slews {0.05 0.20 0.80}
set loads {0.002 0.010 0.050}

# ---------------------------------------------------------------- load

read_liberty $kit/$libraries($corner)
read_db      $design/6_final.odb
read_sdc     $::env(LECTIA_SDC)
set_propagated_clock [all_clocks]
read_spef    $design/6_final.spef

# The SDC's derates are the sequencer's own sign-off margin. The macro's
# Liberty carries nominal delays, so the SoC applies its own derate once.
unset_timing_derate

# The pd to ready path runs through the clear arc of ready's register, which
# OpenSTA does not time unless told to.
set sta_preset_clear_arcs_enabled 1

# ---------------------------------------------------------------- report

puts "corner $corner"
puts "liberty $libraries($corner)"
report_units

# pd, gain and test carry input delays on clk, so a path from the clock would
# list pd's clear path as well. The clock arc starts at the registers' clock
# pins, and the expanded clock shows the latency from the clk port.
foreach slew $slews {
    set_input_transition $slew [get_ports {clk pd gain test}]
    foreach load $loads {
        set_load $load [get_ports ready]
        foreach edge {rise fall} {
            puts "lectia-path clk ready $edge slew $slew load $load"
            report_checks -path_delay max -rise_from [all_registers -clock_pins] -${edge}_to [get_ports ready] \
                -format full_clock_expanded -fields {slew} -digits 4
        }
        puts "lectia-path pd ready fall slew $slew load $load"
        report_checks -path_delay max -rise_from [get_ports pd] -fall_to [get_ports ready] \
            -format full -fields {slew} -digits 4
    }
}
puts "lectia-end"
