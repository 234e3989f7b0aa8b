* Periphery timing: row clocks, latch clock, write enable, sample clock and precharge

.subckt control PCLK0 CLK_I CLK_B CLK_EN CEN WEN CLAMP LCLK RCLK WCLK WE PRE_N SCK VDD VDDP VSS

xclamp_inv CLAMP clamp_n VDDP VSS inv_1

* access type
xcen_latch CEN LCLK cen_l cen_lb VDDP VSS in_latch
xwen_latch WEN LCLK wen_l wen_lb VDDP VSS in_latch
xread_enable cen_lb wen_l clamp_n read_en_b VDDP VSS nand3
xread_enable_inv read_en_b read_en VDDP VSS inv_1
xwrite_enable cen_lb wen_lb clamp_n write_en_b VDDP VSS nand3
xwrite_enable_inv write_en_b write_en VDDP VSS inv_1

* row clocks, held low while CLAMP is high
xrclk_nand PCLK0 read_en rclk_n VDDP VSS nand2
xrclk_buf rclk_n RCLK VDDP VSS inv_4
xwclk_nand PCLK0 write_en wclk_n VDDP VSS nand2
xwclk_buf wclk_n WCLK VDDP VSS inv_4

* Release row. A dummy write row is fired on every PCLK through the same gates
* and load as a WWL. The latch clock is held high until four inverters after
* this row has fallen, so the input latches reopen and the write drivers let
* go only once the slowest wordline is down, at every corner.
xdummy_nand PCLK0 clamp_n dummy_clk_n VDDP VSS nand2
xdummy_buf dummy_clk_n dummy_clk VDDP VSS inv_4
cwire_dummy_clk dummy_clk VSS 9.6f
xdummy_low dummy_clk VDDP VDDP dummy_low_n VDDP VSS nand3
xdummy_select dummy_low_n VSS dummy_select VDDP VSS nor2
xdummy_pre dummy_select dummy_n VDDP VSS inv_1
xdummy_driver dummy_n dummy_wl VDDP VSS wl_driver
xdummy_delay1 dummy_wl dummy_d1 VDDP VSS inv_1
xdummy_delay2 dummy_d1 dummy_d2 VDDP VSS inv_1
xdummy_delay3 dummy_d2 dummy_d3 VDDP VSS inv_1
xdummy_delay4 dummy_d3 dummy_late VDDP VSS inv_1

* fanout of a row clock and a predecode line
xdummy_clk_load0 dummy_clk VDDP VDDP dummy_clk_load0 VDDP VSS nand3
xdummy_clk_load1 dummy_clk VDDP VDDP dummy_clk_load1 VDDP VSS nand3
xdummy_clk_load2 dummy_clk VDDP VDDP dummy_clk_load2 VDDP VSS nand3
xdummy_low_load0 dummy_low_n VSS dummy_low_load0 VDDP VSS nor2
xdummy_low_load1 dummy_low_n VSS dummy_low_load1 VDDP VSS nor2
xdummy_low_load2 dummy_low_n VSS dummy_low_load2 VDDP VSS nor2

* WWL load: 16 cells, the clamp and 64 um of wire
xdummy_cell0 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell1 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell2 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell3 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell4 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell5 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell6 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell7 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell8 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell9 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell10 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell11 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell12 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell13 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell14 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_cell15 dummy_wl VSS VSS dummy_wbl dummy_wblb dummy_rbl VDD VSS bitcell
xdummy_clamp dummy_wl CLAMP VSS wl_clamp
cwire_dummy_wl dummy_wl VSS 9.6f

* Latch clock, low while CLAMP is high so that the latches are open at wake.
* It closes on the always-on CLK, not on PCLK, because at ss_cold the kit
* clock gate alone takes 2.5 ns and the inputs change 5 ns after CLK rise.
xlclk_gate CLK_I dummy_late clamp_n lclk_b VDDP VSS oai21
xlclk_buf0 lclk_b LCLK VDDP VSS inv_4
xlclk_buf1 lclk_b LCLK VDDP VSS inv_4
cwire_lclk LCLK VSS 9.6f

* write enable
xwe_nand LCLK write_en we_n VDDP VSS nand2
xwe_buf we_n WE VDDP VSS inv_4

* read flag, taken while PCLK is high and held until the next PCLK rise
xread_clock PCLK0 CLAMP read_clock VDDP VSS nor2
xread_flag read_en_b read_clock read_act_b read_act VDDP VSS in_latch

* Sample clock. The RWL rising path is copied gate for gate and load for load,
* from a second kit clock gate on the inverted CLK, so the sample follows RWL
* by the high phase. The copy of the clock gate matters: at 1.0 V the kit cell
* is 3 ns slower to fall than to rise, and on VDDP instead of VDD it is 1.5 ns
* slower still, so it sits on VDD with the same enable as the real one.
xrep_gate CLK_B CLK_EN VSS VSS VDD VDD rep_gclk sky130_fd_sc_hd__dlclkp_4
xrep_nand rep_gclk read_act rep_clk_n VDDP VSS nand2
xrep_buf rep_clk_n rep_clk VDDP VSS inv_4
cwire_rep_clk rep_clk VSS 9.6f
xrep_low rep_clk VDDP VDDP rep_low_n VDDP VSS nand3
xrep_select rep_low_n VSS rep_select VDDP VSS nor2
xrep_pre rep_select rep_n VDDP VSS inv_1
xrep_driver rep_n SCK VDDP VSS wl_driver
xrep_clamp SCK CLAMP VSS wl_clamp
cwire_sck SCK VSS 9.6f

* loads of PCLK0
xrep_gclk_load0 rep_gclk VDDP rep_gclk_load0 VDDP VSS nand2
xrep_gclk_load1 rep_gclk VDDP rep_gclk_load1 VDDP VSS nand2
xrep_gclk_load2 rep_gclk VSS rep_gclk_load2 VDDP VSS nor2

* loads of RCLK, a predecode line and rwl_n
xrep_clk_load0 rep_clk VDDP VDDP rep_clk_load0 VDDP VSS nand3
xrep_clk_load1 rep_clk VDDP VDDP rep_clk_load1 VDDP VSS nand3
xrep_clk_load2 rep_clk VDDP VDDP rep_clk_load2 VDDP VSS nand3
xrep_clk_load3 rep_clk VSS rep_clk_load3 VDDP VSS nor2
xrep_low_load0 rep_low_n VSS rep_low_load0 VDDP VSS nor2
xrep_low_load1 rep_low_n VSS rep_low_load1 VDDP VSS nor2
xrep_low_load2 rep_low_n VSS rep_low_load2 VDDP VSS nor2
xrep_gate_load rep_n VDDP VDDP rep_gate_load VDDP VSS nand3

* Precharge is off from RCLK rise until the sample edge of that read, and on in
* every other cycle, so the registers never sample a precharged RBL.
xpre_hold read_act_b SCK pre_hold VDDP VSS nor2
xpre_on RCLK pre_hold pre_on VDDP VSS nor2
xpre_buf pre_on PRE_N VDDP VSS inv_4

.ends control
