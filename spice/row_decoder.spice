* Row decoder: NAND predecoders, a NOR2 per row and inverter wordline drivers

* Wire loads: 64 um for a 16-cell span at 0.15 fF/um, times 1.9, since the
* drawn column's lines came out 1.6 to 1.9 times their estimates.

.subckt row_decoder A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3 PCLK_READ PCLK_WRITE READ_EN WRITE_EN CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VSS

xclamp_inv CLAMP clamp_n VDDP VSS inv_1
cwire_clamp_n clamp_n VSS 18.2f

* high predecoders, unclocked
xpredecode_high0 A_LB3 A_LB2 high0_n VDDP VSS nand2
xpredecode_high1 A_LB3 A_L2 high1_n VDDP VSS nand2
xpredecode_high2 A_L3 A_LB2 high2_n VDDP VSS nand2
xpredecode_high3 A_L3 A_L2 high3_n VDDP VSS nand2
cwire_high0_n high0_n VSS 18.2f
cwire_high1_n high1_n VSS 18.2f
cwire_high2_n high2_n VSS 18.2f
cwire_high3_n high3_n VSS 18.2f

* Low predecode with the access type, settled in the low phase so that only
* the clocked NAND2 below sits between the clock and the row select
xread_pre0 READ_EN A_LB1 A_LB0 read_pre0_n VDDP VSS nand3
xread_pre_inv0 read_pre0_n read_pre0 VDDP VSS inv_1
xread_pre1 READ_EN A_LB1 A_L0 read_pre1_n VDDP VSS nand3
xread_pre_inv1 read_pre1_n read_pre1 VDDP VSS inv_1
xread_pre2 READ_EN A_L1 A_LB0 read_pre2_n VDDP VSS nand3
xread_pre_inv2 read_pre2_n read_pre2 VDDP VSS inv_1
xread_pre3 READ_EN A_L1 A_L0 read_pre3_n VDDP VSS nand3
xread_pre_inv3 read_pre3_n read_pre3 VDDP VSS inv_1
xwrite_pre0 WRITE_EN A_LB1 A_LB0 write_pre0_n VDDP VSS nand3
xwrite_pre_inv0 write_pre0_n write_pre0 VDDP VSS inv_1
xwrite_pre1 WRITE_EN A_LB1 A_L0 write_pre1_n VDDP VSS nand3
xwrite_pre_inv1 write_pre1_n write_pre1 VDDP VSS inv_1
xwrite_pre2 WRITE_EN A_L1 A_LB0 write_pre2_n VDDP VSS nand3
xwrite_pre_inv2 write_pre2_n write_pre2 VDDP VSS inv_1
xwrite_pre3 WRITE_EN A_L1 A_L0 write_pre3_n VDDP VSS nand3
xwrite_pre_inv3 write_pre3_n write_pre3 VDDP VSS inv_1

* Clocked low predecoders. The clock goes to input A, nearest the output, since
* it always arrives last. Reads have a clock gate of their own with only these
* gates and the precharge gate on it, because at ss_cold its edge under any
* more load slows the whole row path. Every line takes two nand2 copies: with
* its wire at the drawn ratio, one nand2 took 1.7 ns to pull a read line down
* at ss_cold, and CLK to RWL came to 6.5 ns.
xread_low0_0 PCLK_READ read_pre0 read_low0_n VDDP VSS nand2
xread_low0_1 PCLK_READ read_pre0 read_low0_n VDDP VSS nand2
cwire_read_low0 read_low0_n VSS 18.2f
xread_low1_0 PCLK_READ read_pre1 read_low1_n VDDP VSS nand2
xread_low1_1 PCLK_READ read_pre1 read_low1_n VDDP VSS nand2
cwire_read_low1 read_low1_n VSS 18.2f
xread_low2_0 PCLK_READ read_pre2 read_low2_n VDDP VSS nand2
xread_low2_1 PCLK_READ read_pre2 read_low2_n VDDP VSS nand2
cwire_read_low2 read_low2_n VSS 18.2f
xread_low3_0 PCLK_READ read_pre3 read_low3_n VDDP VSS nand2
xread_low3_1 PCLK_READ read_pre3 read_low3_n VDDP VSS nand2
cwire_read_low3 read_low3_n VSS 18.2f
xwrite_low0_0 PCLK_WRITE write_pre0 write_low0_n VDDP VSS nand2
xwrite_low0_1 PCLK_WRITE write_pre0 write_low0_n VDDP VSS nand2
cwire_write_low0 write_low0_n VSS 18.2f
xwrite_low1_0 PCLK_WRITE write_pre1 write_low1_n VDDP VSS nand2
xwrite_low1_1 PCLK_WRITE write_pre1 write_low1_n VDDP VSS nand2
cwire_write_low1 write_low1_n VSS 18.2f
xwrite_low2_0 PCLK_WRITE write_pre2 write_low2_n VDDP VSS nand2
xwrite_low2_1 PCLK_WRITE write_pre2 write_low2_n VDDP VSS nand2
cwire_write_low2 write_low2_n VSS 18.2f
xwrite_low3_0 PCLK_WRITE write_pre3 write_low3_n VDDP VSS nand2
xwrite_low3_1 PCLK_WRITE write_pre3 write_low3_n VDDP VSS nand2
cwire_write_low3 write_low3_n VSS 18.2f

