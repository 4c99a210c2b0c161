meas samples of known answer
* ============================================================================
* samples.cir : ngspice samples of known answer for meas
* ============================================================================
* Regenerate the tables with 'ngspice -b samples.cir' run in this folder. The raw files
* are rebuilt by the test session and never committed. The second gain's dc table goes to
* its own folder, because meas.dc refuses a run folder that holds both gains' sweeps.

* ----------------------------------------------------------------------------
* dc: 20.04k against a 20k copy, zt_error_pct = 0.2
* ----------------------------------------------------------------------------
idc  0 nd dc 1u
vm   nd xin 0
rout xin ref 20.04k
vref ref 0 0.3
fcp  0 cp vm 1
rcp  cp ref 20k

* ----------------------------------------------------------------------------
* dc at the second gain: 79.92k against an 80k copy, zt_error_pct = -0.1
* ----------------------------------------------------------------------------
idch 0 ndh dc 1u
vmh  ndh xinh 0
rouh xinh refh 79.92k
vrfh refh 0 0.3
fcph 0 cph vmh 1
rcph cph refh 80k

* ----------------------------------------------------------------------------
* ac: one pole at 7.958 MHz (low), two-pole of f0 8 MHz and Q 1 (mid),
* two-pole of f0 5 MHz and Q 0.8 (top)
* ----------------------------------------------------------------------------
iac1 0 a1 dc 0 ac 1
va1  a1 z1 0
r1   z1 0 20k
c1   z1 0 1p
iac3 0 a3 dc 0 ac 1
va3  a3 z3 0
rz3  z3 0 20k
e3   d3 0 z3 0 1
rs3  d3 l3 19.8944k
ls3  l3 o3 0.3957858m
cs3  o3 0 1p
iac2 0 a2 dc 0 ac 1
va2  a2 z2 0
rz2  z2 0 20k
e2   d2 0 z2 0 1
rs2  d2 l2 39.789k
ls2  l2 o2 1.01321m
cs2  o2 0 1p

* ----------------------------------------------------------------------------
* loop: T = G Zl/(Zs+Zl), G = A0/((1+s/p1)(1+s/p2)), Zs = 1k, Zl = 3k
* ----------------------------------------------------------------------------
.subckt gain in e a0=1000 f1=10k f2=10meg
eg n1 0 in 0 {-a0}
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1k*f1)}
eb n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(6.283185307*1k*f2)}
eo e 0 n4 0 1
.ends

* voltage injection (x, y) and current injection (vx, vy) around one gain
.subckt probe a0=1000 f2=10meg
xv  y e gain a0={a0} f2={f2}
rsv e x 1k
vi  x y dc 0 ac 1
rlv y 0 3k
xc  n g gain a0={a0} f2={f2}
rsc g s 1k
vx  s n 0
vy  n w 0
rlc w 0 3k
ii  0 n dc 0 ac 1
.ends

* base gain: the lowest margin at 12.5 uA, the lowest gain at 24 uA
xb1  probe a0=1000 f2=10meg
xb2  probe a0=1000 f2=4meg
xb3  probe a0=500  f2=10meg
* second gain: the lowest margin at 0.25 uA, the lowest gain at 3.1 uA
xh1  probe a0=1000 f2=3meg
xh2  probe a0=400  f2=10meg
xh3  probe a0=1000 f2=10meg

* ----------------------------------------------------------------------------
* wake: release at 1 us, out 0.3 to 0.8 V through 100 ns and 150 ns,
* ready at 1.5 us and 1.7 us
* ----------------------------------------------------------------------------
vdd  vdd 0 1.2
vpd  pd 0 pwl(0 1.2 1u 1.2 1.002u 0)
ew   w 0 vol='0.3 + 0.5*(1 - v(pd)/1.2)'
rw1  w ow1 100k
cw1  ow1 0 1p
rw2  w ow2 100k
cw2  ow2 0 1.5p
vr1  rd1 0 pwl(0 0 1.5u 0 1.501u 1.2)
vr2  rd2 0 pwl(0 0 1.7u 0 1.701u 1.2)

