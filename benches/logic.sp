* lectia sequencer self-check around the Verilog-A model
.param vdd=1.2
.include $ROOT/model/params/typ_1p20V_27C.inc
.include $ROOT/model/lectia_model.sp
.include $ROOT/sim/lectia_seq_cosim.sp

* ---- clk, pd, gain, test, iin_prog and the run's length, written into the run folder by meas.logic
.include logic_stimulus.inc

* ---- supply and reference
vdd    vdd    0      {vdd}
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k

* The model has no bias input, so ibias only sees the bench's 10 MOhm.
ribias ibias  0      10meg

* ---- input current drawn out of iin through the line
iline  iin    0      {iin_prog}
rline  iin    0      10meg
cline  iin    0      1p

* ---- pins through 100 Ohm
rclk   clks   clk    100
rpd    pds    pd     100
rgain  gains  gain   100
rtest  tests  test   100

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia_model
cload  out    0      2p

.control
pre_osdi $ROOT/build/model/lectia.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(gain) v(test) v(out) v(ready) v(xdut.g20) v(xdut.g80) v(xdut.t20) v(xdut.t80) v(vdd)
tran 0.1n $&stop 0 1n
wrdata logic.dat v(clk) v(pd) v(gain) v(test) v(out) v(ready) v(xdut.g20) v(xdut.g80) v(xdut.t20) v(xdut.t80) v(vdd)
.endc
.end
