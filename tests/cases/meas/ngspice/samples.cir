meas samples of known answer
* ============================================================================
* samples.cir : ngspice samples of known answer for meas
* ============================================================================
* Regenerate the tables with 'ngspice -b samples.cir' run in this folder; the raw files
* are rebuilt by the test session and never committed.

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
* ac: one pole at 7.958 MHz, and a two-pole of f0 5 MHz and Q 0.8
* ----------------------------------------------------------------------------
iac1 0 a1 dc 0 ac 1
va1  a1 z1 0
r1   z1 0 20k
c1   z1 0 1p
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

* voltage injection, 1 uA case
xv1  y1 e1 gain a0=1000 f2=10meg
rsv1 e1 x1 1k
vi1  x1 y1 dc 0 ac 1
rlv1 y1 0 3k
* current injection, 1 uA case
xc1  n1 g1 gain a0=1000 f2=10meg
rsc1 g1 s1 1k
vx1  s1 n1 0
vy1  n1 w1 0
rlc1 w1 0 3k
ii1  0 n1 dc 0 ac 1
* voltage injection, 24 uA case
xv2  y2 e2b gain a0=1000 f2=4meg
rsv2 e2b x2 1k
vi2  x2 y2 dc 0 ac 1
rlv2 y2 0 3k
* current injection, 24 uA case
xc2  n2 g2 gain a0=1000 f2=4meg
rsc2 g2 s2 1k
vx2  s2 n2 0
vy2  n2 w2 0
rlc2 w2 0 3k
ii2  0 n2 dc 0 ac 1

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

ac dec 20 1k 1g
let zt1 = mag(v(z1)/i(va1))
let zt2 = mag(v(o2)/i(va2))
wrdata ac_1ua.dat zt1
wrdata ac_24ua.dat zt2

ac dec 20 100 1g
let tv1 = -v(x1)/v(y1)
let ti1 = -i(vx1)/i(vy1)
let tv2 = -v(x2)/v(y2)
let ti2 = -i(vx2)/i(vy2)
let tv1_re = real(tv1)
let tv1_im = imag(tv1)
let ti1_re = real(ti1)
let ti1_im = imag(ti1)
let tv2_re = real(tv2)
let tv2_im = imag(tv2)
let ti2_re = real(ti2)
let ti2_im = imag(ti2)
wrdata loop_1ua.dat tv1_re tv1_im ti1_re ti1_im
wrdata loop_24ua.dat tv2_re tv2_im ti2_re ti2_im
write loop_nodes.raw v(x1) v(y1)

tran 2n 3u 0 5n
wrdata wake_1ua.dat v(pd) v(ow1) v(rd1) v(vdd)
wrdata wake_24ua.dat v(pd) v(ow2) v(rd2) v(vdd)

tran 1n 10n
write pd_nodes.raw v(vdd) v(out) v(iin) v(xdut.high) v(xdut.low) v(xdut.half) v(xdut.x1.mid) i(vout)
.endc
.end
