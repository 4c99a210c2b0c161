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

The figures below come from `signoff run signoff/lectia.toml` on the schematic netlists of
`cells/` (no layout is drawn yet). The sequencer runs under d_cosim in the wake and burst benches,
and as the kit's standard cells in transistors in the dc, ac, noise, offset, iq and pd benches; the
loop bench opens the loop between the analog blocks and has no sequencer. The worst corner is the worst of the five
corners, or of 30 mismatch samples where the row says so.

| Row | Limit | typ_1p20V_27C | Worst, corner | Bench |
|-----|-------|---------------|---------------|-------|
| transimpedance_error | within +-0.3 % | -0.188 % | -0.268 %, fast_1p32V_125C | dc |
| bandwidth | at least 4 MHz | 7.83 MHz | 6.12 MHz, slow_1p08V_125C | ac |
| peaking | at most 1 dB | 0 dB | 0.00003 dB, fast_1p32V_125C | ac |
| phase_margin | at least 55 deg | 63.6 deg | 58.2 deg, fast_1p32V_125C | loop |
| wake_settle | at most 1.0 us | 0.108 us | 0.147 us, slow_1p08V_125C | wake |
| ready_time | at most 1.2 us | 1.065 us | 1.065 us, every corner | wake |
| ready_after_settle | at least 0 us | 0.957 us | 0.918 us, slow_1p08V_125C | wake |
| function_typical | at most 1 % of full scale | 0.275 % | typical corner only | burst |
| function | at most 1 % of full scale | 0.275 % | 0.315 %, slow_1p08V_m40C | burst |
| powerdown_current | at most 2 uA | | 1.39 uA, fast_1p32V_125C | pd |
| sleep_nodes_held | 0 | 0 | 0, every corner | pd |
| active_current | at most 1200 uA | 282 uA | typical corner only | iq |
| offset_sigma | at most 4 mV | 0.87 mV | 0.90 mV, slow_1p08V_m40C | offset, 30 samples |
| input_noise (stretch) | at most 2 pA/rtHz | 1.51 pA/rtHz | typical corner only | noise |

The dc bench also prints the resistance of M6d beside 1/(n gm6), with n taken as 1 + gmb/gm:
232 Ohm against 262 Ohm at typ_1p20V_27C. At 25 uA the output reaches 0.80 V there and 0.86 V at
slow_1p08V_125C, and the M6d gate stays 0.20 V under vdd at slow_1p08V_m40C. In the noise bench
Rf's own share is 0.91 pA/rtHz of the 1.51 pA/rtHz total. The pd bench counts every node of the
analog blocks and every net of the sequencer, but not the nodes inside the kit's standard cells
(between series transistors), which it reports apart as `cell_internal_nodes`. Between 21 and 59
of those, depending on the corner, sit more than 50 mV from both rails, held by leakage alone and
up to 0.19 V from a rail at slow_1p08V_m40C.

The model, the logic's own bench, reset test and flow, the layout of the core and its extracted
runs are not built yet. They stand in `signoff/pending`, so the run ends SIGNOFF OPEN, which is not
a sign-off.

## 4 Sequencer

`lectia_seq` gates clk with pd in its first cell (an OR2 that sits high in sleep and can only fall
at release), resets every register asynchronously with pd, passes the release through two
registers on the gated clock and then counts 52 rising edges. Ready therefore rises 53 to 54 clock
periods after pd falls, 1.06 to 1.08 us at 50 MHz. A release within a few tenths of a nanosecond
of a rising clk edge can take the later edge, which gives up to 1.0805 us on transistors. Nothing may be placed
between the clk pin and the clock gate: the synthesis script stops on a buffer or a second cell on
clk, and the place-and-route flow must keep that rule, since one buffer toggling at 50 MHz in sleep
would draw about 1.3 uA. The pd and iq benches run the synthesised netlist; the routed netlist is
not built yet.

## 5 Use

The project needs the `signoff` command, which judges the built design against the
specification's limits; only a run whose last line reads SIGNOFF PASS is signed off. The two
commands below install what they need on a fresh machine.

| Command | What it does |
|---------|--------------|
| `make burst` | builds the sequencer, runs the whole circuit through a telemetry burst at typ_1p20V_27C, prints its figures and writes `build/burst/burst.png` (out and ready) |
| `make test` | installs the Python packages, builds the sequencer and runs the project's own tests |

`.ci/run` runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints the
pending list `signoff/pending`.

## 6 Layout of the repository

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
