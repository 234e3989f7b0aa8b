* Predecoder: the NAND predecoders that drive the row bus of the core

* Bus wire loads. Along the rows each line is drawn in the row slices and
* comes with their extraction. Its run from the predecoders to the core's
* edge is not drawn yet and keeps an estimate: 16 um at 0.15 fF/um, times
* 1.9, since the drawn column's lines came out 1.6 to 1.9 times their
* estimates (4.6 fF).

.subckt predecoder A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3 PCLK_READ PCLK_WRITE READ_EN WRITE_EN CLAMP
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
+ low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n
+ VDDP VSS

xclamp_inv CLAMP clamp_n VDDP VSS inv_1
cwire_clamp_n clamp_n VSS 4.6f

* high predecoders, unclocked
xpredecode_high0 A_LB3 A_LB2 high0_n VDDP VSS nand2
xpredecode_high1 A_LB3 A_L2 high1_n VDDP VSS nand2
xpredecode_high2 A_L3 A_LB2 high2_n VDDP VSS nand2
xpredecode_high3 A_L3 A_L2 high3_n VDDP VSS nand2
cwire_high0_n high0_n VSS 4.6f
cwire_high1_n high1_n VSS 4.6f
cwire_high2_n high2_n VSS 4.6f
cwire_high3_n high3_n VSS 4.6f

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
cwire_read_low0 read_low0_n VSS 4.6f
xread_low1_0 PCLK_READ read_pre1 read_low1_n VDDP VSS nand2
xread_low1_1 PCLK_READ read_pre1 read_low1_n VDDP VSS nand2
cwire_read_low1 read_low1_n VSS 4.6f
xread_low2_0 PCLK_READ read_pre2 read_low2_n VDDP VSS nand2
xread_low2_1 PCLK_READ read_pre2 read_low2_n VDDP VSS nand2
cwire_read_low2 read_low2_n VSS 4.6f
xread_low3_0 PCLK_READ read_pre3 read_low3_n VDDP VSS nand2
xread_low3_1 PCLK_READ read_pre3 read_low3_n VDDP VSS nand2
cwire_read_low3 read_low3_n VSS 4.6f
xwrite_low0_0 PCLK_WRITE write_pre0 write_low0_n VDDP VSS nand2
xwrite_low0_1 PCLK_WRITE write_pre0 write_low0_n VDDP VSS nand2
cwire_write_low0 write_low0_n VSS 4.6f
xwrite_low1_0 PCLK_WRITE write_pre1 write_low1_n VDDP VSS nand2
xwrite_low1_1 PCLK_WRITE write_pre1 write_low1_n VDDP VSS nand2
cwire_write_low1 write_low1_n VSS 4.6f
xwrite_low2_0 PCLK_WRITE write_pre2 write_low2_n VDDP VSS nand2
xwrite_low2_1 PCLK_WRITE write_pre2 write_low2_n VDDP VSS nand2
cwire_write_low2 write_low2_n VSS 4.6f
xwrite_low3_0 PCLK_WRITE write_pre3 write_low3_n VDDP VSS nand2
xwrite_low3_1 PCLK_WRITE write_pre3 write_low3_n VDDP VSS nand2
cwire_write_low3 write_low3_n VSS 4.6f

* Unclocked low predecode for the RWLB gates. The gates take the active-low
* lines as they come, so no inverted copy of a low or high line runs along
* the decoder, and an address change charges two lines instead of four.
xpredecode_low0 A_LB1 A_LB0 low0_n VDDP VSS nand2
xpredecode_low1 A_LB1 A_L0 low1_n VDDP VSS nand2
xpredecode_low2 A_L1 A_LB0 low2_n VDDP VSS nand2
xpredecode_low3 A_L1 A_L0 low3_n VDDP VSS nand2
cwire_low0_n low0_n VSS 4.6f
cwire_low1_n low1_n VSS 4.6f
cwire_low2_n low2_n VSS 4.6f
cwire_low3_n low3_n VSS 4.6f

.ends predecoder
