* lectia self-test step at both gains
* ------------------------------------------------------------------------
* test_step.sp  out's step with the test current against I_t times the network
* ------------------------------------------------------------------------
.param iin_prog=5u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/seq_static.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/input_mirror.inc

* ---- reference, and the bias current through 0 V so that I_t is known
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k
iibias vbench isrc   10u
ribias isrc   0      10meg
vbias  isrc   ibias  0
.nodeset v(xdut.nbias)=0.35 v(ibias)=0.3

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.control
* KLU, as in the offset deck
option klu

* ---- each gain with the test current off, then on
* The pins are altered in place, which keeps the circuit. The measured input current is copied
* onto each network's copy, so the selected network's resistance at this corner is the copy's
* slope.
op
let supply = v(vdd)
let out_base = v(out)
let network_ohm = (v(copy) - v(cref))/i(vmeas)
alter vtests dc = $&supply
op
let test_ua = i(vbias)*1e6
let step_mv = (v(out) - op1.out_base)*1000
let step_error_pct = (step_mv/(test_ua*op1.network_ohm*1e-3) - 1)*100

* 1.25 uA of input at 80 kOhm, test current off and on
alter vtests dc = 0
alter vgains dc = $&op1.supply
alter iprog dc = 1.25u
op
let out_base = v(out)
let network_ohm = (v(copy80) - v(cref))/i(vmeas)
alter vtests dc = $&op1.supply
op
let test_high_gain_ua = 0.25*i(vbias)*1e6
let step_high_gain_mv = (v(out) - op3.out_base)*1000
let step_error_high_gain_pct = (step_high_gain_mv/(test_high_gain_ua*op3.network_ohm*1e-3) - 1)*100

* ---- both gains' figures into the last plot
let test_ua = op2.test_ua
let step_mv = op2.step_mv
let step_error_pct = op2.step_error_pct
print test_ua step_mv step_error_pct test_high_gain_ua step_high_gain_mv step_error_high_gain_pct
.endc
.end
