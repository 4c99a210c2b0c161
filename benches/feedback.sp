* lectia_feedback admittance at 5 MHz, extracted block against its schematic
* ------------------------------------------------------------------------
* Each case drives out with 1 V of AC from 0.55 V and holds the measured network's end at
* vref (0.3 V) through a source whose current is the transadmittance Y. The other network's
* end is held at vref too ("held") or left open, as it floats with its switches off. The block
* is lectia_feedback (signoff supplies its extracted netlist) and beside it the schematic's
* copy, renamed by sim/bench_inputs.py so that signoff keeps it.
* Figure per case: |Y_extracted - Y_schematic| / (2 pi 5 MHz) in fF, all under one name.
* ------------------------------------------------------------------------
.include $ROOT/build/bench/lectia_feedback_schematic.inc

.param fb_out=0.55 fb_end=0.3

* ---- R20 network, x80 held: y20_held
vo1e  o1e  0  dc {fb_out} ac 1
vm1e  a1e  0  dc {fb_end}
vh1e  b1e  0  dc {fb_end}
xe1   o1e a1e b1e 0  lectia_feedback
vo1s  o1s  0  dc {fb_out} ac 1
vm1s  a1s  0  dc {fb_end}
vh1s  b1s  0  dc {fb_end}
xs1   o1s a1s b1s 0  lectia_feedback_schematic

* ---- R20 network, x80 open: y20_open
vo2e  o2e  0  dc {fb_out} ac 1
vm2e  a2e  0  dc {fb_end}
xe2   o2e a2e b2e 0  lectia_feedback
vo2s  o2s  0  dc {fb_out} ac 1
vm2s  a2s  0  dc {fb_end}
xs2   o2s a2s b2s 0  lectia_feedback_schematic

* ---- R80 network, x20 held: y80_held
vo3e  o3e  0  dc {fb_out} ac 1
vm3e  a3e  0  dc {fb_end}
vh3e  b3e  0  dc {fb_end}
xe3   o3e b3e a3e 0  lectia_feedback
vo3s  o3s  0  dc {fb_out} ac 1
vm3s  a3s  0  dc {fb_end}
vh3s  b3s  0  dc {fb_end}
xs3   o3s b3s a3s 0  lectia_feedback_schematic

* ---- R80 network, x20 open: y80_open
vo4e  o4e  0  dc {fb_out} ac 1
vm4e  a4e  0  dc {fb_end}
xe4   o4e b4e a4e 0  lectia_feedback
vo4s  o4s  0  dc {fb_out} ac 1
vm4s  a4s  0  dc {fb_end}
xs4   o4s b4s a4s 0  lectia_feedback_schematic

.control
ac lin 1 5meg 5meg
let omega = 2*pi*5e6

* ---- transadmittance of each case, extracted (e) and schematic (s)
let y20_held_e = i(vm1e)
let y20_held_s = i(vm1s)
let y20_open_e = i(vm2e)
let y20_open_s = i(vm2s)
let y80_held_e = i(vm3e)
let y80_held_s = i(vm3s)
let y80_open_e = i(vm4e)
let y80_open_s = i(vm4s)

* ---- the row: every case under one name
let admittance_miss_ff = mag(y20_held_e - y20_held_s)/omega*1e15
print admittance_miss_ff
let admittance_miss_ff = mag(y20_open_e - y20_open_s)/omega*1e15
print admittance_miss_ff
let admittance_miss_ff = mag(y80_held_e - y80_held_s)/omega*1e15
print admittance_miss_ff
let admittance_miss_ff = mag(y80_open_e - y80_open_s)/omega*1e15
print admittance_miss_ff

* ---- for the record: each case's miss, and the extracted block's C = Im(Y)/omega and
* R = 1/Re(Y), then the schematic's
let miss_y20_held_ff = mag(y20_held_e - y20_held_s)/omega*1e15
let miss_y20_open_ff = mag(y20_open_e - y20_open_s)/omega*1e15
let miss_y80_held_ff = mag(y80_held_e - y80_held_s)/omega*1e15
let miss_y80_open_ff = mag(y80_open_e - y80_open_s)/omega*1e15
print miss_y20_held_ff miss_y20_open_ff miss_y80_held_ff miss_y80_open_ff
let c_y20_held_ff = imag(y20_held_e)/omega*1e15
let c_y20_open_ff = imag(y20_open_e)/omega*1e15
let c_y80_held_ff = imag(y80_held_e)/omega*1e15
let c_y80_open_ff = imag(y80_open_e)/omega*1e15
print c_y20_held_ff c_y20_open_ff c_y80_held_ff c_y80_open_ff
let r_y20_held_kohm = 1/real(y20_held_e)/1e3
let r_y20_open_kohm = 1/real(y20_open_e)/1e3
let r_y80_held_kohm = 1/real(y80_held_e)/1e3
let r_y80_open_kohm = 1/real(y80_open_e)/1e3
print r_y20_held_kohm r_y20_open_kohm r_y80_held_kohm r_y80_open_kohm
let c_schematic_y20_held_ff = imag(y20_held_s)/omega*1e15
let c_schematic_y20_open_ff = imag(y20_open_s)/omega*1e15
let c_schematic_y80_held_ff = imag(y80_held_s)/omega*1e15
let c_schematic_y80_open_ff = imag(y80_open_s)/omega*1e15
print c_schematic_y20_held_ff c_schematic_y20_open_ff c_schematic_y80_held_ff c_schematic_y80_open_ff
.endc
.end
