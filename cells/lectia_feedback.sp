* ------------------------------------------------------------------------
* lectia_feedback.sp  feedback resistor and capacitor of the TIA
* ------------------------------------------------------------------------
.subckt lectia_feedback out inn vss
* 154.5 um at 2 um wide gives 20.0 kOhm at the typical sheet
xrf   inn  out  vss rppd w=2u l=154.5u b=0
* Cf 1.2 pF puts the feedback zero near 6.6 MHz; bottom plate on out
xcf   inn  out  cap_cmim w=31.6u l=31.6u
.ends lectia_feedback
