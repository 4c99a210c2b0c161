* ------------------------------------------------------------------------
* gain_pin.inc  gain pin held through 100 Ohm
* ------------------------------------------------------------------------
.param gain_high=0
vgains gains  0      {gain_high*vdd}
rgain  gains  gain   100
