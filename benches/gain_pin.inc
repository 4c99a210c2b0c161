* ------------------------------------------------------------------------
* gain_pin.inc  gain and test pins held through 100 Ohm
* ------------------------------------------------------------------------
.param gain_high=0
vgains gains  0      {gain_high*vdd}
rgain  gains  gain   100
.param test_high=0
vtests tests  0      {test_high*vdd}
rtest  tests  test   100
