=====================
lectia design review
=====================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it, and reviewed a
second time by reading the plan against the specification. Findings 11 to 15 come from a third
review of the first cut's sign-off figures, and findings 16 to 20 from a review of the model, the
sequencer's bench and its flow. Findings 21 to 26 come from the review of the second gain's plan,
made with the as-built circuit and the model's fitted cards of each corner. Findings 27 to 32 come
from the review of the landed second gain and of the plan to draw the signal path, read with the
sign-off logs of every corner and single kit devices at the stated bias. Findings 33 to 38 come
from the review of the plan to draw the remaining blocks and assemble the macro with its views,
findings 39 to 42 from the review of the plan for the self-test current, and finding 43 from CI's
run of the landed self-test current. Each finding is listed
below with its failing case, severity, fix and the test or run that covers it. The status column
says whether that run has been made on the current design, and where. The status of findings 1 to
26 gives the figures of the run that closed each one. Figures of findings 27 to 32 come from
``signoff run signoff/lectia.toml`` with the OTA, the feedback networks and the gain switches drawn
and extracted (capacitance only) and the other blocks as schematic netlists. Figures of findings
39 to 42 come from the CI run on commit 47874bf, every block drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Sleep at fast_1p32V_125C with the M6d gate pulled to vdd drives the replica stack (MB on
       M6r) at about ten times its design current.
     - serious
     - M8 is off in sleep, the replica top is pulled to vss, and the node between M6d and Cc
       has its own NMOS to vss.
     - pd bench (powerdown_current, sleep_nodes_held)
     - run, all corners
   * - 2
     - Under d_cosim the sequencer draws no supply current, so the pd bench would show the
       analog part alone, while the logic leaks and a clock gate that sees the clock draws more.
     - serious
     - The pd and iq benches run the synthesised sequencer as the kit's standard cells in
       transistors. The clock is gated by pd in the first cell on clk (an OR2 held high in sleep).
     - pd and iq benches with the typed gate netlist
     - run
   * - 3
     - At slow_1p08V_125C Rf is 22.5 kOhm, out reaches 0.86 V at 25 uA and M7 is left 0.22 V.
       An M7 at high inversion leaves saturation and the slope error passes 0.3 %.
     - serious
     - M7 runs at i_f 9 or less at that corner, and the gain is budgeted as (1 + Rout/Rf)/A.
     - dc bench at slow_1p08V_125C, which also prints the output at 25 uA
     - run
   * - 4
     - Taking the slope against the bench mirror's programmed current, or feeding the bench
       copy of Rf from vref behind its 1 kOhm, adds errors larger than the 0.3 % row.
     - serious
     - A 0 V source between the line and iin measures the current, every slope is taken against
       it, and the bench copy of the feedback block carries a copy of that current from the
       bench's own 0.3 V.
     - dc bench, and the known-answer tests of the slope measurement
     - run
   * - 5
     - At slow_1p08V_m40C the M6d gate sits near (1 + n) V_GS6; a gap of 50 mV under vdd leaves
       M8 in triode and moves M6d about 10 % off 1/(n gm6).
     - minor
     - V_GS6 stays at 0.42 V or less there, so the replica top stays at least 0.12 V under vdd.
     - dc bench at slow_1p08V_m40C (m6d_gate_below_vdd_v) and the loop bench there
     - run
   * - 6
     - The bench mirror's own noise would add 1.2 to 1.7 pA/rtHz to the input noise figure.
     - minor
     - The noise bench feeds iin from a noiseless source behind the 1 pF line, and prints Rf's
       own share (0.91 pA/rtHz at 27 C) beside the total.
     - noise bench
     - run
   * - 7
     - With pd low while vdd ramps, the sequencer's registers start in any state and ready can
       be high while out is at vss.
     - minor
     - pd must be high while the supply ramps, as the port table states.
     - ramp bench (vdd from 0 to the corner's supply in 10 us with pd high, the sequencer in
       transistors) and the Icarus reset test
     - run: the ramp bench at all corners keeps ready under 27.6 % of the supply and out under
       10.9 mV through the ramp; the reset test counts 0 unknowns on ready from the second
       rising clk edge with pd high, at eight clock phases
   * - 8
     - The rows held on extracted transistors (transimpedance, bandwidth, phase margin) are
       judged on the schematic in a configuration of kind models, so drawn wiring on node 1 and
       the M6d gate could lower the margin without any row failing, and DRC or LVS errors of the
       core would not be gated.
     - serious
     - The drawn lectia_ota gets a configuration of kind analog that requires DRC and LVS and runs
       dc, ac and loop at every corner with the extracted core inside the TIA; the model's
       bandwidth is compared with that result.
     - analog configuration of the drawn OTA, and every bench of the models configuration with
       the core extracted
     - run: lectia_ota is drawn, DRC-clean and LVS-matched; every bench simulates it extracted,
       and the model bench compares the model's bandwidth with it at every corner
   * - 9
     - The pd bench runs the synthesised netlist, but the flow later adds port, clock and hold
       buffers. One buffer between the clk pin and the clock gate would draw about 1.3 uA at
       50 MHz in sleep while the pd row still read the synthesised figure.
     - serious
     - The flow must place nothing between the clk pin and the clock gate, and the pd and iq
       benches must run the routed netlist from the flow with its clock tree and every inserted
       buffer.
     - pd and iq benches on the routed netlist, and the flow's own check of the clk net
     - run: the routed netlist has no cell between clk and the gate; the pd bench reads 1.62 uA at fast_1p32V_125C (1.45 uA on the
       synthesised netlist) and the iq bench 297 uA
   * - 10
     - The sleep current is defined with bias and reference off, so an SoC may switch them on
       only as pd falls; ready counts from pd alone and could rise while out still follows a
       rising reference.
     - serious
     - vref and ibias must be settled at least 0.5 us before pd falls, as the port table
       states. The wake and burst benches hold both off in sleep and ramp them on to be settled
       exactly 0.5 us before release.
     - wake and burst benches
     - run
   * - 11
     - The DC loop gain is 50.7 dB at slow_1p08V_125C and 51.8 dB at fast_1p32V_125C, against the
       plan's 63 dB, and the slope error reads -0.268 % at fast_1p32V_125C. M4 sits 25 mV from
       triode there, and M6 at 0.5 um has an Early voltage near 2 V.
     - serious
     - M6 gets an NMOS cascode (Mc) with its own bias branch, and the replica the same cascode
       (Mcr). The mirror moves to 5 um by 1 um, which also gives M4 48 mV more drain voltage, and
       every PMOS current source to 0.7 um.
     - dc bench (transimpedance_error_margin, +-0.15 %) and the loop bench's dc_gain_db
     - met, extracted: -0.129 % at fast_1p32V_125C (-0.146 % at the crossings); loop gain
       56.9 to 68.4 dB
   * - 12
     - The phase margin is 58.2 deg at fast_1p32V_125C on the schematic, which leaves 3 deg for
       the drawn wiring on node 1, nz and the M6d gate.
     - serious
     - Cf rises to 1.5 pF, the mirror to 1 um length, and Cc stays 1.5 pF.
     - loop bench at every corner, and phase_margin_mismatch (10 fixed-seed samples at
       fast_1p32V_125C, each at least 55 deg)
     - met, extracted: 61.2 deg at fast_1p32V_125C, samples 61.0 to 61.4 deg
   * - 13
     - R(M6d) times n gm6 reads 0.78 at fast_1p32V_125C and 1.06 at slow_1p08V_m40C, and the
       worst phase margin sits where the ratio is lowest.
     - serious
     - The replica is cascoded and at M6's density, MB's drain is held by Mbc at low supply, and
       M6d is 82.4 um. The dc bench reads the ratio from a test current into nz and a twin of M6.
     - dc bench (rz_tracking, 0.9 to 1.1), and the ratio over temperature at tt, ss and ff
     - met, extracted: 0.923 to 1.057, and 0.905 to 1.092 at the crossing corners
   * - 14
     - The offset samples at typ_1p20V_27C have a mean near +1.3 mV, which makes almost all of the
       burst error there.
     - minor
     - The mirror's width sets V_GS3 against V_GS6 (5 um at 1 um length).
     - offset bench without mismatch (offset_nominal, +-1 mV at every corner, and
       offset_nominal_typical, +-0.3 mV)
     - met, extracted: +0.18 mV at typ_1p20V_27C, -0.58 to +0.58 mV over the corners
   * - 15
     - Sleep current reads 1.39 uA at fast_1p32V_125C against 2 uA, with no margin kept for the
       layout and the routed logic.
     - minor
     - The main leakage paths are named in the README; 0.4 uA of margin is kept.
     - pd bench at fast_1p32V_125C
     - met, extracted: 1.62 uA with the routed sequencer, 0.38 uA under the row (1.45 uA with
       the synthesised one, of which 0.93 uA in the sequencer)
   * - 16
     - A model that settles faster than the transistors lets the logic bench's check that ready
       follows settling pass whatever the sequencer does; the first model's output jumped to 0.3 V
       at release.
     - serious
     - The model's stage variables start from vss like the transistors' output, and the wake
       constant and the input pair's linear range are fitted to the transistors' output rise.
     - model bench (settle_us against settle_model_us, wake_fit_mv)
     - run: settling 0.087 to 0.114 us on transistors and 0.096 to 0.133 us on the model, the
       rise matched to 6 to 12 mV rms
   * - 17
     - The model's currents taken with the synthesised sequencer miss the cells that the flow
       adds, 0.17 uA of sleep current at fast_1p32V_125C.
     - minor
     - The model bench's wake-up deck runs the routed netlist, as the pd and iq benches do.
     - model bench (isleep_ua) against the pd bench
     - run: 1.60 uA in the model bench against 1.62 uA in the pd bench at fast_1p32V_125C
   * - 18
     - dont_touch on the clock gate makes the flow's power grid skip its supply pins, so the
       routed netlist would hold a gate with no supply while timing and routing still pass.
     - serious
     - The flow connects the gate's VDD and VSS after the grid is built and keeps dont_touch, and
       its final check fails on an unconnected supply pin or any other cell on clk.
     - the flow's clock-gate check, and the pd and iq benches on the routed netlist
     - run: the check passes on the routed design and failed on two altered copies
   * - 19
     - A reset test whose clock is known from time 0 misses a clock that is unknown at power-up,
       where the OR2 gate passes X to every register.
     - minor
     - Half of the eight sequencers in the reset test start with clk unknown for three periods,
       and pd starts unknown too.
     - logic bench (reset_unknowns)
     - run: 0 unknowns after the bound of two rising clk edges with pd high
   * - 20
     - A sequencer checked only at 50 MHz says nothing of the +-5 % clock, and an 18 ns
       constraint with no check of ready's timing at 52.5 MHz could hide a count off by one.
     - minor
     - The logic bench runs at 47.5, 50 and 52.5 MHz and requires ready with the 54th rising
       edge within 2 ns; the flow is timed at 18 ns, 1 ns inside 52.5 MHz, with a 5 % derate.
     - logic bench (failures) and the flow's slack rows
     - run: 0 failures; worst setup slack 4.116 ns (slow) and hold slack 0.088 ns (fast),
       with the gain path
   * - 21
     - At 80 kOhm the high-frequency feedback factor is about 0.22 against 0.53. With the OTA as
       compensated for 20 kOhm and C80 = 0.4 pF, the cards give 48 deg and 1.1 dB of peaking at
       fast_1p32V_125C once p2 and the zero are counted, and no C80 alone meets 55 deg there and
       4 MHz at slow_1p08V_125C.
     - serious
     - 0.84 pF of the 1.5 pF Miller capacitor (Cc2) is switched out at nz at the second gain, so
       the gain-bandwidth rises 2.3 times, and C80 is 0.44 pF. The 80 kOhm force path is a 4 um
       switch with a 2.4 kOhm rppd, which isolates the 1 pF line from x80 above about 70 MHz.
       Finding 27 replaced the switch at nz by M6d2's gate.
     - loop and ac benches at 80 kOhm, 0.25, 3.1 and 6 uA, every corner (phase_margin_high_gain,
       bandwidth_high_gain, peaking_high_gain)
     - run: 57.0 deg at fast_1p32V_125C and 4.60 MHz at slow_1p08V_m40C, 0 dB of
       peaking, extracted core
   * - 22
     - A transmission gate in the loop at mid-rail reads 1.9 kOhm at 0.5 V and 6 kOhm at 0.6 V at
       slow_1p08V_m40C, and a force switch between the OTA and its 2 pF load takes the base gain
       from 67 to 48 deg. Benches at 1 and 24 uA alone would not see it.
     - serious
     - The switches sit at the virtual-ground end, NMOS only: force to the pin iin, sense to the
       OTA's inn. Out stays the OTA's output with no switch before its load.
     - loop and ac benches at mid-scale, 12.5 uA and 3.1 uA, every corner
     - run: base gain 60.1 deg and 5.04 MHz at worst over 1, 12.5 and 24 uA, extracted
       core
   * - 23
     - Off transmission gates of the resting 20 kOhm network leak about 1.2 nA per 10 um into inn
       at 125 C, which with the systematic offset takes the second gain's output past 1 mV.
     - serious
     - NMOS switches at vref, which leak about 0.05 nA per 10 um.
     - offset bench at both gains, every corner (offset_nominal, offset_nominal_high_gain)
     - run: -0.62 mV at worst at the second gain, extracted core
   * - 24
     - When ready's clear and the switch change share one clock edge, out leaves its 1 % band in
       tens of ps while ready crosses vdd/2 about as late, an order that no constraint ties.
     - serious
     - Ready is cleared on the edge where the synchronised pin first differs from the select,
       and the select is loaded on the next edge.
     - gain bench on transistors with the routed sequencer (gain_change_ready_lead), the logic
       bench's lead check, and the planted fault seq_select_on_clear_edge
     - run: ready falls 20.2 ns before out leaves its old band, at worst; the fault gives 33
       failures in the logic bench
   * - 25
     - The sleep current had 0.38 uA of room at fast_1p32V_125C, and a gain path of nine to twelve
       cells with transmission-gate gates would add 0.3 to 0.6 uA.
     - serious
     - NMOS switches, a gain path of one synchroniser pair and a select register (10 registers in
       all after the count took over the release synchroniser), counted from the routed netlist.
     - pd bench on the routed netlist at both gains (powerdown_current,
       powerdown_current_high_gain)
     - run: 1.74 uA at the base gain and 1.74 uA with the pin high, fast_1p32V_125C
   * - 26
     - Lesser points: a switch in the bench's resistor copy would enter the reference, the model
       cannot show the order of ready and the select, a whole-circuit gain bench is long, and the
       comment beside Cf gave 1.2 pF and 6.6 MHz for a 1.50 pF device.
     - minor
     - The copy is the feedback block alone, driven at the selected network's end; the gain bench
       runs on transistors; its run time was measured before any fault was aimed (the circuit
       fault is aimed at the dc bench); the comment now gives 1.50 pF and 5.3 MHz.
     - dc bench (the copy), gain bench, cells/lectia_feedback.sp
     - run: the gain bench takes 5 to 8 minutes a corner on one thread of a loaded machine
   * - 27
     - At the base gain Cc2 (0.84 pF of 1.5 pF) reached nz through a 20/0.13 um switch at about
       V_GS6, 346 Ohm at slow_1p08V_m40C and 41 to 51 Ohm at fast_1p32V, against R(M6d) near
       270 Ohm, so Cc2's branch saw 1.1 to 2.3 times 1/(n gm6) and the nulling resistance no longer
       tracked M6 for most of the Miller capacitance.
     - serious
     - The nulling device is split by the capacitance that each part serves, M6d1 (36.4 um) for
       Cc1 and M6d2 (46.0 um) for Cc2, the same total width. Cc2 leaves at the second gain by
       M6d2's gate alone, which a PMOS joins to the replica top and an NMOS holds at vss, so no
       switch stands in either branch's zero.
     - dc bench, a test current into each branch's node (rz_tracking, rz_tracking_cc2,
       rz_tracking_high_gain), and the loop bench at every corner
     - run: 0.922 to 1.054 (Cc1) and 0.925 to 1.059 (Cc2) at the base gain, 0.917 to 1.052 at
       the second; phase margin 60.0 and 58.7 deg at fast_1p32V_125C
   * - 28
     - With M6d2's gate switched by the select alone, its PMOS stays on in sleep (the select is
       the base gain) and stops a threshold above vss as the replica top falls, which leaves the
       gate at 0.20 to 0.41 V 10 us after a burst. A pd bench that starts asleep finds the node at
       0 V.
     - serious
     - An NMOS on pdi holds M6d2's gate at vss in sleep, and another holds nz2. The pd bench runs
       a burst at full scale, with reference, bias and input on, before its 10 us of sleep.
     - pd bench at both gains, every corner (sleep_nodes_held, sleep_nodes_held_high_gain,
       powerdown_current, powerdown_current_high_gain)
     - run: no node floating at any corner at either gain; 1.716 and 1.718 uA at
       fast_1p32V_125C
   * - 29
     - After the split a test current into nz measures M6d1 alone (36.4 of 82.4 um), so the
       tracking figure reads 2.27 times the old one and M6d2 is never measured. The second gain's
       figure already stood at 1.107 (typ_1p20V_27C) and 1.120 (fast_1p32V_m40C) against 1.038
       and 1.057 at the base gain.
     - serious
     - A test current into each branch's own node, with each half's share of Cc from twins of
       both halves, and n gm6 R_i C_i / Cc held between 0.9 and 1.1 for each branch in use at
       both gains. The gap comes from the operating point. The replica sets R for M6 near its
       zero-load current, and at mid-scale M6 carries 187.5 uA at the base gain and 197 uA at the
       second, which raises gm6 by 2.8 % and node 1 by about 2.5 mV, 3.8 % of M6d's overdrive. No
       single width held both gains at every corner (0.916 to 1.132), so Mt, 7.4 % of M6d1, joins
       Cc1's branch at the second gain, its gate switched as M6d2's is (design notes, section 1.20).
     - dc bench, rows rz_tracking, rz_tracking_cc2 and rz_tracking_high_gain; ``make tracking``
     - run: as finding 27, every corner at both gains
   * - 30
     - The second gain has about 80 fF of room on C80: each fF across the network is worth
       +0.065 deg at fast_1p32V_125C and -0.011 MHz at slow_1p08V_m40C. The rppd model carries
       35.8 fF of body capacitance for each strip, and extracted a second time it takes the phase
       margin to 55.0 deg. A run of x20 beside x80 or inn is feedback capacitance at the second
       gain, where x20 follows out.
     - serious
     - The feedback block is drawn with x80 kept from x20 and out by vss, and the gain switch block
       with a substrate tie between x20 and x80 or inn. Magic extracts each resistor body as a
       floating node of its own, so the body capacitance is counted once, by the model. The
       block's own row bounds its extracted admittance at 5 MHz within 15 fF of the schematic's.
     - lectia_feedback's configuration (admittance_miss), and the ac and loop rows at both gains
       with all three blocks extracted
     - run: misses of 0.61 to 3.2 fF; a second copy of the body in the netlist gave 21.7 fF. With
       the networks and switches drawn, the second gain read 58.7 deg and 4.53 MHz against 58.6
       deg and 4.58 MHz with them as schematics, and the base gain 60.0 deg and 5.05 MHz against
       60.1 deg and 5.05 MHz (both with Mt at 2.2 um)
   * - 31
     - The faults phase took 10 minutes, five corners of a two-minute model command for the
       bias-unit fault, and the rows 14.6 minutes at 108 CPU-minutes, so CI did not fit in 20
       minutes.
     - serious
     - The bias-unit fault moves a figure of a duty command that runs only the analog blocks with
       the sequencer under d_cosim, the routed sequencer alone and the model. The transient decks
       run with KLU, which gives the same figures, and the offset bench's operating point too. The
       ramp rows are listed first among the project's own.
     - CI's phase times in the README and the datasheet
     - run, not met: 21 min 29 s in a fresh clone (build 131 s, rows 896 s at 118 CPU-minutes,
       faults 261 s), 1.5 minutes over the 20-minute budget, all of it in the rows
   * - 32
     - Lesser points: the planted fault on M6d's gate must move every nulling gate after the
       split, or Cc2's branch keeps the phase margin above 55 deg; R80's strips in series end
       alternately at top and bottom; the gain bench should show the replica top through a change
       from 80 to 20 kOhm.
     - minor
     - The fault's patch takes M6d1's gate and the sources of M6d2's and Mt's gate switches from
       the middle of the replica stack. The feedback block's pins sit where the chain's ends fall.
       The gain bench prints the replica top before the change and its lowest point after.
     - planted fault m6d_gate_from_replica_mid; gain bench (rtop_before_v, rtop_dip_v)
     - run: the replica top dips 0.135 V (0.904 to 0.769 V) at slow_1p08V_m40C, and that change
       settles in 0.198 us
   * - 33
     - The flow's platform settings put a 17.5 um core margin, a supply ring and stripes on
       TopMetal1 and TopMetal2 around the sequencer's 709 um2 of cells. A 40 um die then leaves a
       5 um core, a macro strap on TopMetal1 across the sequencer lands on the other supply, and
       its TopMetal2 lies on the layer left to the SoC.
     - serious
     - The flow has a die of its own, 40.32 x 43.26 um with a margin of two tracks, eleven rows,
       Metal1 followpins, two pairs of Metal4 stripes that join the rows, and one Metal5 stripe for
       each supply as its pin, nothing on TopMetal1 or TopMetal2. The Metal4 stripes were added
       because the inner rows' followpins reach the Metal5 stripes through nothing else, and the
       grid generator stopped on them. ``layout/lectia.py`` refuses a sequencer GDS with shapes on
       either top metal.
     - the flow's violation and slack rows; the macro's DRC, LVS and lef checks; a test of the
       refusal
     - run: 0 route violations; with the test path (49 cells) setup and hold slack 4.013 and
       0.276 ns (slow), 4.533 and 0.088 ns (fast) on the same die
   * - 34
     - The macro's cell held the estimated wire loads cw1 to cw9 as plain capacitors, and
       signoff's LVS refuses a schematic with ideal elements.
     - serious
     - ``cells/lectia.sp`` holds the instances only, with the leaf cells and the routed sequencer
       included for LVS. ``layout/straps.py`` takes the macro's extraction less the leaf blocks'
       own into ``lectia_straps``, and every bench of the models configuration reads the macro's
       top level with it. The loop bench, which opens the loop inside the macro, places
       ``lectia_straps`` itself, so no wire load is typed by hand.
     - the macro configuration's lvs check; tests of the straps' script
     - run: LVS matches. The largest strap capacitances are 3.04 fF at x80, 1.25 fF at inn,
       4.72 fF at iin and 16.85 fF at out, each to vss
   * - 35
     - A burst compares out about 1 us after each step, so it reads the same with 60 fF more across
       R80, which takes the second gain's bandwidth at slow_1p08V_m40C from 4.60 to 3.94 MHz.
       Loads typed by hand to vss carry no coupling across the network, and at the second gain iin
       is one node with x80 up to about 50 MHz.
     - serious
     - The macro configuration holds bandwidth and peaking at both gains, mid-scale included, at
       typ_1p20V_27C, slow_1p08V_m40C and fast_1p32V_125C on the whole extracted macro. The
       straps' include comes from the extraction. iin and out leave by the bottom edge with a vss
       pin between them, and the datasheet bounds the coupling from out to iin outside the macro.
     - the macro's ac rows; ``make coupling`` (ac and loop benches at every corner with a
       capacitor from out to iin)
     - run: on the whole extracted macro, 5.07 MHz at 20 kOhm and 4.48 MHz at 80 kOhm at
       slow_1p08V_m40C, no peaking at any of the three corners. With 40 fF from out to iin outside
       the macro every ac and loop row of both gains holds at every corner, the second gain's
       bandwidth at slow_1p08V_m40C falling to 4.02 MHz; 45 fF takes it to 3.97 MHz. x80 (39 um)
       and iin (51.5 um) run longer than the 30 um aimed at, with 0.28 and 0.64 fF to out
   * - 36
     - A timing abstract from write_timing_model gives ready arcs from clk alone, setup checks on
       pd and gain (0.42 and -0.18 ns at the slow corner), and keeps g20 and g80, which the LEF
       does not have.
     - serious
     - ``flow/liberty.py`` writes the Liberty from the macro's own pin list and from OpenSTA runs
       on the routed sequencer: the arc from clk to ready and the clear arc from pd to ready at
       the slow and fast corners, no setup or hold check on pd or gain, no arc on the analog and
       supply pins, no g20 or g80.
     - tests that OpenSTA and Yosys read the Liberty, that OpenSTA reports both arcs at both
       corners, and that the pin lists of the Liberty, the LEF, the stub and the macro's cell agree
     - run: clk to ready 0.888 and 0.394 ns, pd to ready 0.760 and 0.372 ns (slow and fast, at
       0.2 ns input transition and 0.01 pF), with the test pin
   * - 37
     - The feedback block's x20 descent and the top plates of C20 and C80 are TopMetal1, so a
       supply strap on TopMetal1 across the block lands on x20 or x80, and one 2 um TopMetal2 wire
       of the SoC across C80 couples about 2 fF onto x80, 5 mV at out.
     - serious
     - The supply straps on TopMetal1 run over the OTA and the bias, off the feedback block and
       every MIM. The LEF blocks TopMetal2 over the feedback block, the gain switches, the OTA, the
       bias and the kick, and over the span from the feedback block to the OTA down to the bottom
       edge, where x20, x80, inn, iin and out run.
     - the lef check; tests that no TopMetal2 left open lies over x20, x80, inn or nz and that
       no supply strap lies over the feedback block or a MIM
     - run: the test first found inn's strap open in the gap between the feedback block and the
       OTA, which the last obstruction closes
   * - 38
     - Six bursts with the sequencer in transistors cost at least 23 CPU-minutes, against 15 to 20
       planned, with the rows already keeping 7.9 of 8 cores busy.
     - minor
     - Bursts at typ_1p20V_27C only, at both gains; ac runs at three corners; the bursts' rows
       come first in the macro's configuration, so they start first.
     - CI's phase times in the README and the datasheet
     - run: 20 min 54 s in a fresh clone of the macro's tree on the machine that set the budget
       (build and tests 112 s, the rows of lectia.toml 895 s, its faults 246 s); the same tree,
       commit 37a6b9e, took 34 min 53 s on the machine of finding 43 with other runs beside it
   * - 39
     - A diode cannot keep its V_DS near the output's. An equal copy of MN0 (4/2 um, V_GS 0.32 to
       0.44 V) with its output at the pin (vref less 3.5 mV, or 21 mV at 80 kOhm) reads -0.9 to
       -6.2 %, and a wide diode at low inversion +6.7 to +7.8 %, against a 3 % step row.
     - serious
     - The reference's drain is held at vref by an amplifier with gate loads only (vref and the
       pin), which drives the mirror gates; a replica of the unit output's switch in the
       reference's path matches the switch drop. The amplifier senses vref rather than iin, so
       that iin's excursions in wake-up and overload never reach the bias; iin's drop under vref,
       up to 3.5 mV (21 mV at 80 kOhm), is budgeted in the row.
     - test_current_error on lectia_test alone, at both ratios and both pin voltages, every
       corner; test_step_error at both gains
     - run: the block's copy error -0.43 to -0.68 % over the corners; the step error -0.15 to
       -0.29 % at 20 kOhm and -0.54 to -0.79 % at 80 kOhm, macro extracted, every corner
   * - 40
     - MN0 as drawn (8 um2) and an equal output give 2.1 % of sigma at typ_1p20V_27C and 2.5 % at
       slow_1p08V_m40C, and a 1/2 um quarter output up to 4 %, against 1 %.
     - serious
     - The device that carries ibias is the reference, 24/12 um (288 um2), with the unit output
       equal to it and the quarter output 6/12 um (72 um2) in one common-centroid row with
       dummies. MN1 in the bias block copies the same reference at 22.8/12 um, 5 % narrower
       because its drain sits at vbp, so vbp keeps its 10 uA within the mirror row's 5 %.
     - test_step_sigma at both gains, the block's sigma rows, mirror_copy
     - run: step sigma 0.39 and 0.51 % at typ_1p20V_27C, 0.46 and 0.62 % at slow_1p08V_m40C
       (20 and 80 kOhm); the block's sigma 0.41 % (unit) and 0.75 % (quarter) at
       slow_1p08V_m40C; mirror_copy -3.3 to +2.4 %
   * - 41
     - An off switch with its far end held at vss by a biased output in triode leaks 15.5 to
       19.4 nA at fast_1p32V_125C, +1.4 mV at out at 80 kOhm against 1 mV of offset.
     - serious
     - Each output is steered to vdd by a second NMOS while its select is low, so the off switch
       to iin has both ends at 0.3 V or more; in sleep the steering gates fall, the drains are
       held at vss and the outputs carry nothing.
     - test_leakage; offset_nominal and offset_nominal_high_gain
     - run: 0.006 nA at fast_1p32V_125C; offset_nominal -0.56 to +0.59 mV and
       offset_nominal_high_gain -0.58 to +0.61 mV over the corners
   * - 42
     - The benches' 10 MOhm across the ibias source takes 0.3 to 0.4 % of the current, a reversed
       I_t gives a step of the same size, and about seven more cells take the sleep current from
       1.72 to about 1.9 uA at fast_1p32V_125C.
     - minor
     - The step row takes I_t from a 0 V source at the ibias pin and compares the signed step.
       The sequencer's cells are counted from the routed netlist and chosen for their leakage in
       the sleep state; the test block's steering and hold devices are minimum NMOS.
     - test_step_error; powerdown_current and powerdown_current_test
     - run: the quarter output drawn at a half reads +97.1 to +98.3 %, the sign kept; 49 cells,
       sleep current 1.91 uA at fast_1p32V_125C with the test pin high
   * - 43
     - CI with the self-test current took 54 min 28 s in a fresh clone on 8 cores (build and
       tests 253 s, rows 2402 s, faults 610 s), against 25 minutes. The machine runs the tree
       before the self-test current about 1.5 to 1.7 times slower than the one that set the
       budget, and the self-test current added about 40 % of CPU time: the sequencer's 49 cells
       in every transistor-level transient, an eleventh pd run with the test pin high, and the
       step and change rows.
     - serious
     - Not fixed. The static benches now hold the selects through a stand-in of the sequencer
       (a dc run 33 s to 6 s), the step bench takes both gains in one run, and the pd run with
       the test pin high starts with the other long runs. No row, corner, sample count, level or
       load was eased. A sequencer with fewer cells would shorten the transients but draws more
       in sleep (design notes, section 1.34).
     - CI's phase times in the README and the datasheet
     - open: 54 min 28 s on commit 47874bf
   * - 44
     - Datasheet gave iin's drop as 3 mV (dc bench 3.52 mV) and the routed sequencer's pin
       capacitances as the pins'.
     - minor
     - 3.5 mV given; section 6.2 says what they count.
     - dc bench
     - run: 3.52 mV at slow_1p08V_125C, extracted, c43a8fb
