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
