===================
lectia design notes
===================

1 Design failures
=================

Each failure met while the first cut was brought up is listed below with its cause and fix.
The figures are from the schematic at the corner named, by ``signoff sim`` on the bench named.

1.1 Slope error and offset from a low first-stage gain
------------------------------------------------------

The first OTA had its pair at i_f 9 (20 um by 1 um) and a 6 um by 4 um mirror. The dc bench
read a slope error of -0.28 % and 5 mV of output offset at typ_1p20V_27C. The kit's NMOS has an
Early voltage of only about 2 V at 0.3 V of drain voltage, so the first stage gave a gain of 25,
and node 1 sat 120 mV above the mirror's gate. The pair was moved to i_f 3 (60 um by 1 um), the
mirror was given the current density of M6 so that its V_GS matches V_GS6, and M6 was widened to
i_f 7. The slope error fell to -0.19 % and the offset to 1 mV.

1.2 Phase margin lost to the mirror pole
----------------------------------------

With a 22 um by 4 um mirror the loop bench read 46 degrees at typ_1p20V_27C. The mirror's gate
capacitance of about 1.5 pF put its pole near 16 MHz, next to the 15 MHz crossover. The mirror
was shortened to 12 um by 2 um (24 um2 each), which moved the pole near 60 MHz and gave 56 degrees.

1.3 Phase margin at fast_1p32V_125C
-----------------------------------

