* lectia_test loop gain of the reference's drain loop, 1 pF of line on ibias
* ------------------------------------------------------------------------
* test_loop.sp  phase margin of the drain loop, schematic copy opened
* ------------------------------------------------------------------------
* The loop runs inside the block, so the bench opens it in a schematic copy whose amplifier
* input has a port of its own (sim/open_loop.py). 1 MH from the pin holds the input's DC, and
* the test signal enters through 1 F.
.include $ROOT/build/bench/lectia_test_open.inc

vdd    vdd    0      {vdd}
vbench vbench 0      {vdd}
vhigh  high   0      {vdd}
vlow   low    0      0
vvref  vref   0      0.3

* ---- vbp from a copy of the bias block's PMOS unit at 10 uA
xmp0   vbp    vbp    vbench vbench sg13_lv_pmos w=11.2u l=0.7u ng=2 as=3.81p ad=2.13p ps=12.6u pd=0.76u
iunit  vbp    0      10u

* ---- pin current, the line to the SoC's source, and MN1's gate on nbias
iibias vbench ibias  10u
ribias ibias  0      10meg
cline  ibias  0      1p
xmn1   nb1    nbias  0 0 sg13_lv_nmos w=22.8u l=12u ng=4 as=6.04p ad=4.33p ps=13.5u pd=1.52u
vnb1   nb1    0      0.7

* ---- unit output on, into iin held near vref
vout   iin    0      0.298
lbreak ibias  sense  1e6
cbreak sense  inject 1
vinj   inject 0      dc 0 ac 1
xopen  vdd 0 ibias vref iin high low low nbias vbp sense lectia_test_open

* ---- the block itself at the same point, whose mirror gate the open copy must match at DC
iibias2 vbench ibias2 10u
ribias2 ibias2 0      10meg
vout2   iin2   0      0.298
xdut   vdd 0 ibias2 vref iin2 high low low nbias2 vbp lectia_test

.control
op
let gate_offset_mv = (v(nbias) - v(nbias2))*1000
print gate_offset_mv

ac dec 40 1k 1g
let loop = -v(ibias)/v(sense)
let loop_db = db(loop)
let phase = 180 + 180/pi*cph(loop)
meas ac low_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac pm_deg find phase when loop_db=0 fall=1
let crossover_mhz = crossover_hz/1e6
print crossover_mhz
.endc
.end
