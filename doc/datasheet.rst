======================================
lectia current-telemetry TIA datasheet
======================================

lectia is a transimpedance amplifier hard macro in IHP SG13G2 for the power-rail monitor of an SoC.
It turns a mirrored sample of a rail's load current, 0 to 25 uA drawn out of its input, into
``out = vref + iin * Rf`` with Rf = 20 kOhm, for the chip's ADC. A second gain of 80 kOhm for 0
to 6.25 uA, selected by the pin ``gain``, gives the same output span. It works from 1.08 to 1.32 V
and from -40 to 125 C, sleeps between telemetry bursts, and raises ``ready`` from a clock-counting
sequencer once the output has settled.

The tables marked as generated are written by ``doc/datasheet_tables.py`` from the run folder of
``signoff run signoff/lectia.toml`` (build/signoff/lectia). In that run every bench simulates all
eight analog blocks drawn and extracted (capacitance only), with the straps of the drawn macro as
capacitances from its extraction, and the sequencer as its netlist or under d_cosim, or, in the
static benches where no clock runs, as a stand-in that holds its selects as the pins would load
them. The source of each figure is named beside it.

1 Function
==========

The signal path is a PMOS-input two-stage Miller OTA closed by an rppd resistor (Rf) shunted by a
cap_cmim capacitor (Cf). The second stage is an NMOS common source (M6) under a cascode. The
nulling resistor in series with the Miller capacitor is a triode NMOS (M6d) that carries no drain
current. A replica of the second stage sets its gate, so that it conducts like 1/(n gm6) and
tracks M6 over process, supply and temperature. A gated bias mirror, a wake-up kick on the bias
node, a power-down controller, an output clamp and the self-test current's mirror (section 10)
complete the analog part. Each gain has its own
network from out to its own end (x20 or x80), and NMOS switches at the virtual-ground end select
one of them (section 9). The blocks are shown in the following diagram.

::

    ibias ──► [test] ──nbias──► [bias] ──vbp─┐   [test] steers I_t to iin on t20 or t80
    pd ─────► [pdctl] ──pdi/pdb──► all │        ┌─ R20 ∥ C20 ─ x20 ─┐
              [kick] ──► vbp           ▼        ├─ R80 ∥ C80 ─ x80 ─┤ [feedback]
    vref ───────────────────► inp [ota] out ────┴───────────────────┼──► out (2 pF)
                                  inn ◄──── sense switch ── x20|x80 ┤ [gainsw]
    iin ──(1 pF line)─────────────────────── force switch ── x20|x80 ┘
    clk, gain, test ──► [seq] ──► ready, g20/g80 to [gainsw] and [ota], t20/t80 to [test]
                                                             [clamp] holds out at vss in sleep

In sleep (pd high) every bias branch is off, every node is held at a rail and the output is held
at vss. After pd falls, the kick charges the bias node and the loop settles within about 0.2 us.
The sequencer counts clock edges from the fall of pd and raises ready after 53 to 54 periods.

2 Ports and conditions
======================

The macro's ports and the conditions that the SoC must meet are given in the following table.

=====  =========  ================================================================================
Port   Direction  Description
=====  =========  ================================================================================
vdd    supply     1.08 to 1.32 V
vss    ground     substrate and return
pd     input      power-down, high is sleep, must be high while the supply ramps
gain   input      low selects 20 kOhm, high 80 kOhm; static register bit, may change at any time
test   input      high draws the self-test current from iin (section 10); static register bit, may
                  change at any time, ignored in sleep
clk    input      50 MHz +-5 %, running from release onward
vref   input      0.3 V virtual-ground reference, gate load only, settled 0.5 us before pd falls
ibias  input      10 uA sunk into the macro, settled 0.5 us before pd falls; the pin sits at vref,
                  with at most 1 pF of line
