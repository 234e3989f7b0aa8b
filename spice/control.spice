* Periphery timing: row clocks, latch clock, write enable, sample clock and precharge

.subckt control PCLK0 CEN WEN CLAMP LCLK RCLK WCLK WE PRE_N SCK VDD VDDP VSS

* periphery clock
xpclk_inv PCLK0 pclk_b VDDP VSS inv_4
xclamp_inv CLAMP clamp_n VDDP VSS inv_1

* access type
xcen_latch CEN LCLK cen_l cen_lb VDDP VSS in_latch
xwen_latch WEN LCLK wen_l wen_lb VDDP VSS in_latch
xread_enable cen_lb wen_l clamp_n read_en_b VDDP VSS nand3
xwrite_enable cen_lb wen_lb clamp_n write_en_b VDDP VSS nand3
xwrite_enable_inv write_en_b write_en VDDP VSS inv_1

* row clocks, held low while CLAMP is high
xrclk pclk_b read_en_b RCLK VDDP VSS nor2_drv
xwclk pclk_b write_en_b WCLK VDDP VSS nor2_drv

* Release row. A dummy write row is fired on every PCLK through the same gates
* and load as a WWL. The latch clock is held high until two inverters after
* this row has fallen, so the input latches reopen and the write drivers let
* go only once the slowest wordline is down, at every corner.
xdummy_clk pclk_b CLAMP dummy_clk VDDP VSS nor2_drv
cwire_dummy_clk dummy_clk VSS 9.6f
xdummy_low dummy_clk VDDP VDDP dummy_low_n VDDP VSS nand3
xdummy_select dummy_low_n VSS dummy_select VDDP VSS nor2
xdummy_pre dummy_select dummy_n VDDP VSS inv_1
xdummy_driver dummy_n dummy_wl VDDP VSS wl_driver
xdummy_delay1 dummy_wl dummy_d1 VDDP VSS inv_1
xdummy_delay2 dummy_d1 dummy_late VDDP VSS inv_1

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

* latch clock, low while CLAMP is high so that the latches are open at wake
xlclk_or PCLK0 dummy_late lclk_n VDDP VSS nor2
xlclk lclk_n CLAMP LCLK VDDP VSS nor2_drv
cwire_lclk LCLK VSS 9.6f

* write enable
xwe_nand LCLK write_en we_n VDDP VSS nand2
xwe_buf we_n WE VDDP VSS inv_4

* read flag, taken while PCLK is high and held until the next PCLK rise
xread_clock PCLK0 CLAMP read_clock VDDP VSS nor2
xread_flag read_en_b read_clock read_act_b read_act VDDP VSS in_latch

* Sample clock. The RWL rising path is copied gate for gate and load for load,
* but started from the CLK fall and enabled by the read flag. Its line is the
* register clock itself, so the sample follows RWL by the high phase.
xrep_start pclk_b rep_start VDDP VSS inv_4
xrep_clk rep_start read_act_b rep_clk VDDP VSS nor2_drv
cwire_rep_clk rep_clk VSS 9.6f
xrep_low rep_clk VDDP VDDP rep_low_n VDDP VSS nand3
xrep_select rep_low_n VSS rep_select VDDP VSS nor2
xrep_pre rep_select rep_n VDDP VSS inv_1
xrep_driver rep_n SCK VDDP VSS wl_driver
xrep_clamp SCK CLAMP VSS wl_clamp
cwire_sck SCK VSS 9.6f

* loads of pclk_b, RCLK, a predecode line and rwl_n
xrep_start_load0 rep_start VSS rep_start_load0 VDDP VSS nor2_drv
xrep_start_load1 rep_start VSS rep_start_load1 VDDP VSS nor2_drv
xrep_start_load2 rep_start VSS rep_start_load2 VDDP VSS nor2_drv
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