* ----------------------------------------------------------------------------
* gain: release at 1 us with the pin high, pin low at 2 us and high at 3 us,
* out 0.7 to 0.4 V and back through 50 ns from 40 ns after each change,
* ready low from 2.02 to 2.84 us and from 3.05 to 3.8 us, iin 5 to 7 uA at 4.2 us
* ----------------------------------------------------------------------------
vgp  gp 0 pwl(0 1.2 1.999u 1.2 2.001u 0 2.999u 0 3.001u 1.2)
vgt  gt 0 pwl(0 0 1.00095u 0 1.00105u 0.7 2.03995u 0.7 2.04005u 0.4
+              3.03995u 0.4 3.04005u 0.7 4.19995u 0.7 4.20005u 0.86)
rgo  gt go 50k
cgo  go 0 1p
vgr  gr 0 pwl(0 0 1.799u 0 1.801u 1.2 2.019u 1.2 2.021u 0 2.839u 0 2.841u 1.2
+              3.049u 1.2 3.051u 0 3.799u 0 3.801u 1.2)
vgi  gi 0 pwl(0 5u 4.19995u 5u 4.20005u 7u)

* ----------------------------------------------------------------------------
* sleep: two xdut nodes between the rails, top node out at 0.5 V
* ----------------------------------------------------------------------------
.subckt leaf top
rt top mid 10k
rb mid 0 10k
.ends
.subckt macro vdd
rh vdd high 1k
rl low 0 1k
rx low 0 1k
x1 vdd leaf
rm vdd half 10k
rn half 0 30k
.ends
xdut vdd macro
vout out 0 0.5
viin iin 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

dc idc 0 25u 1u
let iin = i(vm)
setscale iin
wrdata dc.dat v(xin) v(cp)

dc idch 0 6.5u 0.25u
let iin = i(vmh)
setscale iin
shell mkdir -p high_gain
wrdata high_gain/dc_high.dat v(xinh) v(cph)

ac dec 20 1k 1g
let zt1 = mag(v(z1)/i(va1))
let zt3 = mag(v(o3)/i(va3))
let zt2 = mag(v(o2)/i(va2))
wrdata ac_low.dat zt1
wrdata ac_mid.dat zt3
wrdata ac_top.dat zt2

ac dec 20 100 1g
foreach probe xb1 xb2 xb3 xh1 xh2 xh3
  let tv = -v({$probe}.x)/v({$probe}.y)
  let ti = -i(v.{$probe}.vx)/i(v.{$probe}.vy)
  let {$probe}_tv_re = real(tv)
  let {$probe}_tv_im = imag(tv)
  let {$probe}_ti_re = real(ti)
  let {$probe}_ti_im = imag(ti)
end
wrdata loop_1ua.dat          xb1_tv_re xb1_tv_im xb1_ti_re xb1_ti_im
wrdata loop_12.5ua.dat       xb2_tv_re xb2_tv_im xb2_ti_re xb2_ti_im
wrdata loop_24ua.dat         xb3_tv_re xb3_tv_im xb3_ti_re xb3_ti_im
wrdata loop_high_0.25ua.dat  xh1_tv_re xh1_tv_im xh1_ti_re xh1_ti_im
wrdata loop_high_3.1ua.dat   xh2_tv_re xh2_tv_im xh2_ti_re xh2_ti_im
wrdata loop_high_6ua.dat     xh3_tv_re xh3_tv_im xh3_ti_re xh3_ti_im
write loop_nodes.raw v(xb1.x) v(xb1.y)

tran 2n 3u 0 5n
wrdata wake_low.dat v(pd) v(ow1) v(rd1) v(vdd)
wrdata wake_top.dat v(pd) v(ow2) v(rd2) v(vdd)

tran 2n 4.5u 0 5n
wrdata gain.dat v(pd) v(gp) v(go) v(gr) v(vdd) v(gi)

tran 1n 10n
write pd_nodes.raw v(vdd) v(out) v(iin) v(xdut.high) v(xdut.low) v(xdut.half) v(xdut.x1.mid) i(vout)
.endc
.end
