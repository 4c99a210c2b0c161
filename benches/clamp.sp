* lectia_clamp out held in sleep, from 0.86 V with its load and both feedback networks
* ------------------------------------------------------------------------
* clamp.sp  output hold 100 ns into sleep
* ------------------------------------------------------------------------
.include $ROOT/cells/lectia_clamp.sp
.include $ROOT/cells/lectia_feedback.sp

.param edge=200p

* ---- pdi, 100 Ohm from a source rising into sleep at once
* The feedback networks start to pull out down at t = 0, so the sleep edge
* starts there too.
vpdi   pdis   0      pulse(0 {vdd} 0 {edge} {edge} 1 2)
rpdi   pdis   pdi    100

xdut   0      out    pdi    lectia_clamp

* ---- output load and the feedback networks
* The networks' far ends are held near vref, so each feeds out a current
* through its resistor that the clamp must sink.
cout   out    0      2p
xfb    out    x20    x80    0      lectia_feedback
vend   ends   0      0.3
rx20   x20    ends   1k
rx80   x80    ends   1k

.ic v(out)=0.86
.options method=gear

.control
save v(pdi) v(out)
tran 10p 102n
let half = v(pdi)[length(v(pdi)) - 1]/2
meas tran out_start find v(out) at=0
meas tran t_asleep when v(pdi)=$&half rise=1
let t_end = t_asleep + 100n
meas tran out_end find v(out) at=$&t_end
* A start that missed the initial condition would read a hold that never held.
if abs(out_start - 0.86) > 0.01
  echo "out did not start at 0.86 V"
  quit 1
end
let out_mv = out_end*1000
print out_start out_mv
.endc
.end