* Unclocked low predecode for the RWLB gates. The gates take the active-low
* lines as they come, so no inverted copy of a low or high line runs along
* the decoder, and an address change charges two lines instead of four.
xpredecode_low0 A_LB1 A_LB0 low0_n VDDP VSS nand2
xpredecode_low1 A_LB1 A_L0 low1_n VDDP VSS nand2
xpredecode_low2 A_L1 A_LB0 low2_n VDDP VSS nand2
xpredecode_low3 A_L1 A_L0 low3_n VDDP VSS nand2
cwire_low0_n low0_n VSS 18.2f
cwire_low1_n low1_n VSS 18.2f
cwire_low2_n low2_n VSS 18.2f
cwire_low3_n low3_n VSS 18.2f

* RWLB is low while the row is addressed (low_n and high_n both low), while RWL
* is high (rwl_n, the driver input) and while CLAMP is high, all in one oai211.
* The address is taken unclocked, so RWLB of
* the next row falls in the low phase, long before RWL rises, and rises only
* after the input latches reopen, which trails every wordline fall. Taking
* the clocked select instead puts RWLB and RWL the same number of stages
* behind one edge, and a stored 0 then loses RBL charge through M7 and M9.

* row 0
xread_select0 read_low0_n high0_n read_select0 VDDP VSS nor2
xrwl_pre0 read_select0 rwl_n0 VDDP VSS inv_1
xrwl_driver0 rwl_n0 RWL0 VDDP VSS wl_driver
xrwlb_gate0 low0_n high0_n rwl_n0 clamp_n rwlb_off0 VDDP VSS oai211
xrwlb_driver0 rwlb_off0 RWLB0 VDDP VSS wl_driver
xwrite_select0 write_low0_n high0_n write_select0 VDDP VSS nor2
xwwl_pre0 write_select0 wwl_n0 VDDP VSS inv_1
xwwl_driver0 wwl_n0 WWL0 VDDP VSS wl_driver
xclamp_rwl0 RWL0 CLAMP VSS wl_clamp
xclamp_rwlb0 RWLB0 CLAMP VSS wl_clamp
xclamp_wwl0 WWL0 CLAMP VSS wl_clamp

* row 1
xread_select1 read_low1_n high0_n read_select1 VDDP VSS nor2
xrwl_pre1 read_select1 rwl_n1 VDDP VSS inv_1
xrwl_driver1 rwl_n1 RWL1 VDDP VSS wl_driver
xrwlb_gate1 low1_n high0_n rwl_n1 clamp_n rwlb_off1 VDDP VSS oai211
xrwlb_driver1 rwlb_off1 RWLB1 VDDP VSS wl_driver
xwrite_select1 write_low1_n high0_n write_select1 VDDP VSS nor2
xwwl_pre1 write_select1 wwl_n1 VDDP VSS inv_1
xwwl_driver1 wwl_n1 WWL1 VDDP VSS wl_driver
xclamp_rwl1 RWL1 CLAMP VSS wl_clamp
xclamp_rwlb1 RWLB1 CLAMP VSS wl_clamp
xclamp_wwl1 WWL1 CLAMP VSS wl_clamp

