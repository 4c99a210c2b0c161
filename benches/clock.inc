* ------------------------------------------------------------------------
* clock.inc  50 MHz clock through 100 Ohm with 200 ps edges
* ------------------------------------------------------------------------
* runs from the start, in sleep too
vclks  clks   0      pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk   clks   clk    100
