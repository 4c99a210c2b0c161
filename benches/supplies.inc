* ------------------------------------------------------------------------
* supplies.inc  macro supply and bench supply
* ------------------------------------------------------------------------
* the macro's vdd is measured alone; bench sources take theirs from vbench
vdd    vdd    0      {vdd}
vbench vbench 0      {vdd}
