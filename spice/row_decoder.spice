* Row decoder: 2-to-4 NAND predecoders, PCLK-gated NOR3 row selects, clamped wordline drivers

.subckt row_decoder A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3 RCLK_N WCLK_N CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VSS

* predecoders, active low
xpredecode_low0 A_LB1 A_LB0 low0_n VDDP VSS nand2
xpredecode_low1 A_LB1 A_L0 low1_n VDDP VSS nand2
xpredecode_low2 A_L1 A_LB0 low2_n VDDP VSS nand2
xpredecode_low3 A_L1 A_L0 low3_n VDDP VSS nand2
xpredecode_high0 A_LB3 A_LB2 high0_n VDDP VSS nand2
xpredecode_high1 A_LB3 A_L2 high1_n VDDP VSS nand2
xpredecode_high2 A_L3 A_LB2 high2_n VDDP VSS nand2
xpredecode_high3 A_L3 A_L2 high3_n VDDP VSS nand2

* Rows. RWL and RWLB drivers are cross-coupled, so RWLB falls before RWL rises
* and rises only after RWL has fallen; CLAMP forces all three lines low.

* row 0
xread_select0 low0_n high0_n RCLK_N read_select0 VDDP VSS nor3
xread_select_b0 read_select0 read_select_b0 VDDP VSS inv_1
xrwl_driver0 read_select_b0 RWLB0 CLAMP RWL0 VDDP VSS nor3_drv
xrwlb_driver0 read_select0 RWL0 CLAMP RWLB0 VDDP VSS nor3_drv
xwrite_select0 low0_n high0_n WCLK_N write_select0 VDDP VSS nor3
xwrite_select_b0 write_select0 write_select_b0 VDDP VSS inv_1
xwwl_driver0 write_select_b0 CLAMP WWL0 VDDP VSS nor2_drv
xclamp_rwl0 RWL0 CLAMP VSS wl_clamp
xclamp_rwlb0 RWLB0 CLAMP VSS wl_clamp
xclamp_wwl0 WWL0 CLAMP VSS wl_clamp

* row 1
xread_select1 low1_n high0_n RCLK_N read_select1 VDDP VSS nor3
xread_select_b1 read_select1 read_select_b1 VDDP VSS inv_1
xrwl_driver1 read_select_b1 RWLB1 CLAMP RWL1 VDDP VSS nor3_drv
xrwlb_driver1 read_select1 RWL1 CLAMP RWLB1 VDDP VSS nor3_drv
xwrite_select1 low1_n high0_n WCLK_N write_select1 VDDP VSS nor3
xwrite_select_b1 write_select1 write_select_b1 VDDP VSS inv_1
xwwl_driver1 write_select_b1 CLAMP WWL1 VDDP VSS nor2_drv
xclamp_rwl1 RWL1 CLAMP VSS wl_clamp
xclamp_rwlb1 RWLB1 CLAMP VSS wl_clamp
xclamp_wwl1 WWL1 CLAMP VSS wl_clamp

* row 2
xread_select2 low2_n high0_n RCLK_N read_select2 VDDP VSS nor3
xread_select_b2 read_select2 read_select_b2 VDDP VSS inv_1
xrwl_driver2 read_select_b2 RWLB2 CLAMP RWL2 VDDP VSS nor3_drv
xrwlb_driver2 read_select2 RWL2 CLAMP RWLB2 VDDP VSS nor3_drv
xwrite_select2 low2_n high0_n WCLK_N write_select2 VDDP VSS nor3
xwrite_select_b2 write_select2 write_select_b2 VDDP VSS inv_1
xwwl_driver2 write_select_b2 CLAMP WWL2 VDDP VSS nor2_drv
xclamp_rwl2 RWL2 CLAMP VSS wl_clamp
xclamp_rwlb2 RWLB2 CLAMP VSS wl_clamp
xclamp_wwl2 WWL2 CLAMP VSS wl_clamp

