# lectia

lectia is a current-telemetry transimpedance amplifier hard macro in IHP SG13G2 for the power-rail
monitor of an SoC. It turns a mirrored sample of a rail's load current, 0 to 25 uA drawn out of its
input, into `out = vref + iin * Rf` with Rf = 20 kOhm, for the chip's ADC. A second gain of
80 kOhm, selected by the pin `gain`, serves 0 to 6.25 uA with the same 0.3 to 0.8 V output span.
It runs from 1.08 to 1.32 V over -40 to 125 C, settles within 1 us of leaving sleep or of a gain
change, and raises `ready` from a clock-counting sequencer once the output has settled.

The signal path is a PMOS-input two-stage Miller OTA closed by an rppd resistor shunted by a
cap_cmim capacitor. Its second stage is an NMOS common source (M6) under a cascode (Mc), because
the kit's LV NMOS has an Early voltage near 2 V at 0.5 um. The nulling resistor is a triode NMOS
that carries no drain current. A replica of the second stage (M8, MB, Mcr and M6r) sets its
gate so that it conducts like 1/(n gm6) and tracks M6 over process and temperature, and a
cascode on vdd (Mbc) keeps MB's drain voltage near M6's at low supply. The Miller capacitor is
split into Cc1 (0.66 pF) and Cc2 (0.84 pF), and the nulling device in the same proportion into
M6d1 and M6d2, so each branch has R_i C_i = R Cc and the two add up to one device with one
capacitor.

Each gain has its own network from out to its own end (x20 or x80). NMOS switches at the
virtual-ground end select one: a force switch joins the end to the pin iin and carries the input
current, and a sense switch joins it to the OTA's input inn and carries none, so the loop holds the
selected end at vref and no switch's resistance enters the gain. No switch stands between the OTA
and its load. At the second gain the 80 kOhm loop's feedback factor is about 0.22 against 0.53, so
Cc2 is taken out and the OTA's gain-bandwidth rises 2.3 times. Cc2 leaves by M6d2's gate alone,
which a PMOS joins to the replica top at the base gain and an NMOS holds at vss at the second gain
and in sleep, so no switch stands in either branch's zero. A small nulling device (Mt, 7.4 % of
M6d1) joins Cc1's branch at the second gain, where M6 runs nearer the replica's current.

With the pin `test` high the macro draws a self-test current out of its input node: the current at
the ibias pin at 20 kOhm and a quarter of it at 80 kOhm, so out steps by about 0.2 V at either
gain and the SoC learns the selected gain in the field from the step. The current comes from the
block lectia_test, whose reference device carries the ibias pin's current with its drain held at
vref by a small amplifier, so that its drain sits where the outputs' drains sit on iin. Its
outputs are steered to iin by the sequencer's t20 and t80, or to vdd, and the bias block's mirror
to vbp copies the same reference.

## 1 Block diagram

```
    ibias ──► [test] ──nbias──► [bias] ──vbp─┐   [test] steers I_t to iin on t20 or t80
    pd ─────► [pdctl] ──pdi/pdb──► all │        ┌─ R20 ∥ C20 ─ x20 ─┐
              [kick] ──► vbp           ▼        ├─ R80 ∥ C80 ─ x80 ─┤ [feedback]
    vref ───────────────────► inp [ota] out ────┴───────────────────┼──► out (2 pF)
                                  inn ◄──── sense switch ── x20|x80 ┤ [gainsw]
    iin ──(1 pF line)─────────────────────── force switch ── x20|x80 ┘
    clk, gain, test ──► [seq] ──► ready, g20/g80 to [gainsw] and [ota], t20/t80 to [test]
                                                             [clamp] holds out at vss in sleep
```

## 2 Ports

The macro's ports and the conditions that the SoC must meet are given in the following table.

| Port  | Direction | Description |
|-------|-----------|-------------|
| vdd   | supply    | 1.08 to 1.32 V |
| vss   | ground    | substrate and return |
| pd    | input     | power-down, high is sleep; must be high while the supply ramps |
| gain  | input     | low selects 20 kOhm, high selects 80 kOhm; a static register bit, driven from vdd, may change at any time |
| test  | input     | high draws the self-test current from iin: ibias at 20 kOhm, ibias / 4 at 80 kOhm; a static register bit, driven from vdd, may change at any time, ignored in sleep; used with at most 15 uA of input (3.75 uA at the second gain) |
| clk   | input     | 50 MHz, running from release onward |
| vref  | input     | 0.3 V virtual-ground reference, gate load only; must be settled at least 0.5 us before pd falls, and may be off in sleep |
| ibias | input     | 10 uA sunk into the macro, held near vref; at most 1 pF of line; must be settled at least 0.5 us before pd falls, and may be off in sleep |
| iin   | analog    | input node; 0 to 25 uA (6.25 uA at the second gain) drawn out of it through 1 pF of line capacitance; up to 3.5 mV under vref at 25 uA, and up to 21 mV at 6.25 uA at the second gain (dc bench, pin_drop_mv, extracted core) |
| out   | output    | vref + iin * Rf into 2 pF, Rf being the selected network's; held at vss in sleep |
| ready | output    | high once out is within 1% of its final value; low in sleep, and from a change of gain or test until out has settled |

Ready counts clock edges from the fall of pd and nothing else, so a reference or bias that is
still rising at release would leave out short of its final value when ready rises.

## 3 Results

The figures below come from `signoff run signoff/lectia.toml` in the CI run on commit 47874bf, in
which every bench simulates all eight analog blocks drawn and extracted (capacitance only, the
netlists that `signoff extract` writes), with the straps of the drawn macro as capacitances from
its extraction. The column Source says so row by row. The sequencer runs under d_cosim in the
wake, burst and test change benches and the model and duty commands' decks of the analog blocks,
as its routed netlist in the kit's standard cells in transistors in the iq, pd and gain benches and
the duty command's logic deck, and as its synthesised netlist in the ramp bench and the model
bench's ac deck. In the static benches (dc, ac, noise, offset, overload and test step), where no
clock runs, a stand-in (`benches/seq_static.inc`) holds the selects as the pins would load them
(design notes, section 1.36). The loop bench opens the loop between the analog blocks and has no
sequencer. The worst corner is the worst of the five corners, or of the mismatch samples where the
row says so. The datasheet (`doc/datasheet.rst`) gives the same figures as minimum, typical and
maximum. The rows below are at the base gain (gain pin low), with the second gain's switches in
the circuit.

