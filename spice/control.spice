* Periphery timing: access type, latch clock, write enable, sample clock and precharge

* Wire loads: 64 um for a 16-cell span at 0.15 fF/um, times 1.9, since the
* drawn column's lines came out 1.6 to 1.9 times their estimates. Nets that
* stay inside the control corner take 16 um. PRE_N, DCLK and WE cross the
* drawn core, where their wire comes with the columns' and the I/O slices'
* extraction, so each keeps only its 16 um run from here to the core's edge.
* The self-timed copies below carry their twins' extracted wiring at each
* copy's scale, node by node, from spice/copy_loads.spice (ccopy_*).

.subckt control PCLK0 PCLK_READ CLK_I CLK_B ACCEPTED CEN WEN CLAMP LCLK DCLK READ_EN WRITE_EN WE PRE_N SCK VDD VDDP VSS

xclamp_inv CLAMP clamp_n VDDP VSS inv_1

* access type, settled in the low phase; each line feeds four predecoders
xcen_latch CEN LCLK cen_l cen_lb VDDP VSS in_latch
xwen_latch WEN LCLK wen_l wen_lb VDDP VSS in_latch
xread_enable cen_lb wen_l clamp_n read_en_b VDDP VSS nand3
xread_enable_buf read_en_b READ_EN VDDP VSS inv_4
cwire_read_en READ_EN VSS 4.6f
xwrite_enable cen_lb wen_lb clamp_n write_en_b VDDP VSS nand3
xwrite_enable_buf write_en_b WRITE_EN VDDP VSS inv_4
cwire_write_en WRITE_EN VSS 4.6f

* Write release. A dummy write row is fired through the same gates and load
* as a WWL. PCLK0 runs in write cycles only, so this row fires only in a
* write and its fall trails every WWL fall.
xdummy_low0 PCLK0 clamp_n dummy_low_n VDDP VSS nand2
xdummy_low1 PCLK0 clamp_n dummy_low_n VDDP VSS nand2
ccopy_dummy_low dummy_low_n VSS {copy_dummy_low}
xdummy_select dummy_low_n VSS dummy_select VDDP VSS nor2
ccopy_dummy_select dummy_select VSS {copy_dummy_select}
xdummy_pre dummy_select dummy_n VDDP VSS inv_1
ccopy_dummy_pre dummy_n VSS {copy_dummy_pre}
xdummy_driver dummy_n dummy_wl VDDP VSS wl_driver
xdummy_delay1 dummy_wl dummy_d1 VDDP VSS inv_1
xdummy_delay2 dummy_d1 dummy_d2 VDDP VSS inv_1
xdummy_delay3 dummy_d2 dummy_d3 VDDP VSS inv_1

* the other three rows of a predecode line, unselected
xdummy_low_load0 dummy_low_n VDDP dummy_low_load0 VDDP VSS nor2
xdummy_low_load1 dummy_low_n VDDP dummy_low_load1 VDDP VSS nor2
xdummy_low_load2 dummy_low_n VDDP dummy_low_load2 VDDP VSS nor2

* WWL load: 16 cells, the clamp and the drawn word line's wiring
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
ccopy_dummy_wl dummy_wl VSS {copy_dummy_wl}

* Read release. The RWL fall path is copied from the clocked read predecoder
* on with one gate of each kind and a quarter of the row's load (four cells,
* a quarter of the wiring), driven by an inv_1 in place of the wl_driver, so
* the copy scales with the row. It falls ahead of RWL and the inverters
* behind it make up the difference at every corner. It fires only when this cycle's
* PCLK_READ rise finds READ_EN high.
xread_copy_low PCLK_READ READ_EN read_copy_low_n VDDP VSS nand2
ccopy_read_low read_copy_low_n VSS {copy_read_low}
xread_copy_select read_copy_low_n VSS read_copy_select VDDP VSS nor2
ccopy_read_select read_copy_select VSS {copy_read_select}
xread_copy_pre read_copy_select read_copy_n VDDP VSS wl_predriver
ccopy_read_pre read_copy_n VSS {copy_read_pre}
xread_copy_driver read_copy_n read_copy_wl VDDP VSS inv_1
xread_copy_cell0 VSS read_copy_wl VSS read_copy_wbl read_copy_wblb read_copy_rbl VDD VSS bitcell
xread_copy_cell1 VSS read_copy_wl VSS read_copy_wbl read_copy_wblb read_copy_rbl VDD VSS bitcell
xread_copy_cell2 VSS read_copy_wl VSS read_copy_wbl read_copy_wblb read_copy_rbl VDD VSS bitcell
xread_copy_cell3 VSS read_copy_wl VSS read_copy_wbl read_copy_wblb read_copy_rbl VDD VSS bitcell
xread_copy_clamp read_copy_wl CLAMP VSS wl_clamp
ccopy_read_wl read_copy_wl VSS {copy_read_wl}
* Five inverters. ff_hot leaves the least margin: there the latches reopened
* 0.53 ns after RWL fell with three, 0.66 ns with five and 0.80 ns with
* seven, but seven cost 0.03 pJ more than five in the worst read at tt.
xread_delay1 read_copy_wl read_d1 VDDP VSS inv_1
xread_delay2 read_d1 read_d2 VDDP VSS inv_1
xread_delay3 read_d2 read_d3 VDDP VSS inv_1
xread_delay4 read_d3 read_d4 VDDP VSS inv_1
xread_delay5 read_d4 read_d5 VDDP VSS inv_1