* row 3
xread_select3 low3_n high0_n RCLK_N read_select3 VDDP VSS nor3
xread_select_b3 read_select3 read_select_b3 VDDP VSS inv_1
xrwl_driver3 read_select_b3 RWLB3 CLAMP RWL3 VDDP VSS nor3_drv
xrwlb_driver3 read_select3 RWL3 CLAMP RWLB3 VDDP VSS nor3_drv
xwrite_select3 low3_n high0_n WCLK_N write_select3 VDDP VSS nor3
xwrite_select_b3 write_select3 write_select_b3 VDDP VSS inv_1
xwwl_driver3 write_select_b3 CLAMP WWL3 VDDP VSS nor2_drv
xclamp_rwl3 RWL3 CLAMP VSS wl_clamp
xclamp_rwlb3 RWLB3 CLAMP VSS wl_clamp
xclamp_wwl3 WWL3 CLAMP VSS wl_clamp

* row 4
xread_select4 low0_n high1_n RCLK_N read_select4 VDDP VSS nor3
xread_select_b4 read_select4 read_select_b4 VDDP VSS inv_1
xrwl_driver4 read_select_b4 RWLB4 CLAMP RWL4 VDDP VSS nor3_drv
xrwlb_driver4 read_select4 RWL4 CLAMP RWLB4 VDDP VSS nor3_drv
xwrite_select4 low0_n high1_n WCLK_N write_select4 VDDP VSS nor3
xwrite_select_b4 write_select4 write_select_b4 VDDP VSS inv_1
xwwl_driver4 write_select_b4 CLAMP WWL4 VDDP VSS nor2_drv
xclamp_rwl4 RWL4 CLAMP VSS wl_clamp
xclamp_rwlb4 RWLB4 CLAMP VSS wl_clamp
xclamp_wwl4 WWL4 CLAMP VSS wl_clamp

* row 5
xread_select5 low1_n high1_n RCLK_N read_select5 VDDP VSS nor3
xread_select_b5 read_select5 read_select_b5 VDDP VSS inv_1
xrwl_driver5 read_select_b5 RWLB5 CLAMP RWL5 VDDP VSS nor3_drv
xrwlb_driver5 read_select5 RWL5 CLAMP RWLB5 VDDP VSS nor3_drv
xwrite_select5 low1_n high1_n WCLK_N write_select5 VDDP VSS nor3
xwrite_select_b5 write_select5 write_select_b5 VDDP VSS inv_1
xwwl_driver5 write_select_b5 CLAMP WWL5 VDDP VSS nor2_drv
xclamp_rwl5 RWL5 CLAMP VSS wl_clamp
xclamp_rwlb5 RWLB5 CLAMP VSS wl_clamp
xclamp_wwl5 WWL5 CLAMP VSS wl_clamp

* row 6
xread_select6 low2_n high1_n RCLK_N read_select6 VDDP VSS nor3
xread_select_b6 read_select6 read_select_b6 VDDP VSS inv_1
xrwl_driver6 read_select_b6 RWLB6 CLAMP RWL6 VDDP VSS nor3_drv
xrwlb_driver6 read_select6 RWL6 CLAMP RWLB6 VDDP VSS nor3_drv
xwrite_select6 low2_n high1_n WCLK_N write_select6 VDDP VSS nor3
xwrite_select_b6 write_select6 write_select_b6 VDDP VSS inv_1
xwwl_driver6 write_select_b6 CLAMP WWL6 VDDP VSS nor2_drv
xclamp_rwl6 RWL6 CLAMP VSS wl_clamp
xclamp_rwlb6 RWLB6 CLAMP VSS wl_clamp
xclamp_wwl6 WWL6 CLAMP VSS wl_clamp