| Row | Limit | typ_1p20V_27C | Worst, corner | Bench | Source |
|-----|-------|---------------|---------------|-------|--------|
| transimpedance_error | within +-0.3 % | -0.088 % | -0.138 %, fast_1p32V_125C | dc | extracted blocks |
| bandwidth | at least 4 MHz | 6.33 MHz | 5.03 MHz, slow_1p08V_125C | ac | extracted blocks |
| peaking | at most 1 dB | 0 dB | 0 dB, every corner | ac | extracted blocks |
| phase_margin | at least 55 deg | 64.9 deg | 59.6 deg, fast_1p32V_125C | loop | extracted blocks |
| wake_settle | at most 1.0 us | 0.141 us | 0.167 us, slow_1p08V_125C | wake | extracted blocks |
| ready_time | at most 1.2 us | 1.065 us | 1.065 us, every corner | wake | extracted blocks |
| ready_after_settle | at least 0 us | 0.924 us | 0.898 us, slow_1p08V_125C | wake | extracted blocks |
| function_typical | at most 1 % of full scale | 0.040 % | typical corner only | burst | extracted blocks |
| function | at most 1 % of full scale | 0.040 % | 0.254 %, fast_1p32V_125C | burst | extracted blocks |
| powerdown_current | at most 2 uA | | 1.91 uA, fast_1p32V_125C | pd, routed sequencer | extracted blocks |
| sleep_nodes_held | 0 | 0 | 0, every corner | pd | extracted blocks |
| active_current | at most 1200 uA | 288 uA | typical corner only | iq, routed sequencer | extracted blocks |
| offset_sigma | at most 4 mV | 1.75 mV | 1.76 mV, slow_1p08V_m40C | offset, 30 samples | extracted blocks |
| input_noise (stretch) | at most 2 pA/rtHz | 1.77 pA/rtHz | typical corner only | noise | extracted blocks |
| model_bandwidth | within +-10 % | -0.71 % | -1.10 %, slow_1p08V_125C | model | model against extracted blocks |

The bandwidth, peaking and phase margin rows are the worst of 1, 12.5 and 24 uA. The second gain's
rows, from the same benches with the gain pin high (`gain_high = 1`) and from the gain bench, are
given in the following table.

| Row | Limit | typ_1p20V_27C | Worst, corner | Bench | Source |
|-----|-------|---------------|---------------|-------|--------|
| transimpedance_error_high_gain | within +-0.3 % | -0.044 % | -0.067 %, slow_1p08V_125C | dc | extracted blocks |
| bandwidth_high_gain | at least 4 MHz | 5.78 MHz | 4.51 MHz, slow_1p08V_m40C | ac | extracted blocks |
| peaking_high_gain | at most 1 dB | 0 dB | 0 dB, every corner | ac | extracted blocks |
| phase_margin_high_gain | at least 55 deg | 66.4 deg | 57.7 deg, fast_1p32V_125C | loop | extracted blocks |
| offset_nominal_high_gain | within +-1 mV | +0.22 mV | -0.58 mV, fast_1p32V_125C; +0.61 mV, slow_1p08V_m40C | offset, no mismatch | extracted blocks |
| function_high_gain | at most 1 % of 0.5 V | 0.038 % | 0.200 %, fast_1p32V_125C | burst | extracted blocks |
| wake_settle_high_gain | at most 1.0 us | 0.145 us | 0.193 us, slow_1p08V_m40C | wake | extracted blocks |
| ready_high_gain | at most 1.2 us | 1.065 us | 1.065 us, every corner | wake | extracted blocks |
| ready_after_settle_high_gain | at least 0 us | 0.921 us | 0.872 us, slow_1p08V_m40C | wake | extracted blocks |
| gain_change_settle | at most 1.0 us | 0.195 us | 0.222 us, slow_1p08V_m40C | gain, routed sequencer | extracted blocks |
| gain_change_ready | at most 1.2 us | 0.865 us | 0.866 us, slow_1p08V_m40C | gain, routed sequencer | extracted blocks |
| gain_change_ready_after_settle | at least 0 us | 0.670 us | 0.644 us, slow_1p08V_m40C | gain, routed sequencer | extracted blocks |
| gain_change_ready_lead | at least 0 ns | 20.5 ns | 20.3 ns, fast_1p32V_m40C | gain, routed sequencer | extracted blocks |
| powerdown_current_high_gain | at most 2 uA | | 1.91 uA, fast_1p32V_125C | pd, routed sequencer | extracted blocks |
| sleep_nodes_held_high_gain | 0 | 0 | 0, every corner | pd | extracted blocks |
| input_noise_high_gain (stretch) | at most 1 pA/rtHz | 0.59 pA/rtHz | typical corner only | noise, 3.1 uA | extracted blocks |
| model_bandwidth_high_gain | within +-10 % | 1.09 % | 1.47 %, slow_1p08V_m40C | model | model against extracted blocks |

The bandwidth, peaking and phase margin rows of the second gain are the worst of 0.25, 3.1 and
6 uA. The gain bench releases at the second gain at 0.7 us with 5 uA in, changes to the base gain
at 1.9 us, back at 2.9 us, steps the input to 12 uA (where 80 kOhm overloads) at 3.85 us and
changes to the base gain from there at 4.3 us. It takes 3 to 4 minutes a corner on one thread, so
no fault is aimed at it. The table gives the worst of the three changes. Ready is low one clock
period before the switches move, which is the lead. Through the change from 80 to 20 kOhm the
replica top dips by 31 mV (fast_1p32V_125C) to 135 mV (slow_1p08V_m40C), as M6d2's gate takes
its charge. In noise, the feedback block's own share is 0.46 pA/rtHz of the 0.59 pA/rtHz total.

