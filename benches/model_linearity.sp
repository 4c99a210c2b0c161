* lectia model DC transfer from 0 to 25 uA in 0.1 uA steps

* ---- supplies, reference and pd, awake
vdd    vdd    0      {vdd}
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k
vpds   pds    0      0
rpd    pds    pd     100

* ---- input current drawn through the line
iline  line   0      0
rline  line   0      10meg
cline  line   0      1p
vmeas  iin    line   0

vsel   g80    0      0
nmacro vdd 0 pd vref iin out g80 lectia_fit
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames
dc iline 0 25u 0.1u
let input = i(vmeas)
wrdata linearity.dat input v(out)
.endc
.end
