#!/usr/bin/env bash
# ============================================================================
# build_seq.sh  cosim and transistor views of lectia_seq
# ============================================================================

set -euo pipefail

cd "$(dirname "$0")/.."
out=build/seq

# Synthesis may write the ports in another order. Every SPICE view of
# lectia_seq keeps the RTL's.
ports=clk,pd,gain,test,ready,g20,g80,t20,t80

fail() {
    echo "build_seq: error: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- tools

for tool in iverilog yosys python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell" ] || fail "no sg13g2_stdcell under $PDK_ROOT/ihp-sg13g2"

mkdir -p "$out"
rm -f "$out/lectia_seq.vvp" "$out/lectia_seq_gates.v" "$out/lectia_seq_gates.sp"

# ---------------------------------------------------------------- cosim view

iverilog -g2012 -Wall -o "$out/lectia_seq.vvp" rtl/lectia_seq.sv \
    || fail "iverilog failed on rtl/lectia_seq.sv"

# ---------------------------------------------------------------- transistor view

SEQ_OUT="$out" yosys -q -l "$out/synth.log" -c sim/synth_seq.tcl \
    || fail "synthesis failed, see $out/synth.log"

python3 sim/type_netlist.py "$out/lectia_seq_gates.v" "$out/lectia_seq_gates.sp" --ports "$ports" \
    || fail "typing the gate netlist failed"

echo "build_seq: wrote $out/lectia_seq.vvp and $out/lectia_seq_gates.sp"