The self-test current's rows are given in the following table. The step bench takes I_t from a
0 V source at the ibias pin and the selected network's resistance at the corner from its bench
copy, at 5 uA of input (1.25 uA at 80 kOhm); the change bench switches the test pin on and off
while awake.

| Row | Limit | typ_1p20V_27C | Worst, corner | Bench | Source |
|-----|-------|---------------|---------------|-------|--------|
| test_step_error | within +-3 % | -0.188 % | -0.296 %, slow_1p08V_125C | test_step, selects held | extracted blocks |
| test_step_error_high_gain | within +-3 % | -0.604 % | -0.795 %, slow_1p08V_125C | test_step, selects held | extracted blocks |
| test_step_sigma | at most 1 % | 0.311 % | 0.377 %, slow_1p08V_m40C | test_step, 30 samples | extracted blocks |
| test_step_sigma_high_gain | at most 1 % | 0.516 % | 0.622 %, slow_1p08V_m40C | test_step, 30 samples | extracted blocks |
| test_change_settle | at most 1.0 us | 0.162 us | 0.194 us, slow_1p08V_m40C | test_change, sequencer RTL | extracted blocks |
| test_change_settle_high_gain | at most 1.0 us | 0.167 us | 0.207 us, slow_1p08V_m40C | test_change, sequencer RTL | extracted blocks |
| test_change_ready | at most 1.2 us | 0.865 us | 0.865 us, typ_1p20V_27C | test_change, sequencer RTL | extracted blocks |
| test_change_ready_high_gain | at most 1.2 us | 0.865 us | 0.865 us, typ_1p20V_27C | test_change, sequencer RTL | extracted blocks |
| test_change_ready_after_settle | at least 0 us | 0.703 us | 0.671 us, slow_1p08V_m40C | test_change, sequencer RTL | extracted blocks |
| test_change_ready_after_settle_high_gain | at least 0 us | 0.698 us | 0.658 us, slow_1p08V_m40C | test_change, sequencer RTL | extracted blocks |
| powerdown_current_test | at most 2 uA | | 1.91 uA, fast_1p32V_125C | pd, routed sequencer | extracted blocks |

The rows of the sequencer's bench, reset test and flow are given in section 5.

The project holds the circuit to the rows of its own in the following table as well. They are
judged in the same run, except open_loop_gain, which `signoff run signoff/lectia_ota.toml` judges
at typ_1p20V_27C, slow_1p08V_125C and fast_1p32V_125C together with DRC and LVS of the core.

| Row | Limit | typ_1p20V_27C | Worst, corner | Bench | Source |
|-----|-------|---------------|---------------|-------|--------|
| transimpedance_error_margin | within +-0.15 % | -0.088 % | -0.138 %, fast_1p32V_125C | dc | extracted blocks |
| rz_tracking | 0.9 to 1.1 | 1.030 | 0.910, fast_1p32V_125C; 1.045, fast_1p32V_m40C | dc | extracted blocks |
| rz_tracking_cc2 | 0.9 to 1.1 | 1.034 | 0.912, fast_1p32V_125C; 1.050, fast_1p32V_m40C | dc | extracted blocks |
| rz_tracking_high_gain | 0.9 to 1.1 | 1.042 | 0.913, fast_1p32V_125C; 1.053, fast_1p32V_m40C | dc, 3.1 uA | extracted blocks |
| offset_nominal | within +-1 mV | +0.21 mV | -0.56 mV, fast_1p32V_125C; +0.59 mV, slow_1p08V_m40C | offset, no mismatch | extracted blocks |
| offset_nominal_typical | within +-0.3 mV | +0.21 mV | typical corner only | offset, no mismatch | extracted blocks |
| phase_margin_mismatch | at least 55 deg | | 59.2 deg, fast_1p32V_125C, 10 samples | loop | extracted blocks |
| open_loop_gain | at least 50 dB | 65.2 dB | 56.9 dB, slow_1p08V_125C | loop | extracted core |
| ramp_ready_low | at most 30 % of vdd | 12.1 % | 20.9 %, slow_1p08V_m40C | ramp | extracted blocks |
| ramp_out_held | at most 50 mV | 19.6 mV | 30.6 mV, slow_1p08V_m40C | ramp | extracted blocks |
| pulse_ready_low | at most 5 % of vdd | 0.03 % | 0.04 %, fast_1p32V_125C | ramp | extracted blocks |
| pulse_out_held | at most 50 mV | 0.02 mV | 0.18 mV, fast_1p32V_125C | ramp | extracted blocks |
| ramp_settle | at most 1.0 us | 0.116 us | 0.116 us, typ_1p20V_27C | ramp | extracted blocks |
| ramp_ready_restart | 1.0 to 1.2 us | 1.065 us | 1.065 us, fast_1p32V_m40C | ramp | extracted blocks |
| ramp_ready_after_settle | at least 0 us | 0.949 us | 0.949 us, typ_1p20V_27C | ramp | extracted blocks |
| overload_recovery (stretch) | at most 0.5 us | 0.178 us | 0.222 us, slow_1p08V_m40C | overload | extracted blocks |
| model_duty_average | at most 13.98 uA | 3.12 uA | 5.12 uA, fast_1p32V_125C | duty | model, currents of the extracted blocks and the routed sequencer |
| model_gain_fit | at most 0.05 | 0.0054 | 0.0071, slow_1p08V_125C | model | fit to extracted blocks |
| model_gain_fit_high_gain | at most 0.05 | 0.0025 | 0.0079, fast_1p32V_125C | model | fit to extracted blocks |
| ready_after_settle_high_gain | at least 0 us | 0.921 us | 0.872 us, slow_1p08V_m40C | wake | extracted blocks |