* row 2
xread_select2 read_low2_n high0_n read_select2 VDDP VSS nor2
xrwl_pre2 read_select2 rwl_n2 VDDP VSS inv_1
xrwl_driver2 rwl_n2 RWL2 VDDP VSS wl_driver
xrwlb_gate2 low2_n high0_n rwl_n2 clamp_n rwlb_off2 VDDP VSS oai211
xrwlb_driver2 rwlb_off2 RWLB2 VDDP VSS wl_driver
xwrite_select2 write_low2_n high0_n write_select2 VDDP VSS nor2
xwwl_pre2 write_select2 wwl_n2 VDDP VSS inv_1
xwwl_driver2 wwl_n2 WWL2 VDDP VSS wl_driver
xclamp_rwl2 RWL2 CLAMP VSS wl_clamp
xclamp_rwlb2 RWLB2 CLAMP VSS wl_clamp
xclamp_wwl2 WWL2 CLAMP VSS wl_clamp

* row 3
xread_select3 read_low3_n high0_n read_select3 VDDP VSS nor2
xrwl_pre3 read_select3 rwl_n3 VDDP VSS inv_1
xrwl_driver3 rwl_n3 RWL3 VDDP VSS wl_driver
xrwlb_gate3 low3_n high0_n rwl_n3 clamp_n rwlb_off3 VDDP VSS oai211
xrwlb_driver3 rwlb_off3 RWLB3 VDDP VSS wl_driver
xwrite_select3 write_low3_n high0_n write_select3 VDDP VSS nor2
xwwl_pre3 write_select3 wwl_n3 VDDP VSS inv_1
xwwl_driver3 wwl_n3 WWL3 VDDP VSS wl_driver
xclamp_rwl3 RWL3 CLAMP VSS wl_clamp
xclamp_rwlb3 RWLB3 CLAMP VSS wl_clamp
xclamp_wwl3 WWL3 CLAMP VSS wl_clamp

* row 4
xread_select4 read_low0_n high1_n read_select4 VDDP VSS nor2
xrwl_pre4 read_select4 rwl_n4 VDDP VSS inv_1
xrwl_driver4 rwl_n4 RWL4 VDDP VSS wl_driver
xrwlb_gate4 low0_n high1_n rwl_n4 clamp_n rwlb_off4 VDDP VSS oai211
xrwlb_driver4 rwlb_off4 RWLB4 VDDP VSS wl_driver
xwrite_select4 write_low0_n high1_n write_select4 VDDP VSS nor2
xwwl_pre4 write_select4 wwl_n4 VDDP VSS inv_1
xwwl_driver4 wwl_n4 WWL4 VDDP VSS wl_driver
xclamp_rwl4 RWL4 CLAMP VSS wl_clamp
xclamp_rwlb4 RWLB4 CLAMP VSS wl_clamp
xclamp_wwl4 WWL4 CLAMP VSS wl_clamp

* row 5
xread_select5 read_low1_n high1_n read_select5 VDDP VSS nor2
xrwl_pre5 read_select5 rwl_n5 VDDP VSS inv_1
xrwl_driver5 rwl_n5 RWL5 VDDP VSS wl_driver
xrwlb_gate5 low1_n high1_n rwl_n5 clamp_n rwlb_off5 VDDP VSS oai211
xrwlb_driver5 rwlb_off5 RWLB5 VDDP VSS wl_driver
xwrite_select5 write_low1_n high1_n write_select5 VDDP VSS nor2
xwwl_pre5 write_select5 wwl_n5 VDDP VSS inv_1
xwwl_driver5 wwl_n5 WWL5 VDDP VSS wl_driver
xclamp_rwl5 RWL5 CLAMP VSS wl_clamp
xclamp_rwlb5 RWLB5 CLAMP VSS wl_clamp
xclamp_wwl5 WWL5 CLAMP VSS wl_clamp

* row 6
xread_select6 read_low2_n high1_n read_select6 VDDP VSS nor2
xrwl_pre6 read_select6 rwl_n6 VDDP VSS inv_1
xrwl_driver6 rwl_n6 RWL6 VDDP VSS wl_driver
xrwlb_gate6 low2_n high1_n rwl_n6 clamp_n rwlb_off6 VDDP VSS oai211
xrwlb_driver6 rwlb_off6 RWLB6 VDDP VSS wl_driver
xwrite_select6 write_low2_n high1_n write_select6 VDDP VSS nor2
xwwl_pre6 write_select6 wwl_n6 VDDP VSS inv_1
xwwl_driver6 wwl_n6 WWL6 VDDP VSS wl_driver
xclamp_rwl6 RWL6 CLAMP VSS wl_clamp
xclamp_rwlb6 RWLB6 CLAMP VSS wl_clamp
xclamp_wwl6 WWL6 CLAMP VSS wl_clamp