* Release: high from the PCLK rise of a write or a read until its copy row
* has fallen, low in a cycle with no access, since no wordline fires there
xrelease dummy_d3 read_d5 release VDDP VSS nand2

* Latch clock, low while CLAMP is high so that the latches are open at wake.
* It closes on the always-on CLK, not on PCLK, so that it does not wait for a
* clock gate and its load, since the inputs change 5 ns after CLK rise. It
* reopens at the CLK fall or at the release, whichever comes later.
xlclk_gate CLK_I release clamp_n lclk_b VDDP VSS oai21
xlclk_buf lclk_b LCLK VDDP VSS inv_4
cwire_lclk LCLK VSS 4.6f

* Data latch clock, high only in write cycles. The data latches feed the
* write drivers alone, so in a read they stay open, and their 16 clock pins
* and the wire across the data path do not switch. It is LCLK with WRITE_EN
* in place of clamp_n (WRITE_EN holds clamp_n), built the same way, so the
* data latches close with the others.
xdclk_gate CLK_I release WRITE_EN dclk_b VDDP VSS oai21
xdclk_buf0 dclk_b DCLK VDDP VSS inv_4
xdclk_buf1 dclk_b DCLK VDDP VSS inv_4
cwire_dclk DCLK VSS 4.6f

* write enable
xwe_nand LCLK WRITE_EN we_n VDDP VSS nand2
xwe_buf we_n WE VDDP VSS inv_4
cwire_we WE VSS 4.6f

* read flag, taken while PCLK_READ is high and held until its next rise
xread_clock PCLK_READ CLAMP read_clock VDDP VSS nor2
xread_flag read_en_b read_clock read_act_b read_act VDDP VSS in_latch

* Sample clock. The RWL rising path is copied gate for gate from a second
* clock gate on the inverted CLK, so the sample follows RWL by the high
* phase. The side loads are half of their twins' and copy their logic levels
* (unselected predecoders and rows), because a gate whose other input is off
* shows less Miller charge. The gate's latch closes at the CLK fall, so its
* enable is ACCEPTED, the access enable registered at this cycle's rise,
* which holds through the fall that samples a sleep request.
xrep_gate CLK_B ACCEPTED rep_gclk VDD VSS clock_gate
xrep_low0 rep_gclk read_act rep_low_n VDDP VSS nand2
xrep_low1 rep_gclk read_act rep_low_n VDDP VSS nand2
xrep_select rep_low_n VSS rep_select VDDP VSS nor2
ccopy_rep_select rep_select VSS {copy_rep_select}
xrep_pre rep_select rep_n VDDP VSS wl_predriver
ccopy_rep_pre rep_n VSS {copy_rep_pre}
* Two drivers where RWL has one: SCK carries the 16 register clocks and its
* wire across the I/O slices, and with one driver the sample came 16.3 ns
* after RWL at ss_cold (before the slices were extracted).
xrep_driver0 rep_n SCK VDDP VSS wl_driver
xrep_driver1 rep_n SCK VDDP VSS wl_driver
xrep_clamp SCK CLAMP VSS wl_clamp
* SCK's wire is in the I/O slices' extraction, since the replica's drivers
* stand at the core's edge.

* Half of the other read predecoders and the precharge nor2, half of the
* other three rows of a predecode line and half of its wiring, and the RWLB
* gate. The replica's gates are at the kit's minimum already, so only its
* dummy loads are halved.
xrep_gclk_load0 rep_gclk VSS rep_gclk_load0 VDDP VSS nand2
xrep_gclk_load1 rep_gclk VSS rep_gclk_load1 VDDP VSS nand2
xrep_gclk_load2 rep_gclk VSS rep_gclk_load2 VDDP VSS nand2
xrep_gclk_load3 rep_gclk VSS rep_gclk_load3 VDDP VSS nor2
xrep_low_load0 rep_low_n VDDP rep_low_load0 VDDP VSS nor2
ccopy_rep_low rep_low_n VSS {copy_rep_low}
xrep_gate_load rep_n VDDP VDDP rep_gate_load VDDP VSS nand3

* Precharge is off from the read clock's rise until the sample edge of that
* read, and on in every other cycle, so the registers never sample a
* precharged RBL. The read clock turns it off two stages after its rise, ahead
* of the four to RWL. In a read LCLK falls only after the read release,
* which trails the RWL fall, so precharge never comes on under a high RWL
* even when the sample edge comes first. One nor3 takes all three terms and
* two inv_4 copies drive the 16 precharge gates and the line's wire, as
* strong a pull-up as the eight nand2 copies that did it before, with less
* than half their input and output charge.
xpre_hold read_act_b SCK pre_hold VDDP VSS nor2
xpre_gate PCLK_READ LCLK pre_hold pre_on VDDP VSS nor3
xpre_driver0 pre_on PRE_N VDDP VSS inv_4
xpre_driver1 pre_on PRE_N VDDP VSS inv_4
cwire_pre_n PRE_N VSS 4.6f

.ends control
