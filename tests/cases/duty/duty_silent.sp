* model duty deck that runs and prints only one of its figures
vdd    vdd    0      {vdd}
rload  vdd    0      1meg
.control
tran 10n 1u
meas tran charge integ i(vdd) from=0 to=1u
let average_ua = -charge/1u*1e6
print average_ua
.endc
.end
