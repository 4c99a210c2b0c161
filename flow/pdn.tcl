# ============================================================================
# pdn.tcl  supply grid of lectia_seq inside the macro
# ============================================================================

# ---------------------------------------------------------------- nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---------------------------------------------------------------- grid
# The macro owns TopMetal1 and TopMetal2, so the grid stops at Metal5. One
# Metal5 stripe a supply, along the bottom and the top of the core, is the
# block's supply pin. Two pairs of Metal4 stripes join the rows' rails to it.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.8} -pitch {19.2} -offset {4.0} \
    -spacing {1.2}
add_pdn_stripe -grid {grid} -layer {Metal5} -width $::env(LECTIA_STRIPE) \
    -pitch $::env(LECTIA_STRIPE_PITCH) -spacing $::env(LECTIA_STRIPE_SPACING) \
    -offset $::env(LECTIA_STRIPE_OFFSET) -starts_with GROUND
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