* row 7
xread_select7 read_low3_n high1_n read_select7 VDDP VSS nor2
xrwl_pre7 read_select7 rwl_n7 VDDP VSS inv_1
xrwl_driver7 rwl_n7 RWL7 VDDP VSS wl_driver
xrwlb_gate7 low3_n high1_n rwl_n7 clamp_n rwlb_off7 VDDP VSS oai211
xrwlb_driver7 rwlb_off7 RWLB7 VDDP VSS wl_driver
xwrite_select7 write_low3_n high1_n write_select7 VDDP VSS nor2
xwwl_pre7 write_select7 wwl_n7 VDDP VSS inv_1
xwwl_driver7 wwl_n7 WWL7 VDDP VSS wl_driver
xclamp_rwl7 RWL7 CLAMP VSS wl_clamp
xclamp_rwlb7 RWLB7 CLAMP VSS wl_clamp
xclamp_wwl7 WWL7 CLAMP VSS wl_clamp

* row 8
xread_select8 read_low0_n high2_n read_select8 VDDP VSS nor2
xrwl_pre8 read_select8 rwl_n8 VDDP VSS inv_1
xrwl_driver8 rwl_n8 RWL8 VDDP VSS wl_driver
xrwlb_gate8 low0_n high2_n rwl_n8 clamp_n rwlb_off8 VDDP VSS oai211
xrwlb_driver8 rwlb_off8 RWLB8 VDDP VSS wl_driver
xwrite_select8 write_low0_n high2_n write_select8 VDDP VSS nor2
xwwl_pre8 write_select8 wwl_n8 VDDP VSS inv_1
xwwl_driver8 wwl_n8 WWL8 VDDP VSS wl_driver
xclamp_rwl8 RWL8 CLAMP VSS wl_clamp
xclamp_rwlb8 RWLB8 CLAMP VSS wl_clamp
xclamp_wwl8 WWL8 CLAMP VSS wl_clamp

* row 9
xread_select9 read_low1_n high2_n read_select9 VDDP VSS nor2
xrwl_pre9 read_select9 rwl_n9 VDDP VSS inv_1
xrwl_driver9 rwl_n9 RWL9 VDDP VSS wl_driver
xrwlb_gate9 low1_n high2_n rwl_n9 clamp_n rwlb_off9 VDDP VSS oai211
xrwlb_driver9 rwlb_off9 RWLB9 VDDP VSS wl_driver
xwrite_select9 write_low1_n high2_n write_select9 VDDP VSS nor2
xwwl_pre9 write_select9 wwl_n9 VDDP VSS inv_1
xwwl_driver9 wwl_n9 WWL9 VDDP VSS wl_driver
xclamp_rwl9 RWL9 CLAMP VSS wl_clamp
xclamp_rwlb9 RWLB9 CLAMP VSS wl_clamp
xclamp_wwl9 WWL9 CLAMP VSS wl_clamp

* row 10
xread_select10 read_low2_n high2_n read_select10 VDDP VSS nor2
xrwl_pre10 read_select10 rwl_n10 VDDP VSS inv_1
xrwl_driver10 rwl_n10 RWL10 VDDP VSS wl_driver
xrwlb_gate10 low2_n high2_n rwl_n10 clamp_n rwlb_off10 VDDP VSS oai211
xrwlb_driver10 rwlb_off10 RWLB10 VDDP VSS wl_driver
xwrite_select10 write_low2_n high2_n write_select10 VDDP VSS nor2
xwwl_pre10 write_select10 wwl_n10 VDDP VSS inv_1
xwwl_driver10 wwl_n10 WWL10 VDDP VSS wl_driver
xclamp_rwl10 RWL10 CLAMP VSS wl_clamp
xclamp_rwlb10 RWLB10 CLAMP VSS wl_clamp
xclamp_wwl10 WWL10 CLAMP VSS wl_clamp

