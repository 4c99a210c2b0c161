* ------------------------------------------------------------------------
* pins.inc  clock and power-down through 100 Ohm with 200 ps edges
* ------------------------------------------------------------------------
* clk runs from the start, in sleep too; pd is high until t_release
vclks  clks   0      pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk   clks   clk    100
vpds   pds    0      pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rpd    pds    pd     100
