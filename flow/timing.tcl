# ============================================================================
# timing.tcl  routed lectia_seq timed at one corner
# ============================================================================

# One corner a session, from LECTIA_CORNER (slow or fast). The parasitics
# are the flow's own OpenRCX extraction of the routed design.
set corner $::env(LECTIA_CORNER)
set kit    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set design $::env(LECTIA_RESULTS)
array set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if { ![info exists libraries($corner)] } {
    error "lectia timing: unknown corner '$corner'"
}

# ---------------------------------------------------------------- load

read_liberty $kit/$libraries($corner)
read_db      $design/6_final.odb
read_sdc     $::env(LECTIA_SDC)
set_propagated_clock [all_clocks]
read_spef    $design/6_final.spef

# ---------------------------------------------------------------- report

puts "corner $corner"
puts "liberty $libraries($corner)"
report_units
report_checks -path_delay max -format end -group_path_count 1000 -digits 3
report_checks -path_delay min -format end -group_path_count 1000 -digits 3