The loop bench prints the DC loop gain, read at 10 Hz, the lowest of 1, 12.5 and 24 uA: 65.2 dB at
typ_1p20V_27C, 63.5 dB at slow_1p08V_m40C, 56.9 dB at slow_1p08V_125C, 61.5 dB at
fast_1p32V_125C and 68.4 dB at fast_1p32V_m40C. The lowest figure is at 24 uA, where M7 has least
headroom. At the second gain it is 58.7 dB at slow_1p08V_125C and higher elsewhere. The dc bench
reads each nulling branch's R from a 10 Hz test current into its own node (nz for M6d1, nz2 for
M6d2), n gm6 from a twin of M6 held at the core's node-1 and cascode-node voltages, and each
half's share of Cc from twins of both halves, since the extracted core has no device names to
probe. At typ_1p20V_27C M6d1 reads 656.2 Ohm and M6d2 522.2 Ohm against 1/(n gm6) = 281.7 Ohm,
with Cc1's share 0.442, so n gm6 R_i C_i / Cc reads 1.030 and 1.034. The twins are written from
the cell's own lines by `sim/bench_inputs.py`, so a resize reaches them. At the second gain M6
carries 197 uA at mid-scale against 187.5 uA at the base gain, which would put Cc1's branch 6 %
higher, so Mt joins it there and it reads 1.042. At 25 uA the output reaches 0.80 V at
typ_1p20V_27C and 0.86 V at slow_1p08V_125C. In the noise bench the feedback block's own share,
summed over its resistors, is 0.91 pA/rtHz of the 1.77 pA/rtHz total. The figures of M6's current
at mid-scale come from a run before the self-test block, whose bias copy put vbp's current within
-3.3 to +2.4 % of 10 uA instead of +3.5 to +16.2 %; they were not measured again.

Both branches' ratios and the phase margin over temperature are plotted below at tt (1.20 V),
ss (1.08 V) and ff (1.32 V), from `make tracking` with the signal path extracted.

![Nulling branches against n gm6, and phase margin, over temperature](doc/img/rz_tracking.png)

The ramp bench ramps vdd from 0 to the corner's supply in 10 us with pd high and the sequencer in
transistors, releases pd, pulses it high for 100 ns half a microsecond into the count and releases
it again. While the supply is below the logic's threshold voltage ready is not driven and follows
about 0.6 vdd, which at slow_1p08V_m40C lasts until vdd reaches about 0.5 V. Ready then stays low,
and rises 1.065 us after the second release, so the pulse restarts the count. Out rises to 10.7 to
30.6 mV while the supply is between 0.1 and 0.4 V, where the pdctl inverters cannot yet turn the
clamp fully on, against 0.75 to 10.9 mV before the gain switches were added. The overload bench
holds iin at 50 uA for 2 us, where out rises to between 1.07 and 1.20 V, and then steps back to
12 uA. Out is within 1 % of its final value 0.08 to 0.22 us after the step back.

The pd bench releases the macro, runs a burst at full scale (25 uA, or 6.25 uA with the gain pin
high) for 1.2 us with reference, bias and input on, and then holds it asleep for 10 us with all
three off, so that a node that only leaks down after a burst is seen at the end. In sleep it draws
1.91 uA at fast_1p32V_125C with the routed sequencer, about the same with the gain or the test pin
high, which leaves 0.09 uA of the 2 uA row. Before the self-test current it drew 1.71 uA, and
before the second gain 1.62 uA. The duty command's logic deck gives the routed sequencer 1.44 uA
of it at that corner with the clock running, 0.25 uA more than the sequencer without the test
path, and the analog blocks 0.46 uA. The analog blocks' sleep leakage was traced, before the
second gain, in a schematic run with the device currents printed:
M7, the 224 um PMOS source of the second stage, leaks 0.19 uA with its gate at vdd, the bias
block's switch that holds vbp at vdd carries 0.14 uA into the two NMOS devices that hang from vbp
(the bias mirror's output and the kick's pull-down), and M5, M8, M9, the bias diode and the pdctl
and kick inverters leak 0.09 uA together. The gain switches add the gate leakage of the base
gain's switches, which stay on in sleep.
The pd bench counts every node of the analog blocks and every net of
the sequencer, but not the nodes inside the kit's standard cells (between series transistors),
which it reports apart as `cell_internal_nodes`. Up to 84 of those, depending on the corner, sit
more than 50 mV from both rails, held by leakage alone.

The crossing corners (slow transistors with fast passives and the reverse, at both ends of supply
and temperature, fast transistors at 1.08 V and 125 C, slow ones at 1.32 V and -40 C) are run by
`make crossings` outside CI, and their figures stand in `doc/crossings.rst`. The last run, on commit
47874bf, took the dc, ac, loop, offset, wake, test step and test change benches at both gains to
every crossing corner with the signal path extracted; the pd bench was left out of it, since its
eleven runs a corner would take about 100 CPU-minutes more. With the bias copied from the self-test
block, several rows that held at the crossings before now miss there, and these are not mended yet.
The tracking ratio reads 0.893 (Cc1's branch), 0.896 (Cc2's) and 0.898 (second gain) with fast
transistors and slow passives at 1.08 V and 125 C, and 1.104 at the second gain with slow
transistors and fast passives at 1.32 V and -40 C, against 0.9 to 1.1. The slope error reads -0.155
% against +-0.15 % with fast transistors and passives at 1.08 V and 125 C. The ac bench at the
second gain found no operating point with slow transistors and slow passives at 1.32 V and -40 C, so
that case gave no figure. The step error at the base gain reads +9.4 % with slow transistors and
fast passives at 1.32 V and -40 C, while the second gain's reads -0.54 % there and every other
crossing stays within -0.35 %; the cause has not been found. The typical-corner row
offset_nominal_typical (+-0.3 mV) is missed at 7 of the 10 crossings, by up to +0.59 mV, as before;
offset_nominal (+-1 mV) holds at all of them, and the bandwidth, peaking, phase margin, wake and
test change rows hold wherever they gave a figure (design notes, section 1.38).

Every row of `signoff/lectia.toml` is met and its seven planted faults are caught. The macro's
configuration and those of the eight drawn blocks end SIGNOFF PASS, three of them with a planted
layout fault caught. The faults are given in the following table.

