# lectia

lectia is a current-telemetry transimpedance amplifier hard macro in IHP SG13G2 for the power-rail
monitor of an SoC. It turns a mirrored sample of a rail's load current, 0 to 25 uA drawn out of its
input, into `out = vref + iin * Rf` with Rf = 20 kOhm, for the chip's ADC. It runs from 1.08 to
1.32 V over -40 to 125 C, settles within 1 us of leaving sleep, and raises `ready` from a
clock-counting sequencer once the output has settled.

The signal path is a PMOS-input two-stage Miller OTA closed by an rppd resistor shunted by a
cap_cmim capacitor. Its nulling resistor is a triode NMOS (M6d) that carries no drain current. A
replica of the second stage (M8, MB and M6r) sets its gate so that it conducts like 1/(n gm6) and
tracks M6 over process and temperature.

## 1 Block diagram

```
    ibias ──► [bias] ──vbp────────────────┐
    pd ─────► [pdctl] ──pdi/pdb──► all    │           ┌── Rf ∥ Cf ──┐
              [kick] ──► vbp              ▼           │ [feedback]  │
    vref ──────────────────────► inp [ota] out ───────┴─────────────┴──► out (2 pF)
    iin ──(1 pF line)──────────► inn ─────────────────┘      [clamp] holds out at vss in sleep
    clk ────► [seq] ──► ready
```

## 2 Ports

The macro's ports and the conditions that the SoC must meet are given in the following table.

| Port  | Direction | Description |
|-------|-----------|-------------|
| vdd   | supply    | 1.08 to 1.32 V |
| vss   | ground    | substrate and return |
| pd    | input     | power-down, high is sleep; must be high while the supply ramps |
| clk   | input     | 50 MHz, running from release onward |
| vref  | input     | 0.3 V virtual-ground reference, gate load only; must be settled at least 0.5 us before pd falls, and may be off in sleep |
| ibias | input     | 10 uA sunk into the macro; must be settled at least 0.5 us before pd falls, and may be off in sleep |
| iin   | analog    | input node; 0 to 25 uA drawn out of it through 1 pF of line capacitance |
| out   | output    | vref + iin * Rf into 2 pF; held at vss in sleep |
| ready | output    | high once out is within 1% of its final value; low in sleep |

Ready counts clock edges from the fall of pd and nothing else, so a reference or bias that is
still rising at release would leave out short of its final value when ready rises.

## 3 Results

RESULTS_TABLE

## 4 Use

The project needs the `signoff` command, which judges the built design against the
specification's limits; only a run whose last line reads SIGNOFF PASS is signed off. The two
commands below install what they need on a fresh machine.

| Command | What it does |
|---------|--------------|
| `make burst` | builds the sequencer, runs the whole circuit through a telemetry burst at typ_1p20V_27C, prints its figures and writes `build/burst/burst.png` (out and ready) |
| `make test` | installs the Python packages, builds the sequencer and runs the project's own tests |

`.ci/run` runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints the
pending list `signoff/pending`.

## 5 Layout of the repository

| Folder | Content |
|--------|---------|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `lectia` |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `sim/` | the sequencer under d_cosim, its synthesis script and the script that types its gate netlist as kit cells |
| `benches/` | plain ngspice decks, one a bench |
| `meas/` | the measurements that the benches leave to Python |
| `sizing/` | gm/ID tables generated in ngspice, and the sizing lookup |
| `signoff/` | the sign-off configuration, its copy of the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design review and design failures |
