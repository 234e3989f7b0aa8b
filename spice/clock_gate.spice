* Clock gate: enable latch open while CLK is low, then a NAND2 and a driver

.subckt clock_gate CLK EN GCLK VDD VSS

xlatch EN CLK en_l en_lb VDD VSS in_latch

* CLK on input A, nearest the output, since it always arrives last
xgate0 CLK en_l gclk_n VDD VSS nand2
xgate1 CLK en_l gclk_n VDD VSS nand2

* The kit clock gate drives GCLK through hvt PMOS and took 2.2 ns at ss_cold,
* so the driver is of standard-threshold devices. Two inv_4 behind two nand2
* drive the read clock's predecoders and wire, which took 1 ns at ss_cold
* with one of each.
xdriver0 gclk_n GCLK VDD VSS inv_4
xdriver1 gclk_n GCLK VDD VSS inv_4

.ends clock_gate