* row 11
xread_select11 read_low3_n high2_n read_select11 VDDP VSS nor2
xrwl_pre11 read_select11 rwl_n11 VDDP VSS inv_1
xrwl_driver11 rwl_n11 RWL11 VDDP VSS wl_driver
xrwlb_gate11 low3_n high2_n rwl_n11 clamp_n rwlb_off11 VDDP VSS oai211
xrwlb_driver11 rwlb_off11 RWLB11 VDDP VSS wl_driver
xwrite_select11 write_low3_n high2_n write_select11 VDDP VSS nor2
xwwl_pre11 write_select11 wwl_n11 VDDP VSS inv_1
xwwl_driver11 wwl_n11 WWL11 VDDP VSS wl_driver
xclamp_rwl11 RWL11 CLAMP VSS wl_clamp
xclamp_rwlb11 RWLB11 CLAMP VSS wl_clamp
xclamp_wwl11 WWL11 CLAMP VSS wl_clamp

* row 12
xread_select12 read_low0_n high3_n read_select12 VDDP VSS nor2
xrwl_pre12 read_select12 rwl_n12 VDDP VSS inv_1
xrwl_driver12 rwl_n12 RWL12 VDDP VSS wl_driver
xrwlb_gate12 low0_n high3_n rwl_n12 clamp_n rwlb_off12 VDDP VSS oai211
xrwlb_driver12 rwlb_off12 RWLB12 VDDP VSS wl_driver
xwrite_select12 write_low0_n high3_n write_select12 VDDP VSS nor2
xwwl_pre12 write_select12 wwl_n12 VDDP VSS inv_1
xwwl_driver12 wwl_n12 WWL12 VDDP VSS wl_driver
xclamp_rwl12 RWL12 CLAMP VSS wl_clamp
xclamp_rwlb12 RWLB12 CLAMP VSS wl_clamp
xclamp_wwl12 WWL12 CLAMP VSS wl_clamp

* row 13
xread_select13 read_low1_n high3_n read_select13 VDDP VSS nor2
xrwl_pre13 read_select13 rwl_n13 VDDP VSS inv_1
xrwl_driver13 rwl_n13 RWL13 VDDP VSS wl_driver
xrwlb_gate13 low1_n high3_n rwl_n13 clamp_n rwlb_off13 VDDP VSS oai211
xrwlb_driver13 rwlb_off13 RWLB13 VDDP VSS wl_driver
xwrite_select13 write_low1_n high3_n write_select13 VDDP VSS nor2
xwwl_pre13 write_select13 wwl_n13 VDDP VSS inv_1
xwwl_driver13 wwl_n13 WWL13 VDDP VSS wl_driver
xclamp_rwl13 RWL13 CLAMP VSS wl_clamp
xclamp_rwlb13 RWLB13 CLAMP VSS wl_clamp
xclamp_wwl13 WWL13 CLAMP VSS wl_clamp

* row 14
xread_select14 read_low2_n high3_n read_select14 VDDP VSS nor2
xrwl_pre14 read_select14 rwl_n14 VDDP VSS inv_1
xrwl_driver14 rwl_n14 RWL14 VDDP VSS wl_driver
xrwlb_gate14 low2_n high3_n rwl_n14 clamp_n rwlb_off14 VDDP VSS oai211
xrwlb_driver14 rwlb_off14 RWLB14 VDDP VSS wl_driver
xwrite_select14 write_low2_n high3_n write_select14 VDDP VSS nor2
xwwl_pre14 write_select14 wwl_n14 VDDP VSS inv_1
xwwl_driver14 wwl_n14 WWL14 VDDP VSS wl_driver
xclamp_rwl14 RWL14 CLAMP VSS wl_clamp
xclamp_rwlb14 RWLB14 CLAMP VSS wl_clamp
xclamp_wwl14 WWL14 CLAMP VSS wl_clamp

* row 15
xread_select15 read_low3_n high3_n read_select15 VDDP VSS nor2
xrwl_pre15 read_select15 rwl_n15 VDDP VSS inv_1
xrwl_driver15 rwl_n15 RWL15 VDDP VSS wl_driver
xrwlb_gate15 low3_n high3_n rwl_n15 clamp_n rwlb_off15 VDDP VSS oai211
xrwlb_driver15 rwlb_off15 RWLB15 VDDP VSS wl_driver
xwrite_select15 write_low3_n high3_n write_select15 VDDP VSS nor2
xwwl_pre15 write_select15 wwl_n15 VDDP VSS inv_1
xwwl_driver15 wwl_n15 WWL15 VDDP VSS wl_driver
xclamp_rwl15 RWL15 CLAMP VSS wl_clamp
xclamp_rwlb15 RWLB15 CLAMP VSS wl_clamp
xclamp_wwl15 WWL15 CLAMP VSS wl_clamp

.ends row_decoder
