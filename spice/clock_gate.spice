* Clock gate: enable latch open while CLK is low, then a NAND2 and a driver

.subckt clock_gate CLK EN GCLK VDD VSS

xlatch EN CLK en_l en_lb VDD VSS in_latch

* CLK on input A, nearest the output, since it always arrives last
xgate CLK en_l gclk_n VDD VSS nand2

* The kit clock gate drives GCLK through hvt PMOS and took 2.2 ns at ss_cold,
* so the driver is an inv_4 of standard-threshold devices.
xdriver gclk_n GCLK VDD VSS inv_4

.ends clock_gate