| Fault | Slip | Caught by |
|-------|------|-----------|
| m6d_gate_from_replica_mid | every nulling gate (M6d1's, and M6d2's and Mt's through their switches) from the middle of the replica stack | phase_margin, -23.9 deg at slow_1p08V_m40C |
| bias_unit_width_slip | a PMOS bias unit ten times too narrow, drawn as the cell says | model_duty_average (duty command), 19.1 to 23.2 uA |
| seq_count_clear_on_gated_clock | the count cleared by pd on the gated clock | logic_bench, 54 failures |
| seq_select_on_clear_edge | the gain select loaded on the edge that clears ready | logic_bench, 54 failures |
| seq_test_select_on_clear_edge | the test select loaded on the edge that clears ready | logic_bench, 24 failures |
| test_quarter_at_half | the self-test mirror's quarter output sized and drawn at a half | test_step_error_high_gain, +97.1 to +98.3 % |
| sense_switch_on_force_side | the OTA's inverting input wired to the pin iin instead of inn, so the loop senses on the force side | transimpedance_error_margin, +0.47 % at slow_1p08V_m40C |
| layout_mim_top_via_missing | the TopVia1 of Cc2's top plate left out | LVS of `signoff/lectia_ota.toml` |
| layout_feedback_link_on_metal1 | the link from R80b to R80c, which passes R20's pad, drawn on Metal1 | LVS of `signoff/lectia_feedback.toml` |
| layout_macro_kick_strap_on_pdi | the kick's pdb strap taken from the pdi column | LVS of `signoff/lectia_macro.toml` |

## 4 Layout

Every analog block is drawn, each by a short script of its own in `layout/` from the kit's PCells,
and the macro places them with the routed sequencer. Each script reads every device's model, size
and nets from the block's cell in `cells/` and keeps only the floorplan, so a resize in the cell
cannot leave the layout behind; the cell reader, the placement check, the transistor PCell reader
and the row drawer of the small blocks are shared in `layout/drawing.py`. Each block has a
configuration of kind analog of its own, in which the kit's DRC deck finds no error, LVS matches and
one row on that block alone is judged, and `layout/rules.py` measures LU.b and the wide-metal
spacing rules on every drawn block and on the macro with no violation. `signoff/lectia.toml`
simulates all eight extracted (capacitance only) in every bench, with the straps' capacitance of
the drawn macro. The GDS files are built in `build/` and never committed.
The figures in the table below come from the CI run on commit 47874bf, each block drawn and
extracted.

| Block | Size | Configuration | Own row |
|-------|------|---------------|---------|
| lectia_ota | 113.7 x 66.7 um | `signoff/lectia_ota.toml` | open_loop_gain, at least 50 dB: 56.9 dB at slow_1p08V_125C |
| lectia_feedback | 54.5 x 198.0 um | `signoff/lectia_feedback.toml` | admittance_miss, at most 15 fF: 3.2 fF at fast_1p32V_125C |
| lectia_gainsw | 16.5 x 14.4 um | `signoff/lectia_gainsw.toml` | force_drop, at most 5 mV: 2.91 mV at slow_1p08V_m40C; force_drop_high_gain, at most 25 mV: 20.1 mV at slow_1p08V_125C |
| lectia_test | 80.4 x 52.0 um | `signoff/lectia_test.toml` | test_current_error, within 1 %: -0.68 % at slow_1p08V_125C; test_leakage, at most 1 nA: 0.006 nA at fast_1p32V_125C; test_current_sigma and _quarter, at most 1 %: 0.41 and 0.75 % at slow_1p08V_m40C; test_loop_phase_margin, at least 55 deg: 58.8 deg at fast_1p32V_m40C |
| lectia_bias | 87.9 x 20.7 um | `signoff/lectia_bias.toml` | mirror_copy, within 5 %: -3.3 % at slow_1p08V_m40C to +2.4 % at fast_1p32V_m40C |
| lectia_kick | 48.0 x 20.3 um | `signoff/lectia_kick.toml` | kick_pulse_width, 20 to 70 ns: 35.9 ns at fast_1p32V_m40C to 57.2 ns at slow_1p08V_m40C |
| lectia_pdctl | 3.7 x 7.0 um | `signoff/lectia_pdctl.toml` | pd_buffer_delay, at most 2 ns: 0.49 ns at slow_1p08V_125C |
| lectia_clamp | 2.2 x 2.8 um | `signoff/lectia_clamp.toml` | out_held, at most 50 mV: 16.5 mV at slow_1p08V_125C |
| lectia (macro) | 181.05 x 214.30 um | `signoff/lectia_macro.toml` | bandwidth and peaking at both gains at three corners, a burst at both gains, clock ripple (stretch) |

In lectia_ota the rows are, from the bottom, the mirror with the cascode bias and the sleep
switches, then M6, Mc, M6r, Mcr, MB, Mbc, M6d1, Mt and M6d2 side by side in one orientation with
the gate switches at the right end, then the input pair in an ABBA common-centroid with dummies,
and the PMOS bias units M5, M7, M8 and M9 with the PMOS gate switches in one row at the top. The
two halves of the Miller capacitor form one column beside the devices, Cc1 on nz below and Cc2
on nz2 above. Substrate and well ties surround the core.

In lectia_feedback the five rppd strips of R20 and R80 stand side by side, R80a, R80b, R20, R80c
and R80d, with a dummy strip at each end, so R20 sits at the centroid of R80's four units. R80's
units end alternately at top and bottom, which puts x80 and out at the bottom and x20 at the top.
C80 and C20 stand side by side under the strips, x80 drops onto C80 on TopMetal1 beside a vss
line that keeps it from out, and x20 runs over the top tie and down outside the array, never
beside x80. The rppd model carries each strip's body capacitance to vss, and Magic extracts the
body as a floating node of its own, so the extracted netlist carries that capacitance once. The
block's own row compares its extracted admittance at 5 MHz with the schematic's for each network,
with the other network's end held and open.

In lectia_gainsw each network's force and sense switches stand side by side, the base gain's in
the lower band and the second gain's, with the 2.4 kOhm rppd beside its force switch, in the
upper band. A substrate tie across the block between the two gate lines keeps x20 from x80 and
inn. The pin iin runs up the left edge and inn up the right.

In lectia_test the reference, the unit output and the quarter output are nine fingers of 6/12 um
in one row in one orientation at the bottom, turned a quarter so the row is 80 um long: reference,
unit, unit, reference, quarter, reference, unit, unit, reference, with a dummy finger at each end,
so the reference and the unit output share a centroid and the quarter sits at it. Above the row an
NMOS band holds the steering and hold switches, the replica switch, the start-up device and the
amplifier's load, and a PMOS band under the vdd rail the steering gates and the amplifier's input
pair side by side; the 30 um Miller MIM stands at the right. The block's configuration judges the
copy error at both ratios and both pin voltages, the off switches' leakage, the copy's sigma over
30 samples, and the phase margin of the reference's drain loop with 1 pF on ibias, in a bench that
opens the loop in a schematic copy of the cell beside the extracted block.

In lectia_bias the mirror MN1 (22.8/12 um) stands between two dummies of its finger over the vss
rail, with its drain switch and hold and the weak pull-down of nbias in sleep, and the PMOS unit
hangs beside its sleep switch from the vdd rail.
lectia_kick holds its NMOS and PMOS rows between the rails, its 16 um MIM, and right of it the
folded 140 kOhm rppd that discharges the MIM.
lectia_pdctl and lectia_clamp are single rows of gate columns, input at the left edge and outputs
at the right.

The macro (`layout/lectia.py`) places the feedback block at the left with its MIMs at the bottom
and the OTA to its right with its inputs towards it. The gain switches lie between R20's descent
and the OTA's inn, iin and out leave by the bottom edge with a vss pin between them, the test
block stands over the OTA with its iin pin over the switches' iin, the bias and the kick sit over
the test block with vbp dropping between them to the OTA's vbp track, and the sequencer and the
pd buffer take the top right corner inside a ptap ring. Two TopMetal1 straps over the OTA, right
of the test block's MIM, carry vdd and vss, clear of the feedback block and every MIM. The straps between the blocks are straight, on a fixed grid;
the macro's cell `cells/lectia.sp` holds only the instances, since it is the macro's LVS
schematic, and `layout/straps.py` writes the straps' capacitance (the macro's extraction less the
blocks' own) into `build/macro/lectia_wired.sp`, which every bench reads. The macro's own
configuration judges DRC, LVS, the LEF and its rows on the whole extracted macro, with the
sequencer's kit cells in transistors.

![lectia layout](doc/img/lectia_layout.png)

![lectia_ota layout](doc/img/lectia_ota_layout.png)

![lectia_feedback layout](doc/img/lectia_feedback_layout.png)

![lectia_gainsw layout](doc/img/lectia_gainsw_layout.png)

## 5 Sequencer

`lectia_seq` gates clk with pd in its first cell (an OR2 that sits high in sleep and can only fall
at release) and resets every register asynchronously with pd. Its count is a 6-bit LFSR, whose
first two registers also synchronise the release, and ready rises with the 54th rising edge, 53
to 54 clock periods after pd falls (1.06 to 1.08 us at 50 MHz). A release within a few tenths of a
nanosecond of a rising clk edge can take the later edge.

The pin gain passes through two registers on the gated clock into the select register, which
drives g80, with g20 its complement. On the edge where the synchronised pin first differs from the
select, ready is cleared and the count restarts, and the select is loaded on the next edge, so
ready is low a whole clock period before any switch moves. Ready then rises with the 40th edge
after the select edge, 0.86 to 0.90 us after the pin changes. The worst gain change settles in
0.23 us, which leaves 0.6 us before ready. Until the release is synchronised the select follows the
pin's first register, so ready keeps its 1.06 to 1.08 us after release at either gain. A change
during the count restarts it. A change and its return within one period may be missed, and the
select then stays where it was, which ready reports correctly. In sleep the select is the base
gain, whose switches stay on and hold x20, inn and iin at vss through the clamp on out.

The pin test passes through two registers of its own into a second select register in the same
way, and a change of either pin clears ready and restarts the count, so a change of gain and of
test together costs one count. t20 is the test select and not the gain select, t80 the test
select and the gain select, and both are low in sleep, where the test select is cleared.

The sequencer goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) by
`flow/run_flow.sh`, with the corners slow and fast, a 5 % derate and an 18 ns clock, 1 ns inside
the period at 52.5 MHz. pd, gain and test are asynchronous and bounded by a 5 ns maximum delay, which
sets the worst setup slack. Nothing may stand between the clk pin and the clock gate, since one
buffer toggling at 50 MHz in sleep would draw about 1.3 uA. The gate is kept with dont_touch, and
the script fails if any other cell is on clk after routing. The flow buffers no port, keeps the
clock tree to buf_1, leaves out the mux2, nand2b and xor2 cells for their leakage in the sleep
state and inserts no hold cell, so the routed netlist has 49 cells. It draws 1.44 uA in sleep at
fast_1p32V_125C, 0.25 uA more than the sequencer without the test path. The pd, iq and gain benches run it typed as kit cells in transistors.

