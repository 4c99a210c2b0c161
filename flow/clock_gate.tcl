# ============================================================================
# clock_gate.tcl  check that the clock gate is alone on clk
# ============================================================================

proc fail { message } {
    puts stderr "lectia flow: error: $message"
    exit 1
}

read_db $::env(LECTIA_ODB)
set block [ord::get_db_block]

# ---------------------------------------------------------------- gate

set gate [$block findInst clock_gate]
if { $gate == "NULL" } {
    fail "instance clock_gate is gone from the routed design"
}
set master [[$gate getMaster] getName]
if { $master != "sg13g2_or2_1" } {
    fail "clock_gate is $master, not sg13g2_or2_1"
}
foreach {pin supply} {VDD VDD VSS VSS} {
    set on [$gate findITerm $pin]
    if { $on == "NULL" || [$on getNet] == "NULL" || [[$on getNet] getName] != $supply } {
        fail "pin $pin of clock_gate is not on $supply"
    }
}

# ---------------------------------------------------------------- clk net

set net [$block findNet clk]
if { $net == "NULL" } {
    fail "net clk is gone from the routed design"
}
set ports [lmap bterm [$net getBTerms] { $bterm getName }]
if { $ports != "clk" } {
    fail "net clk reaches the ports {$ports}, not clk alone"
}
set pins [lmap iterm [$net getITerms] {
    format "%s/%s" [[$iterm getInst] getName] [[$iterm getMTerm] getName]
}]
if { $pins != "clock_gate/A" } {
    fail "net clk reaches {$pins}, not clock_gate/A alone"
}
