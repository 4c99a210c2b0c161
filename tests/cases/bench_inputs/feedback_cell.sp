* ------------------------------------------------------------------------
* feedback_cell.sp  copy of cells/lectia_feedback.sp for the bench input tests
* ------------------------------------------------------------------------
.subckt lectia_feedback out x20 x80 vss

* ---- base gain, 20 kOhm
* 154.5 um at 2 um wide gives 20.0 kOhm at the typical sheet
xr20  x20  out  vss rppd w=2u l=154.5u b=0
* C20 1.50 pF puts the feedback zero near 5.3 MHz; bottom plate on out
xc20  x20  out  cap_cmim w=31.6u l=31.6u

* ---- second gain, 80 kOhm
* four units of R20 in series, so the two gains track in sheet and contacts
xr80a x80  r80a vss rppd w=2u l=154.5u b=0
xr80b r80a r80b vss rppd w=2u l=154.5u b=0
xr80c r80b r80c vss rppd w=2u l=154.5u b=0
xr80d r80c out  vss rppd w=2u l=154.5u b=0
* C80 0.44 pF trades the 80 kOhm loop's phase margin at fast_1p32V_125C against its
* bandwidth at slow_1p08V_m40C. Bottom plate on out.
xc80  x80  out  cap_cmim w=17.5u l=17.5u
.ends lectia_feedback