iin    analog     input node, 0 to 25 uA (6.25 uA at 80 kOhm) drawn out through 1 pF of line
                  capacitance; up to 3.5 mV under vref at 25 uA and 21 mV at 6.25 uA at 80 kOhm
                  (dc bench's pin_drop_mv, blocks extracted, both worst at slow_1p08V_125C)
out    output     vref + iin * Rf into 2 pF, Rf of the selected gain, held at vss in sleep
ready  output     high once out is within 1 % of its final value, low in sleep and from a change
                  of gain or test until out has settled
=====  =========  ================================================================================

The reference and the bias current may be switched off in sleep. Ready counts clock edges from the
fall of pd and nothing else, so a reference or bias that is still rising at release would leave the
output short of its final value when ready rises.

3 Electrical characteristics
============================

The characteristics over the five corners of the specification (tt at 1.20 V and 27 C, ss at 1.08 V
and -40 or 125 C, ff at 1.32 V and -40 or 125 C) are listed in the following table (generated). Min and Max are
taken over the corners, Typ is the tt corner. A row judged at fewer corners names them. The offset
sigma comes from 30 fixed-seed mismatch samples. The noise figure is an estimate from ``.noise``,
since ngspice's devices are silent in transient. Every figure is from the extracted signal path.
n gm6 R_i C_i / Cc is the share of the Miller capacitor that each nulling branch serves, times
that branch's resistance against 1/(n gm6); it reads 1 where the branch tracks M6.

.. generated: electrical

================================================  ======  ======  ======  ===============  ============  ==============================
Parameter                                         Min     Typ     Max     Unit             Limit         Only at
================================================  ======  ======  ======  ===============  ============  ==============================
DC transimpedance error, 1 to 24 uA, against Rf   -0.138  -0.088  -0.072  %                -0.3 to 0.3
-3 dB bandwidth, 1 pF line, 2 pF load             5.03    6.33    8.09    MHz              at least 4
Peaking                                           0.00    0.00    0.00    dB               at most 1
Phase margin of the TIA loop                      59.6    64.9    68.0    deg              at least 55
n gm6 R1 C1 / Cc, Cc1's branch, 12.5 uA           0.910   1.030   1.045                    0.9 to 1.1
n gm6 R2 C2 / Cc, Cc2's branch, 12.5 uA           0.912   1.034   1.050                    0.9 to 1.1
Systematic output offset                          -0.56   0.21    0.59    mV               -1 to 1
Output offset, sigma of 30 mismatch samples       1.75    1.75    1.76    mV               at most 4     typ_1p20V_27C, slow_1p08V_m40C
Input noise current at 100 kHz (.noise estimate)          1.77            pA/rtHz          at most 2     typ_1p20V_27C
Output within 1 % after release                   0.117   0.141   0.167   us               at most 1
ready after release                               1.065   1.065   1.065   us               at most 1.2
ready after the output has settled                0.898   0.924   0.949   us               at least 0
Burst error, whole circuit                        0.040   0.040   0.254   % of full scale  at most 1
Recovery from 2 us at 50 uA                       0.077   0.178   0.222   us               at most 0.5
Supply current in sleep                                   1.91            uA               at most 2     fast_1p32V_125C
Supply current awake, 24 uA in                            288             uA               at most 1200  typ_1p20V_27C
Nodes left floating in sleep                      0       0       0                        at most 0
================================================  ======  ======  ======  ===============  ============  ==============================

.. end generated: electrical

The transimpedance against frequency at 1 uA is plotted below for the five corners.

.. image:: img/zt_corners.png

Both nulling branches' n gm6 R_i C_i / Cc and the phase margin over temperature at tt (1.20 V),
ss (1.08 V) and ff (1.32 V) are plotted below, from ``make tracking`` with the signal path
extracted.

.. image:: img/rz_tracking.png

4 Wake-up sequence and timing
=============================

The wake-up runs as follows.

1. pd falls through half the supply. The power-down controller releases every hold, and the kick
   pulls the bias node vbp down for 20 to 70 ns while the bias mirror takes over.
2. The OTA's currents reach their active values within about 30 ns, and out slews up from vss.
3. Out is within 1 % of its final value 0.11 to 0.18 us after release (table 3).
4. The sequencer's gated clock starts with the first rising clk edge after release. The first two
   registers of its count synchronise the release, and ready rises with the 54th rising edge, 53
   to 54 periods (1.06 to 1.08 us at 50 MHz) after pd falls, at either gain. The select takes the
   gain pin's level before the count starts.
5. A pd pulse at any time clears ready at once and restarts the count.

The wake-up at 24 uA at the typical corner is plotted below (extracted signal path, sequencer
under d_cosim).

.. image:: img/wake_typ.png

5 Supply currents
=================

The sleep current is 1.71 uA at fast_1p32V_125C, at either level of the gain pin, after a burst
at full scale and 10 us of sleep, and the active current 298 uA at the typical corner with 24 uA
in (table 3, pd and iq benches, extracted blocks, the sequencer's routed netlist as the kit's
standard cells in transistors). The model and duty commands measure the currents again at every
corner, the analog blocks' in a wake-up deck with the sequencer under d_cosim and the logic's in
a deck of the routed sequencer alone, and the model carries their sums. Its figures
are listed in the following table (generated, model bench): the sleep current before the bias
comes up, the active current in the count less the output current, the average over a 1.1 us
window from release on transistors and on the model (a 0.8 us burst at 12.5 uA and 0.3 us of
sleep), and the burst-duty average of the model. The active current is taken before ready rises,
where the counter's toggling adds about 1.6 % to the current of the rest of the burst, so the
model's figure is slightly high.

.. generated: supply

===============  ==========  ========================  ===============================  =========================  ====================
Corner           sleep (uA)  awake, in the count (uA)  1.1 us window, transistors (uA)  1.1 us window, model (uA)  1 % duty, model (uA)
===============  ==========  ========================  ===============================  =========================  ====================
typ_1p20V_27C    0.017       285.6                     222.2                            216.3                      3.12
slow_1p08V_m40C  0.00271     272.8                     209.7                            206.8                      2.98
slow_1p08V_125C  0.128       271.9                     211.9                            206.4                      3.10
fast_1p32V_125C  1.91        298.5                     236.5                            226.4                      5.12
fast_1p32V_m40C  0.0354      303.3                     238.7                            229.4                      3.32
===============  ==========  ========================  ===============================  =========================  ====================

.. end generated: supply

The burst-duty average is the model's supply current over a telemetry period of 1 ms with one
10 us burst at 25 uA, a duty of 1 %. The project's own row holds it under 13.98 uA at every
corner, which is what the specification's 2 uA asleep and 1.2 mA awake give at that duty. The
100-period run of ``make model-records`` gives the same average (doc/model_records.rst).

6 Layout
========

Every analog block is drawn from the kit's PCells, each by a short script that takes every size
from the block's schematic, and each is checked in a configuration of its own: the kit's DRC deck
finds no error, LVS matches, and the block's own row is judged at every corner of that
configuration. The project's own script measures the latch-up tie distance (LU.b) and the
wide-metal spacing on every drawn block and on the macro with no violation. The rows of the
specification are judged with all eight blocks extracted (capacitance only) and the straps'
capacitance of the drawn macro.

The blocks and their own rows are listed in the following table, with the worst figures of the CI
run on commit 47874bf, each block drawn and extracted.

===============  ===============  =============================================================  ============================
Block            Size             Own row, worst figure                                          Configuration
===============  ===============  =============================================================  ============================
lectia_ota       113.7 x 66.7 um  open-loop gain at 10 Hz, 56.9 dB at slow_1p08V_125C            signoff/lectia_ota.toml
lectia_feedback  54.5 x 198.0 um  admittance against the schematic, 3.2 fF at fast_1p32V_125C    signoff/lectia_feedback.toml
lectia_gainsw    16.5 x 14.4 um   force path drop, 2.91 mV at 25 uA, 20.1 mV at 6.25 uA          signoff/lectia_gainsw.toml
lectia_test      80.4 x 52.0 um   copy error within 1 % at both ratios and both pin voltages,     signoff/lectia_test.toml
                                  -0.68 % at slow_1p08V_125C; off leakage 0.006 nA at
                                  fast_1p32V_125C; drain loop phase margin 58.8 deg at
                                  fast_1p32V_m40C
lectia_bias      87.9 x 20.7 um   mirror copy of 10 uA within 5 %, -3.3 % at slow_1p08V_m40C to   signoff/lectia_bias.toml
                                  +2.4 % at fast_1p32V_m40C
lectia_kick      48.0 x 20.3 um   pulse width 20 to 70 ns, 35.9 ns at fast_1p32V_m40C to         signoff/lectia_kick.toml
                                  57.2 ns at slow_1p08V_m40C
lectia_pdctl     3.7 x 7.0 um     pd to pdi and pdb delay into their gates, 0.49 ns at           signoff/lectia_pdctl.toml
                                  slow_1p08V_125C (at most 2 ns)
lectia_clamp     2.2 x 2.8 um     out after 100 ns of sleep from 0.86 V, 16.5 mV at              signoff/lectia_clamp.toml
                                  slow_1p08V_125C (at most 50 mV)
===============  ===============  =============================================================  ============================

In the OTA core the input pair is an ABBA common centroid with dummies, the second stage, the
replica and the three parts of the nulling device stand side by side in one orientation, and the
two halves of the Miller capacitor form one column beside the devices. In the feedback block the
five rppd strips of R20 and R80 stand side by side between two dummy strips, with R20 at the
centroid of R80's four units, and C80 and C20 side by side below them. x80 is kept from x20 and
from out by vss, since at the second gain x20 follows out, and each fF of feedback capacitance
moves the second gain's phase margin by about 0.065 degrees. The rppd model carries each strip's
body capacitance, and the extraction leaves the body on a floating node of its own, so that
capacitance is counted once. In the gain switch block each network's force and sense switches
stand side by side, with the 2.4 kOhm rppd beside the second gain's force switch. In the bias
block the mirror MN1 stands between two dummies of its finger, and the PMOS unit beside its
sleep switch. In the test block the reference, the unit output and the quarter output are nine
fingers of 6/12 um in one row in one orientation, turned a quarter so the row is 80 um long, in
the order reference, unit, unit, reference, quarter, reference, unit, unit, reference, with a
dummy finger at each end, so the reference and the unit output share a centroid and the quarter
sits at it. The bias block also holds the weak NMOS that pulls the mirror gates to vss in
sleep. In the kick a folded rppd of about 140 kOhm discharges the
delay MIM, so the pulse follows the resistor and the capacitor rather than a transistor's current.
The pd buffer and the clamp are single rows of gate columns.

6.1 Macro
---------

The macro is 181.05 x 214.30 um (38,800 um2), the same size as before the test block, since the
feedback block's height and the OTA's width set the outline. The feedback block stands at the left with its MIMs
at the bottom, and the OTA to its right with its inputs towards it. The gain switches lie between
R20's descent and the OTA's inn, so x20 (15.6 um) and inn (20.6 um) stay short, and iin and out
leave by the bottom edge with a vss pin between them. x80 and x20 leave the feedback block on
opposite sides of its strips, so x80 runs 39 um, 37.4 um of it on Metal3 under the strips' out ends
and R20's descent, and iin runs 51.5 um down to the edge, under C20 with a vss shield on Metal4
over it. Both are longer than the 30 um that the floorplan aimed at. The extraction gives x80
3.0 fF and iin 4.7 fF to vss, 0.28 fF from x80 to out and 0.64 fF from iin to out, and the macro's
ac rows hold at both gains. The test block stands over the OTA with its iin pin over the gain
switches' iin, reached by a vss-shielded Metal3 extension of 34.9 um that crosses x20's strap at a
right angle, which raises iin to 9.8 fF to vss and 1.9 fF to x20. t20 and t80 run from the
sequencer's bottom edge on Metal4, at least 10 um from inn, x80 and nz. The bias and the kick sit
over the test block, and vbp drops between them to the OTA's vbp track with vss on each side.
nbias runs about 120 um from the test block's right edge to the bias block. The sequencer, routed on a
die of its own (40.32 x 43.26 um, supply pins on Metal5, nothing on TopMetal1 or TopMetal2), and
the pd buffer take the top right corner inside a ptap ring, more than 100 um from inn, x80 and nz.
vdd and vss come in on two TopMetal1 straps over the OTA, right of the test block's MIM, clear of
the feedback block and every MIM, and branch to the sequencer's supply stripes. Figures of this section come from the
extracted macro (``signoff run signoff/lectia_macro.toml``).

.. image:: img/lectia_layout.png

The pins are listed in the following table, with their layer and place from the LEF. Signal pins
lie on the Metal2 routing grid (0.48 um) at the edge.

=====  =========  ==========  ===================  ====================  ====================
Pin    Layer      Edge        x of the pin (um)    Gate area (um2)       Diffusion area (um2)
=====  =========  ==========  ===================  ====================  ====================
out    Metal2     bottom      20.64                0                     58.78
vss    Metal2     bottom      24.48                ground                ground
iin    Metal2     bottom      35.04                0                     6.15
vref   Metal2     top         32.64                63.00                 0
ibias  Metal2     top         33.60                4.00                  0.85
test   Metal2     top         138.24               0.11                  0
gain   Metal2     top         139.20               0.11                  0
clk    Metal2     top         143.04               0.18                  0
pd     Metal2     top         144.00               0.62                  0
ready  Metal2     top         172.80               0.63                  0.63
vdd    TopMetal1  strap       113.41, y 72 to 214  supply                supply
vss    TopMetal1  strap       117.15, y 3 to 172   ground                ground
=====  =========  ==========  ===================  ====================  ====================

The LEF blocks every layer up to TopMetal1 outside the pins. It blocks TopMetal2 over the feedback
block, the gain switches, the OTA, the test block, the bias and the kick, and over the span from the feedback block
to the OTA down to the bottom edge, because one 2 um TopMetal2 wire across C80 puts about 2 fF onto
x80. The SoC may run TopMetal2 over the rest of the macro, the area above the bias and the kick,
which holds the sequencer's corner. With a capacitor of 40 fF from out to iin outside the macro,
every ac and loop row of both gains holds at every corner; the second gain's bandwidth at
slow_1p08V_m40C is then 4.05 MHz and its phase margin at fast_1p32V_125C 59.5 deg (``make coupling``
on commit 47874bf, on the models configuration with every block extracted and the straps' include;
larger capacitors were not run). The macro is delivered without metal fill; the SoC fills around it.

6.2 Views
---------

The views are built from the sources by ``make views`` and are not committed. They are listed in
the following table.

=======================  ============================  ==================================================
View                     File                          Made from
=======================  ============================  ==================================================
GDS                      build/layout/lectia.gds       the eight blocks' GDS and the routed sequencer
LEF, CLASS BLOCK         build/layout/lectia.lef       the same GDS, with antenna areas from its extraction
Liberty, slow and fast   build/views/lectia_slow.lib,  the macro's pin list and OpenSTA runs on the
                         build/views/lectia_fast.lib   routed sequencer with its parasitics
Verilog stub             rtl/lectia.v                  the macro's ports, written by hand
=======================  ============================  ==================================================

The Liberty times the arc from clk to ready (0.888 ns at slow_1p08V_125C, 0.394 ns at
fast_1p32V_m40C, at 0.2 ns input transition and 0.01 pF) and the clear arc from pd to ready
(0.760 and 0.372 ns). Its pin capacitances (6.4 fF on clk, 9.9 fF on pd, 2.4 fF on gain and
2.0 fF on test at the slow corner) count the routed sequencer's cells and wiring alone. The
power-down controller's input on pd and the macro's own wiring from each pin to the sequencer
are not in them. The Liberty gives pd, gain and test no setup or hold check, because each
passes two registers on the gated clock inside the macro, so the SoC may change them at any
time. OpenSTA times a clear arc only with ``sta_preset_clear_arcs_enabled`` set. The analog and
supply pins have no arcs, and the gain and test selects are internal.

7 Model
=======

``model/lectia.va`` is a continuous-time Verilog-A model, compiled by OpenVAF. A smooth function of
V(pd) drives a wake state through the wake constant. The wake state scales the OTA's
transconductance and the supply current between their sleep and active values, and releases the
holds on the OTA and the output. The signal path is the OTA's A0, p1, p2 and zero, with the input
pair's linear range (vlin) setting the slew rate, closed by the selected network. The input node's
own capacitance (Cin) is in the model, and the 1 pF line and the 2 pF load are outside it. Each
gain has its own network, force resistance, Cin, A0, p1, p2 and zero, and a smooth function of the
select input (the sequencer's g80) moves between the two sets.

The model bench (``meas/model.py``) fits the parameters at each corner from the transistor blocks.
The feedback block alone, driven at each network's own end, gives each network's R and C. The
closed loop in the ac deck gives the OTA's gain in place, out/(vref - inn), at 1 and 24 uA at the
base gain (and at 0.25, 3.1 and 6 uA at the second gain, fitted the same way), to which A0, p1, p2
and the zero are fitted from 1 kHz to 20 MHz. The two sweeps share the gain-bandwidth product, p2 and the zero and keep their own A0,
and the model takes the geometric mean of the two. The same run gives the input capacitance. A
transient through sleep, release and a 0.8 us burst gives the sleep and active currents, and the
wake constant and vlin are fitted to the output's rise after release. The fitted parameters are listed in the following table (generated, model bench).

.. generated: model

===============  =======  ========  ========  ==========  =========  =======  ========  =========  =========
Corner           A0 (dB)  p1 (kHz)  p2 (MHz)  zero (MHz)  Rf (kOhm)  Cf (pF)  Cin (pF)  wake (ns)  vlin (mV)
===============  =======  ========  ========  ==========  =========  =======  ========  =========  =========
typ_1p20V_27C    60.8     18.3      90.2      -76.6       20.000     1.506    0.374     2.14       225
slow_1p08V_m40C  62.3     16.1      109.7     -80.7       21.788     1.655    0.379     3.01       180
slow_1p08V_125C  56.2     21.3      90.4      -49.3       22.444     1.656    0.364     2.22       299
fast_1p32V_125C  55.9     28.9      64.3      -69.5       18.369     1.357    0.369     0.86       273
fast_1p32V_m40C  62.7     20.2      87.6      -116.7      17.834     1.356    0.387     1.61       208
===============  =======  ========  ========  ==========  =========  =======  ========  =========  =========

.. end generated: model

The model is then simulated in the same closed-loop ac deck as the transistors, and its -3 dB
bandwidth is compared with theirs. The specification allows 10 %. The agreement, and the settling
after release from the same wake-up deck, are listed in the following table (generated, model
bench).

.. generated: agreement

===============  ====================  ==============  =========  =======================  =================
Corner           bw transistors (MHz)  bw model (MHz)  error (%)  settle transistors (us)  settle model (us)
===============  ====================  ==============  =========  =======================  =================
typ_1p20V_27C    6.330                 6.285           -0.71      0.116                    0.112
slow_1p08V_m40C  5.095                 5.069           -0.50      0.088                    0.105
slow_1p08V_125C  5.033                 4.978           -1.10      0.086                    0.132
fast_1p32V_125C  7.939                 7.859           -1.01      0.113                    0.107
fast_1p32V_m40C  8.086                 8.030           -0.69      0.103                    0.093
===============  ====================  ==============  =========  =======================  =================

.. end generated: agreement

The closed-loop response of the model and of the transistors is plotted below for the five
corners.

.. image:: img/model_ac.png

The fitted model cards are kept in ``model/params/``, one a corner, copied from the run folders of
the model bench by ``make model-params``. Records too long for CI, the linearity sweeps (0 to
25 uA in 0.1 uA steps, and 0 to 6.25 uA in 0.025 uA steps at the second gain) and the 100-period
burst-duty run, are made on the model by
``make model-records`` and kept in ``doc/model_records.rst``, failures included.

8 Logic verification and implementation
=======================================

The sequencer's figures are listed in the following table (generated). The self-checking bench
runs the RTL under d_cosim in ngspice around the model, the reset test runs the RTL in Icarus, and
the flow runs the sequencer through the kit's stock OpenROAD flow.

.. generated: logic

========================================  =====  ==========
Figure                                    Value  Limit
========================================  =====  ==========
Failed checks of the self-checking bench  0      at most 0
Unknown outputs in the reset test         0      at most 0
Detailed-route violations                 0      at most 0
Setup slack, slow corner, 5 % derate      4.013  at least 0
Hold slack, slow corner, 5 % derate       0.276  at least 0
Setup slack, fast corner, 5 % derate      4.533  at least 0
Hold slack, fast corner, 5 % derate       0.088  at least 0
========================================  =====  ==========

.. end generated: logic

9 Second gain
=============

At the second gain the 80 kOhm network (four units of the 20 kOhm rppd with C80, 0.44 pF) is
selected. A force switch joins its end x80 to the pin iin through a 2.4 kOhm rppd and carries the
input current, and a sense switch joins x80 to the OTA's input and carries none, so the loop holds
x80 at vref and out = vref + iin * R80 exactly. The rppd isolates the 1 pF line from x80 above
about 70 MHz, which gives the 80 kOhm loop about 3 degrees. Because the loop's feedback factor is
about 0.22 against 0.53, Cc2 (0.84 pF of the 1.5 pF Miller capacitor) is taken out and shorted
to out, and the OTA's gain-bandwidth rises 2.3 times. Cc2 leaves by the gate of its own nulling
device (M6d2), which is held at vss, so no switch stands in the zero of either branch, and a small
nulling device (Mt) joins Cc1's branch, where M6 runs nearer the replica's current. Above 6.25 uA the second gain
overloads, and a change back to the base gain from there settles within the same time.

A change of the gain pin while awake runs as follows.

1. The pin passes two registers on the gated clock. On the edge where the synchronised pin first
   differs from the select, ready is cleared and the count restarts.
2. The select, and with it the switches, moves on the next edge, so ready is low a whole clock
   period (20 ns) before out leaves its old value.
3. Out settles within 1 % of its new value in about 0.15 to 0.25 us.
4. Ready rises with the 40th edge after the select edge, 0.86 to 0.90 us after the pin changed.

A change while asleep has no effect until release, and a change during a count restarts it. The
characteristics at the second gain (80 kOhm, gain pin high) and of the changes between the gains
are listed in the following table (generated).

.. generated: second_gain

==================================================  ======  ======  ======  ===============  ===========  ======================================================  ===============
Parameter                                           Min     Typ     Max     Unit             Limit        Source                                                  Only at
==================================================  ======  ======  ======  ===============  ===========  ======================================================  ===============
DC transimpedance error, 0.25 to 6 uA, against R80  -0.067  -0.044  -0.035  %                -0.3 to 0.3  extracted signal path
-3 dB bandwidth, 1 pF line, 2 pF load               4.51    5.78    7.47    MHz              at least 4   extracted signal path
Peaking                                             0.00    0.00    0.00    dB               at most 1    extracted signal path
Phase margin of the TIA loop                        57.7    66.4    72.4    deg              at least 55  extracted signal path
n gm6 R1 C1 / Cc, Cc1's branch, 3.1 uA              0.913   1.042   1.053                    0.9 to 1.1   extracted signal path
Systematic output offset                            -0.58   0.22    0.61    mV               -1 to 1      extracted signal path
Input noise current at 100 kHz (.noise estimate)            0.59            pA/rtHz          at most 1    extracted signal path                                   typ_1p20V_27C
Output within 1 % after release                     0.125   0.145   0.193   us               at most 1    extracted signal path
ready after release                                 1.065   1.065   1.065   us               at most 1.2  extracted signal path
ready after the output has settled                  0.872   0.921   0.940   us               at least 0   extracted signal path
Burst error, whole circuit                          0.038   0.038   0.200   % of full scale  at most 1    extracted signal path
Output within 1 % after a change of gain            0.162   0.195   0.222   us               at most 1    extracted signal path, routed sequencer in transistors
ready after a change of gain                        0.865   0.865   0.866   us               at most 1.2  extracted signal path, routed sequencer in transistors
ready after the output has settled, gain changed    0.644   0.670   0.703   us               at least 0   extracted signal path, routed sequencer in transistors
ready low before the output leaves 1 %              20.3    20.5    20.8    ns               at least 0   extracted signal path, routed sequencer in transistors
Supply current in sleep                                     1.91            uA               at most 2    extracted signal path, routed sequencer in transistors  fast_1p32V_125C
Nodes left floating in sleep                        0       0       0                        at most 0    extracted signal path, routed sequencer in transistors
Model's -3 dB bandwidth against the transistors'    0.52    1.09    1.47    %                -10 to 10    model against extracted signal path
==================================================  ======  ======  ======  ===============  ===========  ======================================================  ===============

.. end generated: second_gain

The timing of each change of the gain pin in the gain bench is listed in the following table
(generated, extracted signal path, routed sequencer in transistors).

.. generated: gain_change

======================  ===============  ===========  ==========  =======================  ==================
Change                  Corner           settle (us)  ready (us)  ready after settle (us)  lead of ready (ns)
======================  ===============  ===========  ==========  =======================  ==================
1: to 20 kOhm at 5 uA   typ_1p20V_27C    0.169        0.865       0.696                    20.8
1: to 20 kOhm at 5 uA   slow_1p08V_m40C  0.198        0.866       0.668                    21.4
1: to 20 kOhm at 5 uA   slow_1p08V_125C  0.196        0.866       0.669                    21.3
1: to 20 kOhm at 5 uA   fast_1p32V_125C  0.181        0.865       0.684                    20.4
1: to 20 kOhm at 5 uA   fast_1p32V_m40C  0.146        0.865       0.720                    20.5
2: to 80 kOhm at 5 uA   typ_1p20V_27C    0.175        0.865       0.691                    20.5
2: to 80 kOhm at 5 uA   slow_1p08V_m40C  0.216        0.866       0.649                    20.8
2: to 80 kOhm at 5 uA   slow_1p08V_125C  0.203        0.866       0.663                    20.8
2: to 80 kOhm at 5 uA   fast_1p32V_125C  0.190        0.865       0.675                    20.3
2: to 80 kOhm at 5 uA   fast_1p32V_m40C  0.150        0.865       0.715                    20.3
3: to 20 kOhm at 12 uA  typ_1p20V_27C    0.195        0.865       0.670                    20.8
3: to 20 kOhm at 12 uA  slow_1p08V_m40C  0.222        0.866       0.644                    21.2
3: to 20 kOhm at 12 uA  slow_1p08V_125C  0.220        0.866       0.646                    21.1
3: to 20 kOhm at 12 uA  fast_1p32V_125C  0.160        0.865       0.705                    20.4
3: to 20 kOhm at 12 uA  fast_1p32V_m40C  0.162        0.865       0.703                    20.5
======================  ===============  ===========  ==========  =======================  ==================

.. end generated: gain_change

The transimpedance against frequency at both gains at the typical corner is plotted below.

.. image:: img/zt_gains.png

The changes of gain in the gain bench at the typical corner are plotted below.

.. image:: img/gain_change.png

10 Self-test current
====================

With the pin ``test`` high the macro draws a known current I_t out of its input node, as the
input current itself is drawn: I_t equals the current at the ibias pin at 20 kOhm and a quarter of
it at 80 kOhm, so out steps by about 0.2 V at either gain. The rppd sheet spreads about 10 % over
process and drifts with temperature, so the SoC learns the selected gain in the field from this
step, to the accuracy of its own bias current and of one on-chip mirror, and sees that the force
switch, the network, the sense switch and the OTA all work.

The current comes from the block lectia_test. Its reference device (24/12 um) carries the ibias
pin's current, and a small amplifier drives the mirror gates so that the reference's drain stays at
vref, where the outputs' drains sit on iin. A replica of the unit output's switch in the
reference's path matches the switch drop. The outputs, 24/12 and 6/12 um in one common-centroid
row with the reference, are steered to iin by t20 or t80 from the sequencer, and to vdd otherwise,
so an off switch never has vss at its far end. The bias block's mirror to vbp copies the same
reference. In sleep the amplifier is off, the reference is a diode for a bias current that is
already on, and every output node is held at vss.

The self-test is used as follows.

1. With the rail current steady and ``test`` low, out is read (V0).
2. ``test`` is set high. ready falls within two clock periods and rises again about 0.87 us after
   the pin changed, once out has settled; out is read (V1).
3. ``test`` is set low, and after ready has risen again out is read (V2).
4. The selected resistance is (V1 - (V0 + V2) / 2) / I_t, with I_t the bias current (20 kOhm) or a
   quarter of it (80 kOhm). A difference between V0 and V2 shows that the rail current moved.

The input current and I_t together must stay within full scale, so the test is used with at most
15 uA of input at 20 kOhm and 3.75 uA at 80 kOhm. The line on the ibias pin must stay under 1 pF,
since the ibias pin is the second pole of the reference's drain loop. ``test`` is synchronised
like ``gain``, and a change of it while asleep has no effect until release. The step against I_t
times the selected network's resistance at each corner, its spread over mismatch and the timing
of the changes are listed in the following table (generated).

.. generated: self_test

=================================================  =====  =====  =====  ====  ===========  ======================================================  ==============================
Parameter                                          Min    Typ    Max    Unit  Limit        Source                                                  Only at
=================================================  =====  =====  =====  ====  ===========  ======================================================  ==============================
Step error, 20 kOhm, 5 uA in                       -0.30  -0.19  -0.15  %     -3 to 3      extracted signal path
Step error, 80 kOhm, 1.25 uA in                    -0.80  -0.60  -0.55  %     -3 to 3      extracted signal path
Step error, sigma of 30 samples, 20 kOhm           0.31   0.31   0.38   %     at most 1    extracted signal path                                   typ_1p20V_27C, slow_1p08V_m40C
Step error, sigma of 30 samples, 80 kOhm           0.52   0.52   0.62   %     at most 1    extracted signal path                                   typ_1p20V_27C, slow_1p08V_m40C
Output within 1 % after a change of test, 20 kOhm  0.140  0.162  0.194  us    at most 1    extracted signal path, sequencer's RTL under d_cosim
Output within 1 % after a change of test, 80 kOhm  0.145  0.167  0.207  us    at most 1    extracted signal path, sequencer's RTL under d_cosim
ready after a change of test, 20 kOhm              0.865  0.865  0.865  us    at most 1.2  extracted signal path, sequencer's RTL under d_cosim
ready after a change of test, 80 kOhm              0.865  0.865  0.865  us    at most 1.2  extracted signal path, sequencer's RTL under d_cosim
ready after the output has settled, 20 kOhm        0.671  0.703  0.726  us    at least 0   extracted signal path, sequencer's RTL under d_cosim
ready after the output has settled, 80 kOhm        0.658  0.698  0.720  us    at least 0   extracted signal path, sequencer's RTL under d_cosim
Supply current in sleep, test pin high                    1.91          uA    at most 2    extracted signal path, routed sequencer in transistors  fast_1p32V_125C
=================================================  =====  =====  =====  ====  ===========  ======================================================  ==============================

.. end generated: self_test

The block's own configuration (``signoff run signoff/lectia_test.toml``, block drawn and
extracted, CI run on commit 47874bf) holds the copy error with each output at the pin's voltage
(25 uA through the base gain's force switch, or 6.25 uA through the second gain's): -0.43 to
-0.68 % over the corners, the worst at the quarter output and the second gain's pin voltage. Over
30 mismatch samples its sigma is 0.34 % (unit output) and 0.61 % (quarter output) at
typ_1p20V_27C, and 0.41 % and 0.75 % at slow_1p08V_m40C. The off switches leak 0.006 nA into iin
at fast_1p32V_125C, and the reference's drain loop keeps 58.8 to 67.1 degrees of phase margin with
1 pF on ibias. The step's own error comes mostly from iin sitting 3 to 20 mV under vref, where the
reference's drain is held, since the outputs copy about 0.3 % less per 10 mV of drain voltage.

11 Verification and CI
======================

CI builds the sequencer, the model, the routed sequencer, the drawn blocks' layouts and the macro
with its straps' include and its views, runs the project's own tests and the whole circuit through
one burst, and then runs ``signoff run`` on every configuration in ``signoff/`` side by side:
``lectia.toml`` with every row of the specification, its addendum and the project's own over the
five corners, ``lectia_macro.toml`` with the whole extracted macro, and one configuration of kind
analog for each drawn block. The transient benches run with ngspice's KLU solver, which gave the
same figures as the sparse solver at their worst corners. The phases of the CI run on commit
47874bf, in a fresh clone on 8 cores with an empty HOME and nothing else running, are listed in
the following table.

=====================================================  ===========  ====================
Phase                                                  Time         Budget
=====================================================  ===========  ====================
Build and tests (1033 tests)                           253 s        3 min
Rows of lectia.toml (65 items)                         2402 s       about 130 CPU-min
Faults of lectia.toml (7, side by side)                610 s        5 min
lectia_macro.toml, side by side with the rows          about 820 s  3 min for DRC, LVS
                                                                    and extraction
The drawn blocks' configurations, each                 1 to 3 min
Whole run (332 CPU-minutes)                            54 min 28 s  25 min
=====================================================  ===========  ====================

The whole run is more than twice its 25-minute budget on this machine, and the budget is not met.
The tree before the self-test current (commit 37a6b9e) took 34 min 53 s on the same machine with
other runs beside it, against 20 min 54 s for the same tree on the machine that set the budget, so
this machine takes about 1.5 to 1.7 times as long for the same work. The self-test current added
about 40 % of CPU time on top. The sequencer grew from 37 to 49 cells, which lengthens every
bench that runs it in transistors: a pd run took 605 s, a ramp run 829 s and a gain run 573 s
(against 398, 554 and 324 s in the run of commit 37a6b9e), and the bias fault's duty runs make
the faults phase 610 s. The eleventh pd run, with the test pin high, adds about 10 minutes of run
time, and the step and change rows about 11 (5 and 33 s a run). In the macro's configuration DRC
took 75 s, LVS 24 s, the extraction 24 s, its rows 685 s and its planted fault 8 s. The static
benches take a stand-in of the sequencer, which cut a dc run at typ_1p20V_27C from 33 and 42 s to
6 and 9 s (design notes, section 1.36). No row, corner, sample count, level or load was eased to shorten a run.