The sequencer's figures are given in the following table, from the same sign-off run.

| Row | Limit | Figure | Bench |
|-----|-------|--------|-------|
| logic_bench | 0 failures | 0 | logic, RTL under d_cosim around the model |
| logic_reset | 0 unknowns | 0 | logic, RTL in Icarus |
| flow_violations | 0 | 0 | flow |
| setup_slack_slow | at least 0 ns | 4.013 ns | flow, slow_1p08V_125C Liberty |
| hold_slack_slow | at least 0 ns | 0.276 ns | flow, slow_1p08V_125C Liberty |
| setup_slack_fast | at least 0 ns | 4.533 ns | flow, fast_1p32V_m40C Liberty |
| hold_slack_fast | at least 0 ns | 0.088 ns | flow, fast_1p32V_m40C Liberty |

The self-checking bench (`benches/logic.sp`, checked by `meas/logic.py`) runs the RTL under d_cosim
with the model at the typical corner's fitted card, six times: at 50, 47.5 and 52.5 MHz, each at
1 and 3.75 uA, so that the input and the test current stay within full scale at 80 kOhm. Each run has releases at
different clock phases and at either gain, a 100 ns pd pulse in a count, gain changes both ways
at six clock phases, a change in sleep, a change during a pd pulse, a change taken back during
its count, a pin pulse shorter than a period, and a clock stopped for 15 periods. The test pin
changes alone both ways, with the gain pin on the same edge and one period apart, during a count,
in sleep and during a pd pulse, and each run releases at all four levels of the two pins. It counts as a
failure a ready that rises before out is within 1 % of its final value at the selected gain,
later than 1.2 us after a release or a change, early or not with the expected edge, while the
clock is stopped or while pd is high, a ready that does not fall within 2 ns of pd rising, a
switch that moves less than a clock period after ready fell, and a select that moves on the
wrong edge, does not follow the pin, or is not the base gain in sleep, and a t20 or t80 that is
not the test select at the selected gain, or is high in sleep. The reset test
(`sim/lectia_seq_reset_tb.sv`) starts eight sequencers with every register, pd, gain and test
unknown,
at eight clock phases (half of them with clk unknown for three periods), and counts every unknown
on ready, g20, g80, t20 and t80 from the second rising clk edge with pd high on, through releases, a pd
pulse and gain changes awake, in sleep and as a 10 ns pulse.