* row 7
xread_select7 low3_n high1_n RCLK_N read_select7 VDDP VSS nor3
xread_select_b7 read_select7 read_select_b7 VDDP VSS inv_1
xrwl_driver7 read_select_b7 RWLB7 CLAMP RWL7 VDDP VSS nor3_drv
xrwlb_driver7 read_select7 RWL7 CLAMP RWLB7 VDDP VSS nor3_drv
xwrite_select7 low3_n high1_n WCLK_N write_select7 VDDP VSS nor3
xwrite_select_b7 write_select7 write_select_b7 VDDP VSS inv_1
xwwl_driver7 write_select_b7 CLAMP WWL7 VDDP VSS nor2_drv
xclamp_rwl7 RWL7 CLAMP VSS wl_clamp
xclamp_rwlb7 RWLB7 CLAMP VSS wl_clamp
xclamp_wwl7 WWL7 CLAMP VSS wl_clamp

* row 8
xread_select8 low0_n high2_n RCLK_N read_select8 VDDP VSS nor3
xread_select_b8 read_select8 read_select_b8 VDDP VSS inv_1
xrwl_driver8 read_select_b8 RWLB8 CLAMP RWL8 VDDP VSS nor3_drv
xrwlb_driver8 read_select8 RWL8 CLAMP RWLB8 VDDP VSS nor3_drv
xwrite_select8 low0_n high2_n WCLK_N write_select8 VDDP VSS nor3
xwrite_select_b8 write_select8 write_select_b8 VDDP VSS inv_1
xwwl_driver8 write_select_b8 CLAMP WWL8 VDDP VSS nor2_drv
xclamp_rwl8 RWL8 CLAMP VSS wl_clamp
xclamp_rwlb8 RWLB8 CLAMP VSS wl_clamp
xclamp_wwl8 WWL8 CLAMP VSS wl_clamp

* row 9
xread_select9 low1_n high2_n RCLK_N read_select9 VDDP VSS nor3
xread_select_b9 read_select9 read_select_b9 VDDP VSS inv_1
xrwl_driver9 read_select_b9 RWLB9 CLAMP RWL9 VDDP VSS nor3_drv
xrwlb_driver9 read_select9 RWL9 CLAMP RWLB9 VDDP VSS nor3_drv
xwrite_select9 low1_n high2_n WCLK_N write_select9 VDDP VSS nor3
xwrite_select_b9 write_select9 write_select_b9 VDDP VSS inv_1
xwwl_driver9 write_select_b9 CLAMP WWL9 VDDP VSS nor2_drv
xclamp_rwl9 RWL9 CLAMP VSS wl_clamp
xclamp_rwlb9 RWLB9 CLAMP VSS wl_clamp
xclamp_wwl9 WWL9 CLAMP VSS wl_clamp

* row 10
xread_select10 low2_n high2_n RCLK_N read_select10 VDDP VSS nor3
xread_select_b10 read_select10 read_select_b10 VDDP VSS inv_1
xrwl_driver10 read_select_b10 RWLB10 CLAMP RWL10 VDDP VSS nor3_drv
xrwlb_driver10 read_select10 RWL10 CLAMP RWLB10 VDDP VSS nor3_drv
xwrite_select10 low2_n high2_n WCLK_N write_select10 VDDP VSS nor3
xwrite_select_b10 write_select10 write_select_b10 VDDP VSS inv_1
xwwl_driver10 write_select_b10 CLAMP WWL10 VDDP VSS nor2_drv
xclamp_rwl10 RWL10 CLAMP VSS wl_clamp
xclamp_rwlb10 RWLB10 CLAMP VSS wl_clamp
xclamp_wwl10 WWL10 CLAMP VSS wl_clamp

* row 11
xread_select11 low3_n high2_n RCLK_N read_select11 VDDP VSS nor3
xread_select_b11 read_select11 read_select_b11 VDDP VSS inv_1
xrwl_driver11 read_select_b11 RWLB11 CLAMP RWL11 VDDP VSS nor3_drv
xrwlb_driver11 read_select11 RWL11 CLAMP RWLB11 VDDP VSS nor3_drv
xwrite_select11 low3_n high2_n WCLK_N write_select11 VDDP VSS nor3
xwrite_select_b11 write_select11 write_select_b11 VDDP VSS inv_1
xwwl_driver11 write_select_b11 CLAMP WWL11 VDDP VSS nor2_drv
xclamp_rwl11 RWL11 CLAMP VSS wl_clamp
xclamp_rwlb11 RWLB11 CLAMP VSS wl_clamp
xclamp_wwl11 WWL11 CLAMP VSS wl_clamp

