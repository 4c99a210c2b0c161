* lectia dc transimpedance at the selected gain
.param iin_prog=12u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/seq_static.inc
.include $ROOT/build/bench/m6_twin.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- sweep, full scale and mid-scale of the selected gain
.param full={gain_high > 0.5 ? 6.25u : 25u}
.csparam high={gain_high}
.csparam sweep_start={0.02*full}
.csparam sweep_stop={1.1*full}
.csparam sweep_step={0.0008*full}
.csparam top_start={0.96*full}
.csparam top_stop={1.12*full}
.csparam top_step={0.002*full}
.csparam full_scale={full}
.csparam mid_scale={0.5*full}

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

* ---- twins of M6 and of the Miller halves, and a test current into each branch's node
etwing twing  0      xdut.xota.n1 0 1
etwind twind  0      xdut.xota.nc 0 1
xm6twin twind twing 0 0 m6_twin
vcc1   tcc1   0      dc 0 ac 1
vcc2   tcc2   0      dc 0 ac 1
xmiller tcc1 tcc2 0  miller_twin
itest1 0      xdut.xota.nz  dc 0 ac 1
itest2 0      xdut.xota.nz2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* ---- slope over the gain's range, taken by meas.dc against the measured current
dc iprog $&sweep_start $&sweep_stop $&sweep_step
let iin = i(vmeas)
setscale iin
let copy_selected = v(copy)*(1 - high) + v(copy80)*high
if high > 0.5
  wrdata dc_high.dat v(out) copy_selected
else
  wrdata dc.dat v(out) copy_selected
end

* ---- output headroom, replica headroom and the pin's drop under vref at full scale
dc iprog $&top_start $&top_stop $&top_step
let iin = i(vmeas)
meas dc out_full_v find v(out) when iin=$&full_scale
let gate_room = v(vdd) - v(xdut.xota.rtop)
meas dc m6d_gate_below_vdd_v find gate_room when iin=$&full_scale
let pin_drop = (v(vref) - v(line))*1000
meas dc pin_drop_mv find pin_drop when iin=$&full_scale

* ---- nulling device against 1/(n gm6) at mid-scale, branch by branch
* The core may be extracted, where devices have no names to probe. Each branch's R comes from a
* test current into its own node at 10 Hz, where the Miller capacitors are open, n gm6 from a
* twin of M6 held at the core's own node-1 and cascode-node voltages, and each half's share of
* Cc from twins of both halves. n gm6 R_i C_i / Cc is 1 where the branch tracks M6.
alter iprog dc = $&mid_scale
ac lin 1 10 10
let rz_target_ohm = 1/(@n.xm6twin.xm6.nsg13_lv_nmos[gm] + @n.xm6twin.xm6.nsg13_lv_nmos[gmb])
let share_cc1 = imag(i(vcc1))/(imag(i(vcc1)) + imag(i(vcc2)))
let rz_m6d1_ohm = real(v(xdut.xota.nz) - v(xdut.xota.n1))
let rz_ratio = rz_m6d1_ohm/rz_target_ohm*share_cc1
print rz_target_ohm share_cc1 rz_m6d1_ohm rz_ratio

* Cc2's branch is in the loop at the base gain alone.
if high < 0.5
  alter @itest1[acmag] = 0
  alter @itest2[acmag] = 1
  ac lin 1 10 10
  let target = 1/(@n.xm6twin.xm6.nsg13_lv_nmos[gm] + @n.xm6twin.xm6.nsg13_lv_nmos[gmb])
  let share_cc2 = imag(i(vcc2))/(imag(i(vcc1)) + imag(i(vcc2)))
  let rz_m6d2_ohm = real(v(xdut.xota.nz2) - v(xdut.xota.n1))
  let rz_ratio_cc2 = rz_m6d2_ohm/target*share_cc2
  print rz_m6d2_ohm rz_ratio_cc2
end
.endc
.end