## 6 Model

`model/lectia.va` is a continuous-time Verilog-A model of the macro without its sequencer,
compiled by OpenVAF into `build/model/lectia.osdi`. A smooth threshold on V(pd) drives a wake
state through the wake constant. The wake state scales the OTA's transconductance and the supply
current between their sleep and active values and releases the holds on the OTA and the output.
The OTA is A0 with p1, p2 and a zero, its input pair's linear range (vlin) setting the slew rate,
and it is closed by the selected network with the input node's own capacitance. Each gain has its
own network with its end, force resistance to the pin and sense path to the OTA, and its own A0,
p1, p2, zero and input capacitance, because the 80 kOhm load and the switched Miller capacitor
move all four. A smooth function of the select input (g80) scales the conductances between the two
sets. The 1 pF line and the 2 pF load stay outside. `model/lectia_model.sp` puts the model and the
RTL sequencer behind the ports of `lectia`, with the gain select on the sequencer's g80 and the
test current, drawn from iin, on its t20 and t80.

The model bench (`meas/model.py`, a command bench of `signoff/lectia.toml`) fits every parameter
at each corner from the transistor blocks, the signal path extracted. Each network's R and C come
from an ac run of the feedback block alone, driven at that network's own end. A0, p1, p2 and the
zero are fitted to the OTA's gain in place, out/(vref - inn), in the closed-loop ac deck at 1 and
24 uA at the base gain and at 0.25, 3.1 and 6 uA at the second gain, from 1 kHz to 20 MHz, and the
input capacitance to the same runs. A transient of the analog blocks through sleep, release and a
0.8 us burst, with the sequencer under d_cosim, gives the analog sleep and active currents, and a
deck of the routed sequencer alone, clocked through the same windows, gives the logic's. The wake
constant and vlin are fitted to the output's rise, by the time average of the output's miss. The
bench writes the model card into its run folder, simulates the model in the same closed-loop ac
and wake decks, and prints the bandwidth error against the transistors at both gains with every
parameter.

The duty command (`meas/duty.py`) runs only the two current decks and the model through a
telemetry period of 1 ms with one 10 us burst at 25 uA, a duty of 1 %, with the measured sleep and
active currents on the model's card and its other parameters at their defaults, since they reach
the supply current only through the output current, which is the input current. It prints that
average supply current, which the row model_duty_average judges, in 45 to 70 s a corner. Its
figure lies within 0.06 % of the model bench's own duty run with the whole fitted card.

The model's figures are given in the following table (model bench and duty command, signal path
extracted).

| Corner | bw error, 20 kOhm | bw error, 80 kOhm | bw 80 kOhm, transistors / model | 1 % duty average |
|--------|-------------------|-------------------|---------------------------------|------------------|
| typ_1p20V_27C | -0.71 % | +1.09 % | 5.782 / 5.845 MHz | 3.12 uA |
| slow_1p08V_m40C | -0.50 % | +1.47 % | 4.515 / 4.581 MHz | 2.98 uA |
| slow_1p08V_125C | -1.10 % | +0.85 % | 4.659 / 4.698 MHz | 3.10 uA |
| fast_1p32V_125C | -1.01 % | +0.52 % | 7.471 / 7.510 MHz | 5.13 uA |
| fast_1p32V_m40C | -0.69 % | +1.15 % | 7.327 / 7.411 MHz | 3.32 uA |

The fitted card at typ_1p20V_27C gives A0 60.8 dB, p1 18.3 kHz, p2 90.2 MHz and a zero at
-76.6 MHz (right half-plane) at the base gain, and A0 66.8 dB, p1 20.9 kHz, p2 55.8 MHz and a zero
at -309 MHz at the second gain, with 20.000 kOhm and 1.506 pF, and 80.001 kOhm and 0.441 pF. The
card's test current is the nominal ibias (10 uA, a quarter at 80 kOhm); the transistors' step
error is in the self-test table of section 3.

The burst-duty average is held under 13.98 uA at every corner by the row model_duty_average,
which is what 2 uA asleep and 1.2 mA awake give at 1 % duty. The fitted cards are kept in
`model/params/`, one a corner, copied from a sign-off run by `make model-params`; the cards in
the tree come from the CI run on commit 47874bf. The logic bench uses the
typical corner's card. `make model-records` runs the linearity sweep (0 to 25 uA in
0.1 uA steps at the base gain and 0 to 6.25 uA in 0.025 uA steps at the second) and 100 periods of the burst-duty run on the model at every corner, outside CI, and
writes `doc/model_records.rst`, failures included.