* row 12
xread_select12 low0_n high3_n RCLK_N read_select12 VDDP VSS nor3
xread_select_b12 read_select12 read_select_b12 VDDP VSS inv_1
xrwl_driver12 read_select_b12 RWLB12 CLAMP RWL12 VDDP VSS nor3_drv
xrwlb_driver12 read_select12 RWL12 CLAMP RWLB12 VDDP VSS nor3_drv
xwrite_select12 low0_n high3_n WCLK_N write_select12 VDDP VSS nor3
xwrite_select_b12 write_select12 write_select_b12 VDDP VSS inv_1
xwwl_driver12 write_select_b12 CLAMP WWL12 VDDP VSS nor2_drv
xclamp_rwl12 RWL12 CLAMP VSS wl_clamp
xclamp_rwlb12 RWLB12 CLAMP VSS wl_clamp
xclamp_wwl12 WWL12 CLAMP VSS wl_clamp

* row 13
xread_select13 low1_n high3_n RCLK_N read_select13 VDDP VSS nor3
xread_select_b13 read_select13 read_select_b13 VDDP VSS inv_1
xrwl_driver13 read_select_b13 RWLB13 CLAMP RWL13 VDDP VSS nor3_drv
xrwlb_driver13 read_select13 RWL13 CLAMP RWLB13 VDDP VSS nor3_drv
xwrite_select13 low1_n high3_n WCLK_N write_select13 VDDP VSS nor3
xwrite_select_b13 write_select13 write_select_b13 VDDP VSS inv_1
xwwl_driver13 write_select_b13 CLAMP WWL13 VDDP VSS nor2_drv
xclamp_rwl13 RWL13 CLAMP VSS wl_clamp
xclamp_rwlb13 RWLB13 CLAMP VSS wl_clamp
xclamp_wwl13 WWL13 CLAMP VSS wl_clamp

* row 14
xread_select14 low2_n high3_n RCLK_N read_select14 VDDP VSS nor3
xread_select_b14 read_select14 read_select_b14 VDDP VSS inv_1
xrwl_driver14 read_select_b14 RWLB14 CLAMP RWL14 VDDP VSS nor3_drv
xrwlb_driver14 read_select14 RWL14 CLAMP RWLB14 VDDP VSS nor3_drv
xwrite_select14 low2_n high3_n WCLK_N write_select14 VDDP VSS nor3
xwrite_select_b14 write_select14 write_select_b14 VDDP VSS inv_1
xwwl_driver14 write_select_b14 CLAMP WWL14 VDDP VSS nor2_drv
xclamp_rwl14 RWL14 CLAMP VSS wl_clamp
xclamp_rwlb14 RWLB14 CLAMP VSS wl_clamp
xclamp_wwl14 WWL14 CLAMP VSS wl_clamp

* row 15
xread_select15 low3_n high3_n RCLK_N read_select15 VDDP VSS nor3
xread_select_b15 read_select15 read_select_b15 VDDP VSS inv_1
xrwl_driver15 read_select_b15 RWLB15 CLAMP RWL15 VDDP VSS nor3_drv
xrwlb_driver15 read_select15 RWL15 CLAMP RWLB15 VDDP VSS nor3_drv
xwrite_select15 low3_n high3_n WCLK_N write_select15 VDDP VSS nor3
xwrite_select_b15 write_select15 write_select_b15 VDDP VSS inv_1
xwwl_driver15 write_select_b15 CLAMP WWL15 VDDP VSS nor2_drv
xclamp_rwl15 RWL15 CLAMP VSS wl_clamp
xclamp_rwlb15 RWLB15 CLAMP VSS wl_clamp
xclamp_wwl15 WWL15 CLAMP VSS wl_clamp

.ends row_decoder
