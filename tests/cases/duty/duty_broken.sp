* model duty deck that instantiates a cell nobody defines
vdd    vdd    0      {vdd}
xcell  vdd    0      nosuch_cell
.control
tran 10n 1u
.endc
.end