## 7 Use

The project needs the `signoff` command, which judges the built design against the
specification's limits; only a run whose last line reads SIGNOFF PASS is signed off. The
commands below install what they need on a fresh machine.

| Command | What it does |
|---------|--------------|
| `make burst` | builds the sequencer, the model and the drawn blocks' layouts, runs the whole circuit through a telemetry burst at typ_1p20V_27C, prints its figures and writes `build/burst/burst.png` (out and ready) |
| `make test` | installs the Python packages, builds the sequencer, the model, the routed sequencer, the drawn blocks' layouts, the macro with its straps' include and its views, and the bench includes drawn from them (the twins of M6 and of the Miller halves, the select presets, the feedback block's renamed copy and the test block's copy with its drain loop opened), measures LU.b and the wide-metal spacing on every drawn block and the macro, and runs the project's own tests |
| `make layout` | draws the eight analog blocks into `build/layout/` |
| `make macro` | routes the sequencer if needed and assembles the macro into `build/layout/lectia.gds` |
| `make straps` | extracts the macro and the blocks and writes the straps' capacitance into `build/macro/lectia_wired.sp` |
| `make views` | builds the LEF (`build/layout/lectia.lef`) and the Liberty at the slow and fast corners (`build/views/`); the Verilog stub is `rtl/lectia.v` |
| `make layout-plot` | redraws the signal path's blocks' and the macro's plots in `doc/img/` from their GDS files |
| `make coupling` | runs the ac and loop benches at every corner with a capacitor from out to iin outside the macro (`COUPLING=40f` by default), outside CI |
| `make tracking` | runs the dc and loop benches from -40 to 125 C at tt, ss and ff and redraws `doc/img/rz_tracking.png` with both nulling branches (about two minutes on 8 cores) |
| `make crossings` | runs the dc, ac, loop, wake and pd benches, each at both gains where it has second-gain rows, at the ten crossing corners and writes `doc/crossings.rst`, failures included (about 50 minutes on 2 cores, outside CI; `CROSSING_BENCHES="dc ac loop offset wake"` takes 10 minutes) |
| `make model` | compiles `model/lectia.va` with OpenVAF into `build/model/lectia.osdi` |
| `make model-params` | copies the model cards that the model bench fitted in the last sign-off run into `model/params/` |
| `make model-records` | runs the linearity sweep and the 100-period burst-duty run on the model at every corner and writes `doc/model_records.rst` (outside CI) |
| `make logic-figures` | runs the sequencer's self-checking bench around the model and its Icarus reset test |
| `make flow` | routes the sequencer through ORFS into `build/flow/` (about a minute) |
| `make flow-figures` | times the routed sequencer at the slow and fast corners and counts the route violations |
| `make flow-netlist` | types the routed netlist as kit cells into `build/flow/lectia_seq_routed.sp` for the pd and iq benches |
| `make datasheet` | redraws the datasheet's curves and renews its tables from the last `signoff run signoff/lectia.toml` |

`.ci/run` runs `make burst` and `make test`, then `signoff run` on every configuration in
`signoff/` side by side (`lectia.toml` of kind models, `lectia_macro.toml` of kind analog for the
whole macro, and one configuration of kind analog for each of the eight drawn blocks), and prints
the pending list `signoff/pending`. It prints the time of each phase, and signoff prints each
check's. The phases of the CI run on commit 47874bf, in a fresh clone on 8 cores with an empty
HOME, are given in the following table.

| Phase | Time | Budget (plan, section 6) |
|-------|------|--------------------------|
| Build and tests (`make burst`, `make test`, 1033 tests) | 253 s | 3 min |
| Rows of `lectia.toml` (65 items) | 2402 s | about 130 CPU-minutes, the macro's longest runs first |
| Faults of `lectia.toml` (7, side by side) | 610 s | 5 min |
| `lectia_macro.toml` (DRC 75 s, LVS 24 s, extraction 24 s, rows 685 s, fault 8 s), side by side with the rows | about 820 s | 3 min for DRC, LVS and extraction |
| The eight blocks' configurations, side by side with the rows | 1 to 3 min each | |
| Whole run of `.ci/run` (332 CPU-minutes on 8 cores) | 54 min 28 s | 25 min |

The run does not meet its 25-minute budget on this machine. The tree before the self-test
current (commit 37a6b9e) took 34 min 53 s here with other runs beside it, against 20 min 54 s on
the machine that set the budget, and the self-test current added about 40 % of CPU time: the
sequencer's 49 cells lengthen every bench that runs it in transistors, a pd run with the test pin
high was added, and so were the step and change rows (datasheet, section 11). No row, corner,
sample count, level or load was eased.

The pending list is empty, and every configuration ends SIGNOFF PASS.

## 8 Layout of the repository

| Folder | Content |
|--------|---------|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `lectia` |
| `layout/` | one layout script a drawn block, the macro's script, the cell reader and drawing helpers they share, the straps' and LEF scripts, the plot script and the project's own rule measurement |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `sim/` | the sequencer under d_cosim, its synthesis script, the script that types a gate netlist as kit cells, the Icarus reset test, the script that writes the benches' includes from the cells, and the crossing-corner runner |
| `flow/` | the ORFS configuration, constraints and scripts of the sequencer's flow, its own die and supply grid, and the Liberty script of the macro |
| `model/` | the Verilog-A model, its SPICE wrapper and the fitted cards in `params/` |
| `benches/` | plain ngspice decks, one a bench, and their includes |
| `meas/` | the measurements that the benches leave to Python |
| `sizing/` | gm/ID tables generated in ngspice, and the sizing lookup |
| `signoff/` | the sign-off configurations, the copy of the locked limits, the pending list, and in `crossings/` the crossing-corner configuration |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | the datasheet with its table and plot scripts, the design review, design notes, the crossing table, the model records and the plots in `img/` |
