* lectia model DC transfer at both gains, 0 to 25 uA and 0 to 6.25 uA in 250 steps each
.csparam supply={vdd}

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

* ---- select, base gain first, test current off
vsel   g80    0      0
vt20   t20    0      0
vt80   t80    0      0
nmacro vdd 0 pd vref iin out g80 t20 t80 lectia_fit
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames
dc iline 0 25u 0.1u
let input = i(vmeas)
wrdata linearity.dat input v(out)
alter vsel dc = $&supply
dc iline 0 6.25u 0.025u
let input = i(vmeas)
wrdata linearity_high.dat input v(out)
.endc
.end
