=====================
lectia design review
=====================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it, and reviewed a
second time by reading the plan against the specification. Each finding is listed below with its
failing case, severity, fix and the test or run that covers it. The status column says whether
that run has been made on the current design, and where.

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
     - supply-ramp run and the Icarus reset test
     - still to run
   * - 8
     - The rows held on extracted transistors (transimpedance, bandwidth, phase margin) are
       judged on the schematic in a configuration of kind models, so drawn wiring on node 1 and
       the M6d gate could lower the margin without any row failing, and DRC or LVS errors of the
       core would not be gated.
     - serious
     - The drawn lectia_ota gets a configuration of kind analog that requires DRC and LVS and runs
       dc, ac and loop at every corner with the extracted core inside the TIA; the model's
       bandwidth is compared with that result.
     - analog configuration of the drawn OTA
     - still to run; the layout is not drawn yet and stands on the pending list
   * - 9
     - The pd bench runs the synthesised netlist, but the flow later adds port, clock and hold
       buffers. One buffer between the clk pin and the clock gate would draw about 1.3 uA at
       50 MHz in sleep while the pd row still read the synthesised figure.
     - serious
     - The flow must place nothing between the clk pin and the clock gate, and the pd and iq
       benches must run the routed netlist from the flow with its clock tree and every inserted
       buffer.
     - pd and iq benches on the routed netlist
     - still to run; the flow is not built yet and stands on the pending list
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