With Cc = 0.8 pF, Cf = 1.0 pF and 160 uA in the second stage the loop bench read 53 degrees at
fast_1p32V_125C, where the feedback network's pole and zero lie closest to the crossover. Cc was
raised to 1.5 pF, Cf to 1.2 pF and M7 to 200 uA (the replica's share kept at one tenth). The
margin became 58 degrees there and 63 degrees at typ_1p20V_27C, and the bandwidth stayed above
6 MHz at every corner.

1.4 Wake-up slowed by a long kick
---------------------------------

The first kick pulled vbp down for about 150 ns through a 0.5 um by 1 um NMOS. The wake bench read
a settling time of 0.38 us at slow_1p08V_125C, against 0.14 us with the kick disabled, because
vbp reaches its bias within about 45 ns from the 10 uA mirror alone and the kick then held it up
to 0.2 V below, so M7 and the tail ran far above their currents until the pulse ended. The pulse
was cut to 20 to 70 ns over the corners (delay NMOS 6 um long) and the pull-down to about 10 uA
(0.3 um by 4 um). Settling became 0.11 us at typ_1p20V_27C and 0.15 us at slow_1p08V_125C.

1.5 Loop gain held near 51 dB by the NMOS Early voltage
-------------------------------------------------------

The loop bench read a DC loop gain of 50.7 dB at slow_1p08V_125C and 51.8 dB at fast_1p32V_125C,
and the dc bench a slope error of -0.27 % at fast_1p32V_125C. An operating point at 25 uA and
fast_1p32V_125C showed M6 with gm/gds of 27 (Early voltage near 2 V at 0.5 um) and M4 only 25 mV
from triode with gm/gds of 20, so each stage gave little more than 25. The kit's gm/ID tables
show that the LV NMOS stays under gm/gds of 42 even at 2 um, so longer devices could not close
the gap without a second pole far too low. M6 was given an NMOS cascode (Mc, at M6's width),
biased by a unit branch whose triode device M6b holds M6's drain near 0.2 V. The replica got the
same cascode (Mcr) so that M6r sees M6's drain voltage. The loop gain became 55 to 70 dB over
the corners and levels, and the worst slope error -0.136 % (fast_1p32V_125C).

1.6 Phase margin lost to the cascode and the mirror
---------------------------------------------------

With the cascode in place and the mirror still 12 um by 2 um, the loop bench read 55.7 degrees at
fast_1p32V_125C and 1 uA, against 58.2 degrees before. A larger Cc (1.8 pF) gave back only
1.2 degrees, because the crossover then moves into the dip of the feedback factor, and a
narrower M6d (64 um) only 1 degree. Two changes gave back the margin. Cf was raised to 1.5 pF,
which makes the feedback network's dip shallower (+4 degrees) and leaves the bandwidth at 4.9 MHz
at slow_1p08V_125C. The mirror was shortened to 1 um, which moves its pole-zero pair above
200 MHz (+3 degrees). The margin became 62.9 degrees at fast_1p32V_125C and at least 66 degrees
elsewhere on the schematic, and 61.4 degrees at fast_1p32V_125C with the core extracted.

1.7 Mirror geometry against systematic offset and matching
----------------------------------------------------------

A mirror at M6's length and density (4.3 um by 0.5 um) matched V_GS3 to V_GS6 at every corner
but raised the offset sigma from 0.87 mV to 3.0 mV at typ_1p20V_27C. At 1 um the width sets the
systematic offset: 6 um gave +0.74 mV at typ_1p20V_27C and +1.05 mV at slow_1p08V_m40C, 5 um gave
+0.21 mV and +0.61 mV, and at 1.5 um a 5.8 um width gave +0.10 mV and -0.88 mV with a sigma of
1.18 mV but 1.1 degrees less margin. The 5 um by 1 um mirror was kept (offset sigma 1.63 mV at
typ_1p20V_27C with the core extracted, 2.01 mV after the change of section 1.9, within the
specification's 4 mV), since the phase margin is the tighter row.

1.8 Tracking of M6d over temperature
------------------------------------

R(M6d) times n gm6 read 0.78 at fast_1p32V_125C and 1.06 at slow_1p08V_m40C with the first
replica, a spread of a factor of 1.36 over the corners. The dc bench reads the ratio at 12.5 uA
(rz_tracking, 0.9 to 1.1). Four attempts were made.

1. The cascoded replica, with M6r, Mcr and MB at M6's current density at mid-scale (8.5 um).
   The hot corners rose (0.91 at fast_1p32V_125C with M6d at 80 um), but the spread stayed 1.37,
   with 1.32 at slow_1p08V_m40C.
2. MB and M6d at 1 um (17 um and 160 um): the spread grew to 1.47 (1.06 to 1.56). MB alone at
   0.75 or 1 um moved the ratio to between 1.17 and 3.84, because its threshold then differs
   from that of M6d at 0.5 um.
3. M6d at 85 um to centre the spread: 0.906 at fast_1p32V_125C and 1.246 at slow_1p08V_m40C.
4. The cause was found by holding MB's drain 0.25 V below its gate with an ideal source at
   slow_1p08V_m40C, which moved the ratio from 1.246 to 1.045. MB, as a diode, sits at
   V_DS = V_GS_B (0.46 V there, against 0.28 V at fast_1p32V_125C), and the drain-induced
   lowering of its threshold sets rtop too low for M6d, which conducts at zero drain voltage.
   Tying the bulks of MB and M6d to their sources changed the spread only from 1.37 to 1.28, so
   body effect is the smaller part. An NMOS cascode Mbc with its gate on vdd now holds MB's
   drain at vdd minus V_GS when that is lower than rtop, which is the case at 1.08 V and -40 C.
   With M6d at 82.4 um the ratio reads 0.923 to 1.057 over the five corners, extracted.

The cascode acts only where vdd minus V_GS of Mbc falls below rtop. At slow transistors with
1.32 V and -40 C the ratio first read 1.105 to 1.116, which section 1.9 brings to 1.08 to 1.09. A
gate for Mbc referred to rtop instead of vdd would have to stand about 0.25 V above rtop, which
sits only 0.18 V under vdd at slow_1p08V_m40C, so vdd is the only such gate that works at the
low supply.

1.9 Slope margin and tracking at the crossing corners
-----------------------------------------------------

The first run of the crossing corners met every limit of the specification but missed two rows
of the project's own. With fast transistors at 1.08 V and 125 C the slope error read -0.156 %
against +-0.15 %, because M7 at 0.5 um has the lowest output resistance where its drain voltage
is smallest. With slow transistors at 1.32 V and -40 C R(M6d) times n gm6 read 1.116, where Mbc
no longer limits MB's drain voltage. Every PMOS current source (the bias unit MP0, M5, M7, M8 and
M9) was moved to 0.7 um at the same W/L, so the mirror ratios stay as they were. The slope error
became -0.146 % and the ratio 1.092 at those corners, with the phase margin unchanged (61.2
degrees at fast_1p32V_125C, extracted). The ramp bench then stopped on a too-small timestep at
slow_1p08V_m40C, 0.17 us into the count; a relative tolerance of 1e-4 lets it finish there.

1.10 Model operating point at zero supply
-----------------------------------------

The first build of ``model/lectia.va`` gave no operating point, with every node reported as nan.
The smooth threshold on pd divided by a width proportional to V(vdd, vss), which is zero at the
first Newton step, when every node starts at 0 V. The width now uses the supply floored at 0.1 V.

1.11 Model output at release
----------------------------

The first model placed its stage variables around vref, so at release the output jumped to 0.3 V
within the wake constant, while the transistors' output slews up from vss over about 30 ns. The
wake fit then pressed the wake constant to its 1 ns bound and still missed the output's rise by
60 mV rms at typ_1p20V_27C. The stage variables are now output voltages to vss, held at vss in
sleep, and the input pair's linear range (vlin), which sets the slew rate, is fitted together with
the wake constant. The rise is matched to 11 mV rms there.

1.12 One A0 for two output currents
-----------------------------------

Fitting one A0, p1, p2 and zero to the OTA's gain at 1 and 24 uA together missed by 5.4 % rms at
fast_1p32V_125C, above the fit's 5 % bound, because A0 there is 20 % lower at 24 uA. The output
current changes M7's and M6's output resistance, which moves A0 and p1 together and leaves the
gain-bandwidth product in place. Each sweep now keeps its own A0 while they share the
gain-bandwidth product, p2 and the zero, and the model takes the geometric mean of the two A0. The
fit misses by 0.3 to 0.7 % rms at the five corners.

1.13 A fit that stopped the bench
---------------------------------

The model bench first stopped with an error when the two-pole fit of the OTA's gain missed by more
than 5 % rms. Under the planted fault that narrows the bias unit, the OTA runs at about seven
times its current, the fit missed by 8.7 % at fast_1p32V_125C, and that corner gave no figure, so
the fault's row could not be judged. The miss is now printed as a figure and held by the row
model_gain_fit, and every other figure is still printed.

1.14 Timestep in the model bench's wake-up with the routed sequencer
--------------------------------------------------------------------

With the routed sequencer in its wake-up deck, the model bench stopped at fast_1p32V_125C on a
too-small timestep at a rising clock edge 0.83 us into the count. The routed netlist had run only
in sleep (pd bench) and at the typical corner (iq bench) before. A relative tolerance of 1e-4, as
in the ramp bench, let the deck finish at every corner, but the sequencer's transistors then took
about 3.5 minutes a corner, and the planted fault that reruns the bench at five corners made the
whole sign-off run 24 minutes long. The deck now runs 2.0 us instead of 4.1 us. The sleep
current is taken 0.2 us after the operating point, the 0.8 us burst ends in the count, and the
relative tolerance is 3e-4, which still finishes at every corner, with and without the fault. The
sleep current at fast_1p32V_125C moved from 1.602 to 1.601 uA, and the active current, now taken
in the count, is 1.6 % higher than after ready.

1.15 Second gain's phase margin with half of Cc switched out
------------------------------------------------------------

The 80 kOhm loop was first closed with Cc halved (two 0.75 pF halves) and C80 at 17 um square
(about 0.43 pF), with 10 um force and 4 um sense switches. The loop bench read 52.6 degrees at
fast_1p32V_125C on the schematic, against 61.8 degrees at the base gain. The 80 kOhm network's
pole and zero, near 1.2 MHz and 4.4 MHz there, still take about 15 degrees at the 11 MHz
crossover, and the 1 pF line sets the pole. A larger C80 moved the zero down but cost bandwidth
at slow_1p08V_m40C (19 um gave 58 degrees and 3.95 MHz), and a Cc split of 0.66 pF and 0.84 pF
gained only 0.5 degrees.

1.16 Second gain's phase margin on the extracted core
-----------------------------------------------------

With C80 at 18.3 um square and Cc split 0.66 pF and 0.84 pF, the schematic gave 56.0 degrees at
fast_1p32V_125C and 4.16 MHz at slow_1p08V_m40C, but the extracted core read 53.8 degrees. The
80 kOhm force switch was narrowed to 0.5 um, where its resistance isolates the 1 pF line from x80
above about 100 MHz, and C80 was set to 17.5 um square. The extracted core then read 56.8 degrees
and 4.31 MHz, but the switch reached 6.5 kOhm at slow_1p08V_m40C and held the pin iin 41 mV under
vref at 6.25 uA. A 4 um switch in series with a 2.4 kOhm rppd now gives the same isolation with a
drop of 14 to 21 mV over the corners, and the extracted core reads 57.0 degrees at
fast_1p32V_125C and 4.60 MHz at slow_1p08V_m40C.

1.17 Nodesets lost in gmin stepping
-----------------------------------

The static benches need the select register at the pin's level, but no clock edge loads it at DC.
Nodesets on the register's output, and then on its latch nodes, were lost when the operating point
fell back to gmin stepping, and the dc bench at the second gain read -75 % (the base gain). A 1 kOhm
pull from the bench onto the latch node, generated from the gate netlist, now sets the state and
carries no current once the latch holds it. The include must be regenerated whenever the
sequencer's netlist is, since the register's instance name changes with the RTL. A stale include
pulled a count register instead, which left the select low at four corners.

1.18 The gain bench's input window
----------------------------------

The gain bench ended a change's window where the measured input current moved by 1 uA. The line
capacitance makes the measured current jump at every gain change, so each window closed 65 ns
after its change. The bench now records the programmed current, as the overload bench does.

1.19 Timestep in the shortened gain bench
------------------------------------------

To save run time the gain bench was shortened: the reference and bias held on through a 0.1 us
sleep, the changes 0.6 us earlier and a 2 ns step limit. It stopped on a too-small timestep at
three corners (slow_1p08V_125C at 0.125 us, fast_1p32V_m40C at 0.965 us and slow_1p08V_m40C at
1.925 us), with or without the bench's resistor copies. The bench went back to the switched
reference and bias, release at 0.7 us and a 1 ns step limit, which ran at every corner in two
whole runs.

1.20 Tracking at the second gain after the split
------------------------------------------------

With the nulling device split into M6d1 (7 of 16 fingers) and M6d2 (9 of 16), the dc bench on the
extracted core read n gm6 R1 C1 / Cc at 1.119 at typ_1p20V_27C and 1.132 at fast_1p32V_m40C at the
second gain, against 1.049 and 1.068 at the base gain. Two causes added up. The fingers gave
M6d1 0.4375 of the width against Cc1's 0.442 share of the capacitance, 1 % high. The larger part is
the operating point. The replica sets R(M6d) for M6 at its zero-load current (200 uA), and at
mid-scale M6 carries 187.5 uA at the base gain but 197 uA at the second. M6's higher current
raises gm6 by 2.8 % and node 1 by about 2.5 mV, which takes 3.8 % off M6d's small overdrive, so
the ratio rises about 1.4 % for each % of M6's current. No single width put both gains inside
0.9 to 1.1 at every corner (0.916 to 1.132). The widths now follow the capacitor shares (36.4 and
46.0 um), and Mt, 2.2 um or 6 % of M6d1, joins Cc1's branch at the second gain only, with its gate
switched from the replica top as M6d2's is. The ratios now read 0.922 to 1.059 at the base gain
and 0.929 to 1.066 at the second gain over the five corners (section 1.24 widened Mt since).

1.21 A slip the gain switch layout cannot draw
----------------------------------------------

The planted fault sense_switch_on_force_side moved the base gain's sense switch onto the pin iin in
the gain switch cell. Once that block was drawn from its cell, its layout script refused the
slipped cell, since the sense switch's two strips then both fall on the inner track row, 0.17 um
apart where Metal2 needs 0.21 um. The same slip, the loop sensing on the force side of the network,
is now planted in the top-level wiring, where the OTA's inverting input is joined to iin instead of
inn. The dc bench reads +0.47 % at slow_1p08V_m40C against the 0.15 % of the project's own row.

1.22 Mismatch samples without an operating point
------------------------------------------------

With the three blocks of the signal path extracted, the offset bench found no operating point for
one mismatch sample at slow_1p08V_m40C (sample 27), and gmin and source stepping both failed.
Leaving out the bench's resistor copies, which no figure of that bench reads, moved the failure to
sample 20. A 1 TOhm shunt on every node and ngspice's KLU solver each found the operating point,
and gave the same output within 0.2 uV. The bench now runs its operating point with KLU and
without the copies, which takes all 60 samples through, and the 64 runs of a corner pair take
38 s on five threads against 200 s before.

1.23 A longer step limit in the pd bench's burst
------------------------------------------------

Nothing in the pd bench is read before its last two clock cycles, so its step limit was raised
from 1 ns to 5 ns, with a 0.5 ns breakpoint grid through the two measured cycles. The sleep
current at fast_1p32V_125C stayed at 1.7157 uA and the run took 17 % fewer iterations, but at
slow_1p08V_m40C with the gain pin high the run stopped on a too-small timestep 0.37 us after
release, in the burst. A limit of 10 or 20 ns gave no fewer iterations than 5 ns, since the
clock's edges set the step through most of the sleep. The bench is back at 1 ns, and runs with
KLU, which took 23 % off each run with the same figures.

1.24 The second gain's tracking at a crossing corner
----------------------------------------------------

With Mt at 2.2 um the crossing run read n gm6 R1 C1 / Cc at the second gain at 1.109 with slow
transistors and fast passives at 1.32 V and -40 C, against 0.914 with fast transistors and slow
passives at 1.08 V and 125 C, so the spread just fitted inside 0.9 to 1.1 but sat high. Mt was
widened to 2.7 um (7.4 % of M6d1), which takes about 1.2 % off every second-gain ratio and none
off the base gain's. The crossings now read 0.902 to 1.094 at the second gain, and the five
corners 0.917 to 1.052.

1.25 The kick's pulse width over the corners
--------------------------------------------

The kick's own row holds the one-shot's width at vdd/2 between 20 and 70 ns. Its delay node was
discharged by a long NMOS (0.3/6 um) from a 0.38 pF MIM, and drawn and extracted it read 70.65 ns
at slow_1p08V_125C and 19.69 ns at fast_1p32V_m40C (67.7 and 18.8 ns on the schematic). The NMOS's
current spreads 3.6 times over the corners, with mobility and overdrive, while the window allows
3.5, so no size of the capacitor or the device could centre it. A first floorplan with every spine
at the right edge carried 45.7 fF of wiring and read 21.0 to 75.6 ns, and spines over their own
devices cut the wiring to 25.2 fF (19.7 to 70.7 ns). The delay node now discharges through a folded
rppd of 270 um at 0.5 um (about 140 kOhm) and a short switch, so the width follows the resistor and
the MIM, which spread far less: 34.5 to 53.4 ns on the schematic, 35.9 to 57.2 ns drawn and
extracted. The wake rows hold at every corner with the longer typical pulse.

1.26 The bias mirror's copy of 10 uA
------------------------------------

The bias block's own row compares the current that MN1 copies into the PMOS unit with the 10 uA at
the ibias pin. It reads +3.5 % at slow_1p08V_m40C and up to +16.2 % at fast_1p32V_m40C, drawn and on
the schematic alike. MN1's drain sits at vbp, 0.55 to 0.95 V, while MN0's sits at its own V_GS,
0.32 to 0.44 V, and MN1's output conductance is about 2.6 uS at this bias. Longer devices
were tried on the schematic: 8/4 um gave +8.8 % (typ) and +14.3 % (fast_1p32V_m40C), 16/8 um
+7.9 % and +12.5 %. The OTA's currents scale with the copy, and every row of both gains is met with
it, so the circuit was not changed at first. MN1 now copies from the self-test block's reference
(section 1.31), 24/12 um with its drain held at 0.3 V, through a switch in its drain, so its gate
stays on the reference in sleep. At the reference's width the copy read +3.3 to +9.2 % on the
schematic, since MN1's drain still sits at vbp. MN1 is drawn 5 % narrower (22.8/12 um), which
reads -3.3 to +2.4 %.

1.27 The sequencer's supply grid on its own die
-----------------------------------------------

With one Metal5 stripe for each supply and Metal1 followpins alone, the flow's grid generator first
refused the stripes' total width (PDN-0185), and with the spacing set from the grid's own 37.8 um
it stopped on the inner rows' followpins, which reached no stripe (PDN-0179). Two pairs of Metal4
stripes now join the rows to the Metal5 stripes. The slack rows hold at both corners.

1.28 The macro's first DRC and LVS
----------------------------------

The first macro failed DRC three times and LVS once. The pdi and pdb straps from the pd buffer
turned down in one column, so their via pads stood 0.2 um apart on Metal2 and Metal3 (M2.b and
M3.b); their turns are now 0.8 um apart. The out pin jogged 0.5 um off its via and left a
0.18 um notch (M2.b); the pin now lies on the grid under the strap. The pd buffer was placed by a
fixed offset, so the stack meant for its vdd rail stood above it (M1.d) and LVS found its N-well
on no supply; the buffer is now placed from the sequencer's vdd stripe. LVS also matched the
sequencer's nets badly, because the routed netlist came from the route before the die changed;
``make`` now rebuilds it with the flow.

1.29 TopMetal2 left open over inn
---------------------------------

The LEF first blocked TopMetal2 over each sensitive block alone. The test that follows x20, x80, inn
and nz through KLayout's connectivity of the GDS found inn's strap open in the 6 um gap between the
feedback block and the OTA. The obstruction now spans from the feedback block to the OTA and down
to the bottom edge.

1.30 A kit module lost while two layout scripts started together
----------------------------------------------------------------

Two CI runs failed one fault's build: the OTA's and the bias block's layout scripts, started side
by side by two faults, each loaded the kit's PCell library, and one of them stopped on a kit
module that it could not find (SVaricap_code.py in one run, ptap1_code.py in the other). The
library preprocesses each module into one fixed file name in the temporary folder, loads it and
removes it, so the second script found the file gone. Writing no bytecode into the kit, tried
first, did not help. Each layout script now loads the library with a temporary folder of its own,
and twelve scripts started together all finished.

1.31 The self-test current's copy error
---------------------------------------

The first test block had its reference (20/8 um) directly at the ibias pin, held at vref by the
amplifier, while each output reaches iin through its steering switch (2/0.13 um for the unit
output). The switch drop at 10 uA and iin's level below vref added up to -0.54 % at the base
gain's pin voltage and -1.16 % at the second gain's, at slow_1p08V_m40C on the schematic, against
1 %. A replica of the unit output's switch, always on, now stands in the reference's path, so the
drops match by construction, and the worst case became -0.75 %. A mismatch run of 30 samples then
gave 0.93 % of sigma for the quarter output (5/8 um, 40 um2), too close to the step row's 1 %. The
devices are now 24/12 and 6/12 um (288 and 72 um2), at 0.65 %.

1.32 The test block's drain loop with a line on ibias
-----------------------------------------------------

The reference and the amplifier form a two-stage loop whose second pole is the ibias pin. With a
0.6 pF Miller capacitor and 0.6 uA of tail it had 67 degrees of phase margin with the pin bare, but
46 degrees at fast_1p32V_125C with 1 pF of line on ibias, and the larger 24/12 um devices took it
lower. A 30 x 30 um capacitor (about 1.35 pF) and 0.45 uA of tail give at least 72 degrees bare and
58 degrees with 1 pF. The datasheet limits the line on ibias to 1 pF.

1.33 A dead operating point of the reference
--------------------------------------------

The amplifier's tail comes from vbp, and vbp from MN1, whose gate the amplifier drives, so the bias
block's own bench first found the state with no current anywhere and the pin at its source's
compliance (-99.9 % copy error). A weak NMOS from vdd to the mirror gates, with its gate on the pin,
now starts the loop: it conducts only when the pin rises well above the mirror gates' level. The
macro's ac bench then found no operating point at all at slow_1p08V_m40C with gmin and source
stepping, and the static benches now start the mirror gate and the pin at their working levels
with a nodeset.

1.34 The sequencer's test path in sleep
---------------------------------------

The test path adds three registers and the selects' gates, and every cell leaks in sleep. With the
flow's default cell choice the routed sequencer had 42 cells and drew 1.535 uA at fast_1p32V_125C
with pd high and the clock running, against 1.185 uA without the test path, which took most of
the 0.28 uA of room under the 2 uA sleep row. Synthesis and the flow now leave out mux2, nand2b
and xor2, which leak 25 to 47 nA each in the sleep state, and hold the clock tree to buf_1. The
routed netlist has 49 cells and draws 1.438 uA, and the macro 1.90 uA.

1.35 The test amplifier's tail left floating in sleep
-----------------------------------------------------

The first pd run with the test block found one node between the rails after 10 us of sleep, the
amplifier's tail at 0.17 V, held by nothing once vbp rises to vdd and both input gates fall to
vss. A minimum NMOS on pdi now holds the tail at vss, which keeps the pair off.

1.36 The static benches' operating points
-----------------------------------------

The step bench needs four operating points a run (each gain with the test current off and on),
and its sigma rows 30 samples at two corners. With the sequencer's gate netlist each operating
point took about 4 s, nine tenths of it in the 49 cells, which would have added about 17
CPU-minutes to CI. The static benches (dc, ac, noise, offset, overload and the step bench), where no clock
runs and the sequencer only holds its selects, now take a stand-in that drives the selects from
the pins as the select registers would hold them. It gave the same figures to the last printed
digit in the dc, ac, noise, offset, overload and step benches at typ_1p20V_27C, in a fifth of the
time (dc: 6 and 9 s against 33 and 42 s a run). The logic bench, the change bench and the
transient benches run the sequencer itself.

1.37 The mirror gates left at 85 mV in sleep
--------------------------------------------

The first whole run with the test block missed sleep_nodes_held at slow_1p08V_m40C at both gains:
after 10 us of sleep with the bias current off, nbias, the reference's drain and a node inside the
replica switch sat at 85 mV. In sleep the reference is a diode, so that a bias current that is on
before release charges nbias, and with the bias off the diode's own current, at -40 C, drains
nbias and its 1.35 pF Miller capacitor too slowly. A weak NMOS (0.15/4 um) on pdi now pulls nbias
to vss in sleep. It stands in the bias block, since in the test block it lengthened the device
band and moved the Miller capacitor under the macro's supply straps.

1.38 The crossings after the self-test current
----------------------------------------------

The crossing run on commit 47874bf (``make crossings`` with the dc, ac, loop, offset, wake, test
step and test change benches, outside CI) found rows that held at the crossings before the bias was
copied from the self-test block's reference. The tracking ratios read 0.893, 0.896 and 0.898 with
fast transistors and slow passives at 1.08 V and 125 C and 1.104 at the second gain with slow
transistors and fast passives at 1.32 V and -40 C, and the slope error -0.155 % with fast
transistors and passives at 1.08 V and 125 C. The vbp copy now runs within -3.3 to +2.4 % of
10 uA instead of +3.5 to +16.2 %, which moves M6's current against the replica's at the corners
where the nulling device's margin was smallest. The ac bench at the second gain found no operating
point with slow transistors and slow passives at 1.32 V and -40 C, and the step error at the base
gain read +9.4 % with slow transistors and fast passives at 1.32 V and -40 C, against -0.12 to
-0.33 % at every other crossing; neither cause has been found. None of these is mended yet, and
each stands in the crossing table.

