* Clock gate: enable latch open while CLK is low, then a NAND2 and a driver

.subckt clock_gate CLK EN GCLK VDD VSS

xlatch EN CLK en_l en_lb VDD VSS in_latch

* CLK on input A, nearest the output, since it always arrives last
xgate0 CLK en_l gclk_n VDD VSS nand2
xgate1 CLK en_l gclk_n VDD VSS nand2

* The kit clock gate drives GCLK through hvt PMOS and took 2.2 ns at ss_cold,
* so the driver is inv_4 of standard-threshold devices. NAND2 and driver are
* both doubled. With one of each, PCLK_READ rose 1.45 ns after CLK at ss_cold
* under the read predecoders, and CLK to RWL on the extracted row slices came
* to 6.26 ns. Doubling the driver alone left the single NAND2 to raise both
* inv_4 gates at the CLK fall, so PCLK_READ fell later and the read flag's
* hold shrank.
xdriver0 gclk_n GCLK VDD VSS inv_4
xdriver1 gclk_n GCLK VDD VSS inv_4

.ends clock_gate
