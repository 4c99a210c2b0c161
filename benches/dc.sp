* lectia dc transimpedance
.param iin_prog=12u
.include $ROOT/cells/lectia.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/seq_nodeset.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd clk vref ibias iin out ready lectia
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames

* ---- slope over 1 to 24 uA, taken by meas.dc against the measured current
dc iprog 0.5u 25.5u 0.02u
let iin = i(vmeas)
setscale iin
wrdata dc.dat v(out) v(copy)

* ---- output headroom and replica headroom at 25 uA
dc iprog 24u 28u 0.05u
let iin = i(vmeas)
meas dc out_25ua_v find v(out) when iin=25u
let gate_room = v(vdd) - v(xdut.xota.rtop)
meas dc m6d_gate_below_vdd_v find gate_room when iin=25u

* ---- nulling device against 1/(n gm6) at 12.5 uA
alter iprog dc = 12.5u
op
let rz_m6d_ohm = 1/@n.xdut.xota.xm6d.nsg13_lv_nmos[gds]
let rz_target_ohm = 1/(@n.xdut.xota.xm6.nsg13_lv_nmos[gm] + @n.xdut.xota.xm6.nsg13_lv_nmos[gmb])
print rz_m6d_ohm rz_target_ohm
.endc
.end
