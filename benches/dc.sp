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

* ---- twin of M6 and the test current into nz
etwing twing  0      xdut.xota.n1 0 1
etwind twind  0      xdut.xota.nc 0 1
xm6twin twind twing 0 0 sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=16.7u pd=6.08u
itest  0      xdut.xota.nz dc 0 ac 1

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
* The core may be extracted, where devices have no names to probe. R(M6d) comes from a test
* current into nz at 10 Hz, where Cc is open, and n gm6 from a twin of M6 held at the core's
* own node-1 and cascode-node voltages.
alter iprog dc = 12.5u
ac lin 1 10 10
let rz_m6d_ohm = real(v(xdut.xota.nz) - v(xdut.xota.n1))
let rz_target_ohm = 1/(@n.xm6twin.nsg13_lv_nmos[gm] + @n.xm6twin.nsg13_lv_nmos[gmb])
let rz_ratio = rz_m6d_ohm/rz_target_ohm
print rz_m6d_ohm rz_target_ohm rz_ratio
.endc
.end
