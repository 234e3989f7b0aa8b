* Periphery timing: PCLK buffer, latch clock, row clocks, write enable, replica sample clock and precharge

.subckt control PCLK0 CEN WEN LCLK RCLK_N WCLK_N WE PRE_N GSCK VDD VDDP VSS

* periphery clock
xpclk_in PCLK0 pclk_early VDDP VSS inv_1
xpclk_buf pclk_early PCLK VDDP VSS inv_4

* Input latch clock: PCLK OR'd with a copy delayed by eight stages. The
* latches close two gates after PCLK rises, inside the 5 ns input hold, and
* reopen only after every wordline has fallen.
xlclk1 PCLK lclk1 VDDP VSS inv_1
xlclk2 lclk1 lclk2 VDDP VSS inv_1
xlclk3 lclk2 lclk3 VDDP VSS inv_1
xlclk4 lclk3 lclk4 VDDP VSS inv_1
xlclk5 lclk4 lclk5 VDDP VSS inv_1
xlclk6 lclk5 lclk6 VDDP VSS inv_1
xlclk7 lclk6 lclk7 VDDP VSS inv_1
xlclk8 lclk7 pclk_late VDDP VSS inv_1
xlclk_or PCLK pclk_late lclk_n VDDP VSS nor2
xlclk_buf lclk_n LCLK VDDP VSS inv_4

* access type
xcen_latch CEN LCLK cen_l cen_lb VDDP VSS in_latch
xwen_latch WEN LCLK wen_l wen_lb VDDP VSS in_latch
xread_enable cen_l wen_lb read_en VDDP VSS nor2
xwrite_enable cen_l wen_l write_en VDDP VSS nor2

* row clocks
xrclk_nand PCLK read_en rclk_a VDDP VSS nand2
xrclk_inv rclk_a rclk_b VDDP VSS inv_1
xrclk_buf rclk_b RCLK_N VDDP VSS inv_4
xwclk_nand PCLK write_en wclk_a VDDP VSS nand2
xwclk_inv wclk_a wclk_b VDDP VSS inv_1
xwclk_buf wclk_b WCLK_N VDDP VSS inv_4

* Write enable follows the late latch clock, so the drivers let go of the
* pair only after WWL has fallen.
xwe_nand LCLK write_en we_n VDDP VSS nand2
xwe_buf we_n WE VDDP VSS inv_4

* Sample clock: a copy of the RWL rising path, started from inverted PCLK,
* with the same fanout on the row clock and a dummy row as the wordline load.
xrep_nand pclk_early VDDP rep_a VDDP VSS nand2
xrep_inv rep_a rep_b VDDP VSS inv_1
xrep_buf rep_b rep_clk_n VDDP VSS inv_4
xrep_select VSS VSS rep_clk_n rep_select VDDP VSS nor3
xrep_select_b rep_select rep_select_b VDDP VSS inv_1
xrep_rwl rep_select_b rep_rwlb VSS rep_rwl VDDP VSS nor3_drv
xrep_rwlb rep_select rep_rwl VSS rep_rwlb VDDP VSS nor3_drv

* row clock fanout of the other 15 rows
xrep_fanout0 VSS VSS rep_clk_n rep_fanout0 VDDP VSS nor3
xrep_fanout1 VSS VSS rep_clk_n rep_fanout1 VDDP VSS nor3
xrep_fanout2 VSS VSS rep_clk_n rep_fanout2 VDDP VSS nor3
xrep_fanout3 VSS VSS rep_clk_n rep_fanout3 VDDP VSS nor3
xrep_fanout4 VSS VSS rep_clk_n rep_fanout4 VDDP VSS nor3
xrep_fanout5 VSS VSS rep_clk_n rep_fanout5 VDDP VSS nor3
xrep_fanout6 VSS VSS rep_clk_n rep_fanout6 VDDP VSS nor3
xrep_fanout7 VSS VSS rep_clk_n rep_fanout7 VDDP VSS nor3
xrep_fanout8 VSS VSS rep_clk_n rep_fanout8 VDDP VSS nor3
xrep_fanout9 VSS VSS rep_clk_n rep_fanout9 VDDP VSS nor3
xrep_fanout10 VSS VSS rep_clk_n rep_fanout10 VDDP VSS nor3
xrep_fanout11 VSS VSS rep_clk_n rep_fanout11 VDDP VSS nor3
xrep_fanout12 VSS VSS rep_clk_n rep_fanout12 VDDP VSS nor3
xrep_fanout13 VSS VSS rep_clk_n rep_fanout13 VDDP VSS nor3
xrep_fanout14 VSS VSS rep_clk_n rep_fanout14 VDDP VSS nor3

* dummy row; its read bitline floats so the dummy cells draw no current
xrep_cell0 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell1 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell2 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell3 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell4 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell5 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell6 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell7 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell8 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell9 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell10 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell11 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell12 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell13 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell14 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
xrep_cell15 VSS rep_rwl rep_rwlb VDD VDD rep_rbl VDD VSS bitcell
cwire_rep_rwl rep_rwl VSS 9.6f
cwire_rep_rwlb rep_rwlb VSS 9.6f

* sample clock buffer
xsck_inv rep_rwl sck_b VDDP VSS inv_1
xsck_buf sck_b SCK VDDP VSS inv_4

* Precharge turns on two stages after the sample edge and off at the next
* PCLK rise, so RBL is never pulled up before the register has sampled.
xpre_delay1 SCK sck_d1 VDDP VSS inv_1
xpre_delay2 sck_d1 sck_late VDDP VSS inv_1
xpre_nand sck_late pclk_early pre_a VDDP VSS nand2
xpre_inv pre_a pre_b VDDP VSS inv_1
xpre_buf pre_b PRE_N VDDP VSS inv_4

* read flag, held from one PCLK rise to the next
xread_active read_en pclk_early read_act read_act_b VDDP VSS in_latch

* sample clock gate: registers are clocked only in read cycles
xsck_latch read_act SCK sample_en sample_en_b VDDP VSS in_latch
xsck_nand SCK sample_en gsck_n VDDP VSS nand2
xsck_out gsck_n GSCK VDDP VSS inv_4

.ends control
