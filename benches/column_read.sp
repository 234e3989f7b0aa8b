* Column read: RBL separation, access time and sense margin under the macro's own timing
* Written by benches/macro_bench.py; edit the generator, not this file.

.include $ROOT/spice/clock_gate.spice
.include $ROOT/spice/predecoder.spice
.include $ROOT/spice/copy_loads.spice
.include $ROOT/spice/control.spice

vdd vdd 0 {vdd}

* clock, 15 ns high phase, through the macro's CLK buffer and clock gate
vclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)
rclk clk_source clk 1k
xclk_in clk clk_b vdd 0 inv_4
xclk_buf clk_b clk_i vdd 0 inv_1
xclock_gate clk write_clock_en pclk0 vdd 0 clock_gate
xclock_gate_read clk vdd pclk_read vdd 0 clock_gate

* PCLK0 in write cycles only, as in the macro
xwrite_clock_gate vdd write_en vdd write_clock_en_b vdd 0 nand3
xwrite_clock_inv write_clock_en_b write_clock_en vdd 0 inv_1

* a read of row 7 in every cycle
vcen cen_source 0 0
rcen cen_source cen 1k
vwen wen_source 0 {vdd}
rwen wen_source wen 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k
va0 a0_source 0 {vdd}
ra0 a0_source a0 1k
va1 a1_source 0 {vdd}
ra1 a1_source a1 1k
va2 a2_source 0 {vdd}
ra2 a2_source a2 1k
va3 a3_source 0 0
ra3 a3_source a3 1k

* timing, address latches and row drivers of the macro
xcontrol pclk0 pclk_read clk_i clk_b vdd cen wen clamp lclk dclk read_en write_en we pre_n sck vdd vdd 0 control
xaddress0 a0 lclk a_l0 a_lb0 vdd 0 in_latch
xaddress1 a1 lclk a_l1 a_lb1 vdd 0 in_latch
xaddress2 a2 lclk a_l2 a_lb2 vdd 0 in_latch
xaddress3 a3 lclk a_l3 a_lb3 vdd 0 in_latch
xpredecoder a_l0 a_l1 a_l2 a_l3 a_lb0 a_lb1 a_lb2 a_lb3 pclk_read pclk0 read_en write_en clamp
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n vdd 0 predecoder
xrow0 rwl0 rwlb0 wwl0 read_low0_n write_low0_n low0_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow1 rwl1 rwlb1 wwl1 read_low1_n write_low1_n low1_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow2 rwl2 rwlb2 wwl2 read_low2_n write_low2_n low2_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow3 rwl3 rwlb3 wwl3 read_low3_n write_low3_n low3_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow4 rwl4 rwlb4 wwl4 read_low0_n write_low0_n low0_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow5 rwl5 rwlb5 wwl5 read_low1_n write_low1_n low1_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow6 rwl6 rwlb6 wwl6 read_low2_n write_low2_n low2_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow7 rwl7 rwlb7 wwl7 read_low3_n write_low3_n low3_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow8 rwl8 rwlb8 wwl8 read_low0_n write_low0_n low0_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow9 rwl9 rwlb9 wwl9 read_low1_n write_low1_n low1_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow10 rwl10 rwlb10 wwl10 read_low2_n write_low2_n low2_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow11 rwl11 rwlb11 wwl11 read_low3_n write_low3_n low3_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow12 rwl12 rwlb12 wwl12 read_low0_n write_low0_n low0_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow13 rwl13 rwlb13 wwl13 read_low1_n write_low1_n low1_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow14 rwl14 rwlb14 wwl14 read_low2_n write_low2_n low2_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice
xrow15 rwl15 rwlb15 wwl15 read_low3_n write_low3_n low3_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice

* row wires, 64 um at 0.15 fF/um
cwire_rwl0 rwl0 0 9.6f
cwire_rwlb0 rwlb0 0 9.6f
cwire_wwl0 wwl0 0 9.6f
cwire_rwl1 rwl1 0 9.6f
cwire_rwlb1 rwlb1 0 9.6f
cwire_wwl1 wwl1 0 9.6f
cwire_rwl2 rwl2 0 9.6f
cwire_rwlb2 rwlb2 0 9.6f
cwire_wwl2 wwl2 0 9.6f
cwire_rwl3 rwl3 0 9.6f
cwire_rwlb3 rwlb3 0 9.6f
cwire_wwl3 wwl3 0 9.6f
cwire_rwl4 rwl4 0 9.6f
cwire_rwlb4 rwlb4 0 9.6f
cwire_wwl4 wwl4 0 9.6f
cwire_rwl5 rwl5 0 9.6f
cwire_rwlb5 rwlb5 0 9.6f
cwire_wwl5 wwl5 0 9.6f
cwire_rwl6 rwl6 0 9.6f
cwire_rwlb6 rwlb6 0 9.6f
cwire_wwl6 wwl6 0 9.6f
cwire_rwl7 rwl7 0 9.6f
cwire_rwlb7 rwlb7 0 9.6f
cwire_wwl7 wwl7 0 9.6f
cwire_rwl8 rwl8 0 9.6f
cwire_rwlb8 rwlb8 0 9.6f
cwire_wwl8 wwl8 0 9.6f
cwire_rwl9 rwl9 0 9.6f
cwire_rwlb9 rwlb9 0 9.6f
cwire_wwl9 wwl9 0 9.6f
cwire_rwl10 rwl10 0 9.6f
cwire_rwlb10 rwlb10 0 9.6f
cwire_wwl10 wwl10 0 9.6f
cwire_rwl11 rwl11 0 9.6f
cwire_rwlb11 rwlb11 0 9.6f
cwire_wwl11 wwl11 0 9.6f
cwire_rwl12 rwl12 0 9.6f
cwire_rwlb12 rwlb12 0 9.6f
cwire_wwl12 wwl12 0 9.6f
cwire_rwl13 rwl13 0 9.6f
cwire_rwlb13 rwlb13 0 9.6f
cwire_wwl13 wwl13 0 9.6f
cwire_rwl14 rwl14 0 9.6f
cwire_rwlb14 rwlb14 0 9.6f
cwire_wwl14 wwl14 0 9.6f
cwire_rwl15 rwl15 0 9.6f
cwire_rwlb15 rwlb15 0 9.6f
cwire_wwl15 wwl15 0 9.6f

* 16 columns with their idle write drivers and output registers
xcolumn0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl0 wblb0 pre_n so0 vdd vdd 0 read_column
xcolumn1 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl1 wblb1 pre_n so1 vdd vdd 0 read_column
xcolumn2 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl2 wblb2 pre_n so2 vdd vdd 0 read_column
xcolumn3 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl3 wblb3 pre_n so3 vdd vdd 0 read_column
xcolumn4 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl4 wblb4 pre_n so4 vdd vdd 0 read_column
xcolumn5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl5 wblb5 pre_n so5 vdd vdd 0 read_column
xcolumn6 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl6 wblb6 pre_n so6 vdd vdd 0 read_column
xcolumn7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl7 wblb7 pre_n so7 vdd vdd 0 read_column
xcolumn8 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl8 wblb8 pre_n so8 vdd vdd 0 read_column
xcolumn9 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl9 wblb9 pre_n so9 vdd vdd 0 read_column
xcolumn10 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl10 wblb10 pre_n so10 vdd vdd 0 read_column
xcolumn11 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl11 wblb11 pre_n so11 vdd vdd 0 read_column
xcolumn12 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl12 wblb12 pre_n so12 vdd vdd 0 read_column
xcolumn13 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl13 wblb13 pre_n so13 vdd vdd 0 read_column
xcolumn14 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl14 wblb14 pre_n so14 vdd vdd 0 read_column
xcolumn15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl15 wblb15 pre_n so15 vdd vdd 0 read_column
xwrite_driver0 0 we wbl0 wblb0 vdd 0 write_driver
xwrite_driver1 0 we wbl1 wblb1 vdd 0 write_driver
xwrite_driver2 0 we wbl2 wblb2 vdd 0 write_driver
xwrite_driver3 0 we wbl3 wblb3 vdd 0 write_driver
xwrite_driver4 0 we wbl4 wblb4 vdd 0 write_driver
xwrite_driver5 0 we wbl5 wblb5 vdd 0 write_driver
xwrite_driver6 0 we wbl6 wblb6 vdd 0 write_driver
xwrite_driver7 0 we wbl7 wblb7 vdd 0 write_driver
xwrite_driver8 0 we wbl8 wblb8 vdd 0 write_driver
xwrite_driver9 0 we wbl9 wblb9 vdd 0 write_driver
xwrite_driver10 0 we wbl10 wblb10 vdd 0 write_driver
xwrite_driver11 0 we wbl11 wblb11 vdd 0 write_driver
xwrite_driver12 0 we wbl12 wblb12 vdd 0 write_driver
xwrite_driver13 0 we wbl13 wblb13 vdd 0 write_driver
xwrite_driver14 0 we wbl14 wblb14 vdd 0 write_driver
xwrite_driver15 0 we wbl15 wblb15 vdd 0 write_driver
xout_reg0 so0 sck q0 qb0 vdd 0 out_reg
xout_reg1 so1 sck q1 qb1 vdd 0 out_reg
xout_reg2 so2 sck q2 qb2 vdd 0 out_reg
xout_reg3 so3 sck q3 qb3 vdd 0 out_reg
xout_reg4 so4 sck q4 qb4 vdd 0 out_reg
xout_reg5 so5 sck q5 qb5 vdd 0 out_reg
xout_reg6 so6 sck q6 qb6 vdd 0 out_reg
xout_reg7 so7 sck q7 qb7 vdd 0 out_reg
xout_reg8 so8 sck q8 qb8 vdd 0 out_reg
xout_reg9 so9 sck q9 qb9 vdd 0 out_reg
xout_reg10 so10 sck q10 qb10 vdd 0 out_reg
xout_reg11 so11 sck q11 qb11 vdd 0 out_reg
xout_reg12 so12 sck q12 qb12 vdd 0 out_reg
xout_reg13 so13 sck q13 qb13 vdd 0 out_reg
xout_reg14 so14 sck q14 qb14 vdd 0 out_reg
xout_reg15 so15 sck q15 qb15 vdd 0 out_reg

* sense trip point: one more sense stage with its input tied to its output
xtrip trip trip vdd 0 sense

* Column contents. Columns 0 to 3 read a stored 0 and 4 to 7 a stored 1, with
* neighbours all 0, all 1, checkerboard and inverse checkerboard; 8 to 15 repeat them.
.ic v(xcolumn0.xcell0.q)=0 v(xcolumn0.xcell0.qb)={vdd}
.ic v(xcolumn0.xcell1.q)=0 v(xcolumn0.xcell1.qb)={vdd}
.ic v(xcolumn0.xcell2.q)=0 v(xcolumn0.xcell2.qb)={vdd}
.ic v(xcolumn0.xcell3.q)=0 v(xcolumn0.xcell3.qb)={vdd}
.ic v(xcolumn0.xcell4.q)=0 v(xcolumn0.xcell4.qb)={vdd}
.ic v(xcolumn0.xcell5.q)=0 v(xcolumn0.xcell5.qb)={vdd}
.ic v(xcolumn0.xcell6.q)=0 v(xcolumn0.xcell6.qb)={vdd}
.ic v(xcolumn0.xcell7.q)=0 v(xcolumn0.xcell7.qb)={vdd}
.ic v(xcolumn0.xcell8.q)=0 v(xcolumn0.xcell8.qb)={vdd}
.ic v(xcolumn0.xcell9.q)=0 v(xcolumn0.xcell9.qb)={vdd}
.ic v(xcolumn0.xcell10.q)=0 v(xcolumn0.xcell10.qb)={vdd}
.ic v(xcolumn0.xcell11.q)=0 v(xcolumn0.xcell11.qb)={vdd}
.ic v(xcolumn0.xcell12.q)=0 v(xcolumn0.xcell12.qb)={vdd}
.ic v(xcolumn0.xcell13.q)=0 v(xcolumn0.xcell13.qb)={vdd}
.ic v(xcolumn0.xcell14.q)=0 v(xcolumn0.xcell14.qb)={vdd}
.ic v(xcolumn0.xcell15.q)=0 v(xcolumn0.xcell15.qb)={vdd}
.ic v(xcolumn1.xcell0.q)={vdd} v(xcolumn1.xcell0.qb)=0
.ic v(xcolumn1.xcell1.q)={vdd} v(xcolumn1.xcell1.qb)=0
.ic v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0
.ic v(xcolumn1.xcell3.q)={vdd} v(xcolumn1.xcell3.qb)=0
.ic v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0
.ic v(xcolumn1.xcell5.q)={vdd} v(xcolumn1.xcell5.qb)=0
.ic v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0
.ic v(xcolumn1.xcell7.q)=0 v(xcolumn1.xcell7.qb)={vdd}
.ic v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0
.ic v(xcolumn1.xcell9.q)={vdd} v(xcolumn1.xcell9.qb)=0
.ic v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0
.ic v(xcolumn1.xcell11.q)={vdd} v(xcolumn1.xcell11.qb)=0
.ic v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0
.ic v(xcolumn1.xcell13.q)={vdd} v(xcolumn1.xcell13.qb)=0
.ic v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0
.ic v(xcolumn1.xcell15.q)={vdd} v(xcolumn1.xcell15.qb)=0
.ic v(xcolumn2.xcell0.q)=0 v(xcolumn2.xcell0.qb)={vdd}
.ic v(xcolumn2.xcell1.q)={vdd} v(xcolumn2.xcell1.qb)=0
.ic v(xcolumn2.xcell2.q)=0 v(xcolumn2.xcell2.qb)={vdd}
.ic v(xcolumn2.xcell3.q)={vdd} v(xcolumn2.xcell3.qb)=0
.ic v(xcolumn2.xcell4.q)=0 v(xcolumn2.xcell4.qb)={vdd}
.ic v(xcolumn2.xcell5.q)={vdd} v(xcolumn2.xcell5.qb)=0
.ic v(xcolumn2.xcell6.q)=0 v(xcolumn2.xcell6.qb)={vdd}
.ic v(xcolumn2.xcell7.q)=0 v(xcolumn2.xcell7.qb)={vdd}
.ic v(xcolumn2.xcell8.q)=0 v(xcolumn2.xcell8.qb)={vdd}
.ic v(xcolumn2.xcell9.q)={vdd} v(xcolumn2.xcell9.qb)=0
.ic v(xcolumn2.xcell10.q)=0 v(xcolumn2.xcell10.qb)={vdd}
.ic v(xcolumn2.xcell11.q)={vdd} v(xcolumn2.xcell11.qb)=0
.ic v(xcolumn2.xcell12.q)=0 v(xcolumn2.xcell12.qb)={vdd}
.ic v(xcolumn2.xcell13.q)={vdd} v(xcolumn2.xcell13.qb)=0
.ic v(xcolumn2.xcell14.q)=0 v(xcolumn2.xcell14.qb)={vdd}
.ic v(xcolumn2.xcell15.q)={vdd} v(xcolumn2.xcell15.qb)=0
.ic v(xcolumn3.xcell0.q)={vdd} v(xcolumn3.xcell0.qb)=0
.ic v(xcolumn3.xcell1.q)=0 v(xcolumn3.xcell1.qb)={vdd}
.ic v(xcolumn3.xcell2.q)={vdd} v(xcolumn3.xcell2.qb)=0
.ic v(xcolumn3.xcell3.q)=0 v(xcolumn3.xcell3.qb)={vdd}
.ic v(xcolumn3.xcell4.q)={vdd} v(xcolumn3.xcell4.qb)=0
.ic v(xcolumn3.xcell5.q)=0 v(xcolumn3.xcell5.qb)={vdd}
.ic v(xcolumn3.xcell6.q)={vdd} v(xcolumn3.xcell6.qb)=0
.ic v(xcolumn3.xcell7.q)=0 v(xcolumn3.xcell7.qb)={vdd}
.ic v(xcolumn3.xcell8.q)={vdd} v(xcolumn3.xcell8.qb)=0
.ic v(xcolumn3.xcell9.q)=0 v(xcolumn3.xcell9.qb)={vdd}
.ic v(xcolumn3.xcell10.q)={vdd} v(xcolumn3.xcell10.qb)=0
.ic v(xcolumn3.xcell11.q)=0 v(xcolumn3.xcell11.qb)={vdd}
.ic v(xcolumn3.xcell12.q)={vdd} v(xcolumn3.xcell12.qb)=0
.ic v(xcolumn3.xcell13.q)=0 v(xcolumn3.xcell13.qb)={vdd}
.ic v(xcolumn3.xcell14.q)={vdd} v(xcolumn3.xcell14.qb)=0
.ic v(xcolumn3.xcell15.q)=0 v(xcolumn3.xcell15.qb)={vdd}
.ic v(xcolumn4.xcell0.q)=0 v(xcolumn4.xcell0.qb)={vdd}
.ic v(xcolumn4.xcell1.q)=0 v(xcolumn4.xcell1.qb)={vdd}
.ic v(xcolumn4.xcell2.q)=0 v(xcolumn4.xcell2.qb)={vdd}
.ic v(xcolumn4.xcell3.q)=0 v(xcolumn4.xcell3.qb)={vdd}
.ic v(xcolumn4.xcell4.q)=0 v(xcolumn4.xcell4.qb)={vdd}
.ic v(xcolumn4.xcell5.q)=0 v(xcolumn4.xcell5.qb)={vdd}
.ic v(xcolumn4.xcell6.q)=0 v(xcolumn4.xcell6.qb)={vdd}
.ic v(xcolumn4.xcell7.q)={vdd} v(xcolumn4.xcell7.qb)=0
.ic v(xcolumn4.xcell8.q)=0 v(xcolumn4.xcell8.qb)={vdd}
.ic v(xcolumn4.xcell9.q)=0 v(xcolumn4.xcell9.qb)={vdd}
.ic v(xcolumn4.xcell10.q)=0 v(xcolumn4.xcell10.qb)={vdd}
.ic v(xcolumn4.xcell11.q)=0 v(xcolumn4.xcell11.qb)={vdd}
.ic v(xcolumn4.xcell12.q)=0 v(xcolumn4.xcell12.qb)={vdd}
.ic v(xcolumn4.xcell13.q)=0 v(xcolumn4.xcell13.qb)={vdd}
.ic v(xcolumn4.xcell14.q)=0 v(xcolumn4.xcell14.qb)={vdd}
.ic v(xcolumn4.xcell15.q)=0 v(xcolumn4.xcell15.qb)={vdd}
.ic v(xcolumn5.xcell0.q)={vdd} v(xcolumn5.xcell0.qb)=0
.ic v(xcolumn5.xcell1.q)={vdd} v(xcolumn5.xcell1.qb)=0
.ic v(xcolumn5.xcell2.q)={vdd} v(xcolumn5.xcell2.qb)=0
.ic v(xcolumn5.xcell3.q)={vdd} v(xcolumn5.xcell3.qb)=0
.ic v(xcolumn5.xcell4.q)={vdd} v(xcolumn5.xcell4.qb)=0
.ic v(xcolumn5.xcell5.q)={vdd} v(xcolumn5.xcell5.qb)=0
.ic v(xcolumn5.xcell6.q)={vdd} v(xcolumn5.xcell6.qb)=0
.ic v(xcolumn5.xcell7.q)={vdd} v(xcolumn5.xcell7.qb)=0
.ic v(xcolumn5.xcell8.q)={vdd} v(xcolumn5.xcell8.qb)=0
.ic v(xcolumn5.xcell9.q)={vdd} v(xcolumn5.xcell9.qb)=0
.ic v(xcolumn5.xcell10.q)={vdd} v(xcolumn5.xcell10.qb)=0
.ic v(xcolumn5.xcell11.q)={vdd} v(xcolumn5.xcell11.qb)=0
.ic v(xcolumn5.xcell12.q)={vdd} v(xcolumn5.xcell12.qb)=0
.ic v(xcolumn5.xcell13.q)={vdd} v(xcolumn5.xcell13.qb)=0
.ic v(xcolumn5.xcell14.q)={vdd} v(xcolumn5.xcell14.qb)=0
.ic v(xcolumn5.xcell15.q)={vdd} v(xcolumn5.xcell15.qb)=0
.ic v(xcolumn6.xcell0.q)=0 v(xcolumn6.xcell0.qb)={vdd}
.ic v(xcolumn6.xcell1.q)={vdd} v(xcolumn6.xcell1.qb)=0
.ic v(xcolumn6.xcell2.q)=0 v(xcolumn6.xcell2.qb)={vdd}
.ic v(xcolumn6.xcell3.q)={vdd} v(xcolumn6.xcell3.qb)=0
.ic v(xcolumn6.xcell4.q)=0 v(xcolumn6.xcell4.qb)={vdd}
.ic v(xcolumn6.xcell5.q)={vdd} v(xcolumn6.xcell5.qb)=0
.ic v(xcolumn6.xcell6.q)=0 v(xcolumn6.xcell6.qb)={vdd}
.ic v(xcolumn6.xcell7.q)={vdd} v(xcolumn6.xcell7.qb)=0
.ic v(xcolumn6.xcell8.q)=0 v(xcolumn6.xcell8.qb)={vdd}
.ic v(xcolumn6.xcell9.q)={vdd} v(xcolumn6.xcell9.qb)=0
.ic v(xcolumn6.xcell10.q)=0 v(xcolumn6.xcell10.qb)={vdd}
.ic v(xcolumn6.xcell11.q)={vdd} v(xcolumn6.xcell11.qb)=0
.ic v(xcolumn6.xcell12.q)=0 v(xcolumn6.xcell12.qb)={vdd}
.ic v(xcolumn6.xcell13.q)={vdd} v(xcolumn6.xcell13.qb)=0
.ic v(xcolumn6.xcell14.q)=0 v(xcolumn6.xcell14.qb)={vdd}
.ic v(xcolumn6.xcell15.q)={vdd} v(xcolumn6.xcell15.qb)=0
.ic v(xcolumn7.xcell0.q)={vdd} v(xcolumn7.xcell0.qb)=0
.ic v(xcolumn7.xcell1.q)=0 v(xcolumn7.xcell1.qb)={vdd}
.ic v(xcolumn7.xcell2.q)={vdd} v(xcolumn7.xcell2.qb)=0
.ic v(xcolumn7.xcell3.q)=0 v(xcolumn7.xcell3.qb)={vdd}
.ic v(xcolumn7.xcell4.q)={vdd} v(xcolumn7.xcell4.qb)=0
.ic v(xcolumn7.xcell5.q)=0 v(xcolumn7.xcell5.qb)={vdd}
.ic v(xcolumn7.xcell6.q)={vdd} v(xcolumn7.xcell6.qb)=0
.ic v(xcolumn7.xcell7.q)={vdd} v(xcolumn7.xcell7.qb)=0
.ic v(xcolumn7.xcell8.q)={vdd} v(xcolumn7.xcell8.qb)=0
.ic v(xcolumn7.xcell9.q)=0 v(xcolumn7.xcell9.qb)={vdd}
.ic v(xcolumn7.xcell10.q)={vdd} v(xcolumn7.xcell10.qb)=0
.ic v(xcolumn7.xcell11.q)=0 v(xcolumn7.xcell11.qb)={vdd}
.ic v(xcolumn7.xcell12.q)={vdd} v(xcolumn7.xcell12.qb)=0
.ic v(xcolumn7.xcell13.q)=0 v(xcolumn7.xcell13.qb)={vdd}
.ic v(xcolumn7.xcell14.q)={vdd} v(xcolumn7.xcell14.qb)=0
.ic v(xcolumn7.xcell15.q)=0 v(xcolumn7.xcell15.qb)={vdd}
.ic v(xcolumn8.xcell0.q)=0 v(xcolumn8.xcell0.qb)={vdd}
.ic v(xcolumn8.xcell1.q)=0 v(xcolumn8.xcell1.qb)={vdd}
.ic v(xcolumn8.xcell2.q)=0 v(xcolumn8.xcell2.qb)={vdd}
.ic v(xcolumn8.xcell3.q)=0 v(xcolumn8.xcell3.qb)={vdd}
.ic v(xcolumn8.xcell4.q)=0 v(xcolumn8.xcell4.qb)={vdd}
.ic v(xcolumn8.xcell5.q)=0 v(xcolumn8.xcell5.qb)={vdd}
.ic v(xcolumn8.xcell6.q)=0 v(xcolumn8.xcell6.qb)={vdd}
.ic v(xcolumn8.xcell7.q)=0 v(xcolumn8.xcell7.qb)={vdd}
.ic v(xcolumn8.xcell8.q)=0 v(xcolumn8.xcell8.qb)={vdd}
.ic v(xcolumn8.xcell9.q)=0 v(xcolumn8.xcell9.qb)={vdd}
.ic v(xcolumn8.xcell10.q)=0 v(xcolumn8.xcell10.qb)={vdd}
.ic v(xcolumn8.xcell11.q)=0 v(xcolumn8.xcell11.qb)={vdd}
.ic v(xcolumn8.xcell12.q)=0 v(xcolumn8.xcell12.qb)={vdd}
.ic v(xcolumn8.xcell13.q)=0 v(xcolumn8.xcell13.qb)={vdd}
.ic v(xcolumn8.xcell14.q)=0 v(xcolumn8.xcell14.qb)={vdd}
.ic v(xcolumn8.xcell15.q)=0 v(xcolumn8.xcell15.qb)={vdd}
.ic v(xcolumn9.xcell0.q)={vdd} v(xcolumn9.xcell0.qb)=0
.ic v(xcolumn9.xcell1.q)={vdd} v(xcolumn9.xcell1.qb)=0
.ic v(xcolumn9.xcell2.q)={vdd} v(xcolumn9.xcell2.qb)=0
.ic v(xcolumn9.xcell3.q)={vdd} v(xcolumn9.xcell3.qb)=0
.ic v(xcolumn9.xcell4.q)={vdd} v(xcolumn9.xcell4.qb)=0
.ic v(xcolumn9.xcell5.q)={vdd} v(xcolumn9.xcell5.qb)=0
.ic v(xcolumn9.xcell6.q)={vdd} v(xcolumn9.xcell6.qb)=0
.ic v(xcolumn9.xcell7.q)=0 v(xcolumn9.xcell7.qb)={vdd}
.ic v(xcolumn9.xcell8.q)={vdd} v(xcolumn9.xcell8.qb)=0
.ic v(xcolumn9.xcell9.q)={vdd} v(xcolumn9.xcell9.qb)=0
.ic v(xcolumn9.xcell10.q)={vdd} v(xcolumn9.xcell10.qb)=0
.ic v(xcolumn9.xcell11.q)={vdd} v(xcolumn9.xcell11.qb)=0
.ic v(xcolumn9.xcell12.q)={vdd} v(xcolumn9.xcell12.qb)=0
.ic v(xcolumn9.xcell13.q)={vdd} v(xcolumn9.xcell13.qb)=0
.ic v(xcolumn9.xcell14.q)={vdd} v(xcolumn9.xcell14.qb)=0
.ic v(xcolumn9.xcell15.q)={vdd} v(xcolumn9.xcell15.qb)=0
.ic v(xcolumn10.xcell0.q)=0 v(xcolumn10.xcell0.qb)={vdd}
.ic v(xcolumn10.xcell1.q)={vdd} v(xcolumn10.xcell1.qb)=0
.ic v(xcolumn10.xcell2.q)=0 v(xcolumn10.xcell2.qb)={vdd}
.ic v(xcolumn10.xcell3.q)={vdd} v(xcolumn10.xcell3.qb)=0
.ic v(xcolumn10.xcell4.q)=0 v(xcolumn10.xcell4.qb)={vdd}
.ic v(xcolumn10.xcell5.q)={vdd} v(xcolumn10.xcell5.qb)=0
.ic v(xcolumn10.xcell6.q)=0 v(xcolumn10.xcell6.qb)={vdd}
.ic v(xcolumn10.xcell7.q)=0 v(xcolumn10.xcell7.qb)={vdd}
.ic v(xcolumn10.xcell8.q)=0 v(xcolumn10.xcell8.qb)={vdd}
.ic v(xcolumn10.xcell9.q)={vdd} v(xcolumn10.xcell9.qb)=0
.ic v(xcolumn10.xcell10.q)=0 v(xcolumn10.xcell10.qb)={vdd}
.ic v(xcolumn10.xcell11.q)={vdd} v(xcolumn10.xcell11.qb)=0
.ic v(xcolumn10.xcell12.q)=0 v(xcolumn10.xcell12.qb)={vdd}
.ic v(xcolumn10.xcell13.q)={vdd} v(xcolumn10.xcell13.qb)=0
.ic v(xcolumn10.xcell14.q)=0 v(xcolumn10.xcell14.qb)={vdd}
.ic v(xcolumn10.xcell15.q)={vdd} v(xcolumn10.xcell15.qb)=0
.ic v(xcolumn11.xcell0.q)={vdd} v(xcolumn11.xcell0.qb)=0
.ic v(xcolumn11.xcell1.q)=0 v(xcolumn11.xcell1.qb)={vdd}
.ic v(xcolumn11.xcell2.q)={vdd} v(xcolumn11.xcell2.qb)=0
.ic v(xcolumn11.xcell3.q)=0 v(xcolumn11.xcell3.qb)={vdd}
.ic v(xcolumn11.xcell4.q)={vdd} v(xcolumn11.xcell4.qb)=0
.ic v(xcolumn11.xcell5.q)=0 v(xcolumn11.xcell5.qb)={vdd}
.ic v(xcolumn11.xcell6.q)={vdd} v(xcolumn11.xcell6.qb)=0
.ic v(xcolumn11.xcell7.q)=0 v(xcolumn11.xcell7.qb)={vdd}
.ic v(xcolumn11.xcell8.q)={vdd} v(xcolumn11.xcell8.qb)=0
.ic v(xcolumn11.xcell9.q)=0 v(xcolumn11.xcell9.qb)={vdd}
.ic v(xcolumn11.xcell10.q)={vdd} v(xcolumn11.xcell10.qb)=0
.ic v(xcolumn11.xcell11.q)=0 v(xcolumn11.xcell11.qb)={vdd}
.ic v(xcolumn11.xcell12.q)={vdd} v(xcolumn11.xcell12.qb)=0
.ic v(xcolumn11.xcell13.q)=0 v(xcolumn11.xcell13.qb)={vdd}
.ic v(xcolumn11.xcell14.q)={vdd} v(xcolumn11.xcell14.qb)=0
.ic v(xcolumn11.xcell15.q)=0 v(xcolumn11.xcell15.qb)={vdd}
.ic v(xcolumn12.xcell0.q)=0 v(xcolumn12.xcell0.qb)={vdd}
.ic v(xcolumn12.xcell1.q)=0 v(xcolumn12.xcell1.qb)={vdd}
.ic v(xcolumn12.xcell2.q)=0 v(xcolumn12.xcell2.qb)={vdd}
.ic v(xcolumn12.xcell3.q)=0 v(xcolumn12.xcell3.qb)={vdd}
.ic v(xcolumn12.xcell4.q)=0 v(xcolumn12.xcell4.qb)={vdd}
.ic v(xcolumn12.xcell5.q)=0 v(xcolumn12.xcell5.qb)={vdd}
.ic v(xcolumn12.xcell6.q)=0 v(xcolumn12.xcell6.qb)={vdd}
.ic v(xcolumn12.xcell7.q)={vdd} v(xcolumn12.xcell7.qb)=0
.ic v(xcolumn12.xcell8.q)=0 v(xcolumn12.xcell8.qb)={vdd}
.ic v(xcolumn12.xcell9.q)=0 v(xcolumn12.xcell9.qb)={vdd}
.ic v(xcolumn12.xcell10.q)=0 v(xcolumn12.xcell10.qb)={vdd}
.ic v(xcolumn12.xcell11.q)=0 v(xcolumn12.xcell11.qb)={vdd}
.ic v(xcolumn12.xcell12.q)=0 v(xcolumn12.xcell12.qb)={vdd}
.ic v(xcolumn12.xcell13.q)=0 v(xcolumn12.xcell13.qb)={vdd}
.ic v(xcolumn12.xcell14.q)=0 v(xcolumn12.xcell14.qb)={vdd}
.ic v(xcolumn12.xcell15.q)=0 v(xcolumn12.xcell15.qb)={vdd}
.ic v(xcolumn13.xcell0.q)={vdd} v(xcolumn13.xcell0.qb)=0
.ic v(xcolumn13.xcell1.q)={vdd} v(xcolumn13.xcell1.qb)=0
.ic v(xcolumn13.xcell2.q)={vdd} v(xcolumn13.xcell2.qb)=0
.ic v(xcolumn13.xcell3.q)={vdd} v(xcolumn13.xcell3.qb)=0
.ic v(xcolumn13.xcell4.q)={vdd} v(xcolumn13.xcell4.qb)=0
.ic v(xcolumn13.xcell5.q)={vdd} v(xcolumn13.xcell5.qb)=0
.ic v(xcolumn13.xcell6.q)={vdd} v(xcolumn13.xcell6.qb)=0
.ic v(xcolumn13.xcell7.q)={vdd} v(xcolumn13.xcell7.qb)=0
.ic v(xcolumn13.xcell8.q)={vdd} v(xcolumn13.xcell8.qb)=0
.ic v(xcolumn13.xcell9.q)={vdd} v(xcolumn13.xcell9.qb)=0
.ic v(xcolumn13.xcell10.q)={vdd} v(xcolumn13.xcell10.qb)=0
.ic v(xcolumn13.xcell11.q)={vdd} v(xcolumn13.xcell11.qb)=0
.ic v(xcolumn13.xcell12.q)={vdd} v(xcolumn13.xcell12.qb)=0
.ic v(xcolumn13.xcell13.q)={vdd} v(xcolumn13.xcell13.qb)=0
.ic v(xcolumn13.xcell14.q)={vdd} v(xcolumn13.xcell14.qb)=0
.ic v(xcolumn13.xcell15.q)={vdd} v(xcolumn13.xcell15.qb)=0
.ic v(xcolumn14.xcell0.q)=0 v(xcolumn14.xcell0.qb)={vdd}
.ic v(xcolumn14.xcell1.q)={vdd} v(xcolumn14.xcell1.qb)=0
.ic v(xcolumn14.xcell2.q)=0 v(xcolumn14.xcell2.qb)={vdd}
.ic v(xcolumn14.xcell3.q)={vdd} v(xcolumn14.xcell3.qb)=0
.ic v(xcolumn14.xcell4.q)=0 v(xcolumn14.xcell4.qb)={vdd}
.ic v(xcolumn14.xcell5.q)={vdd} v(xcolumn14.xcell5.qb)=0
.ic v(xcolumn14.xcell6.q)=0 v(xcolumn14.xcell6.qb)={vdd}
.ic v(xcolumn14.xcell7.q)={vdd} v(xcolumn14.xcell7.qb)=0
.ic v(xcolumn14.xcell8.q)=0 v(xcolumn14.xcell8.qb)={vdd}
.ic v(xcolumn14.xcell9.q)={vdd} v(xcolumn14.xcell9.qb)=0
.ic v(xcolumn14.xcell10.q)=0 v(xcolumn14.xcell10.qb)={vdd}
.ic v(xcolumn14.xcell11.q)={vdd} v(xcolumn14.xcell11.qb)=0
.ic v(xcolumn14.xcell12.q)=0 v(xcolumn14.xcell12.qb)={vdd}
.ic v(xcolumn14.xcell13.q)={vdd} v(xcolumn14.xcell13.qb)=0
.ic v(xcolumn14.xcell14.q)=0 v(xcolumn14.xcell14.qb)={vdd}
.ic v(xcolumn14.xcell15.q)={vdd} v(xcolumn14.xcell15.qb)=0
.ic v(xcolumn15.xcell0.q)={vdd} v(xcolumn15.xcell0.qb)=0
.ic v(xcolumn15.xcell1.q)=0 v(xcolumn15.xcell1.qb)={vdd}
.ic v(xcolumn15.xcell2.q)={vdd} v(xcolumn15.xcell2.qb)=0
.ic v(xcolumn15.xcell3.q)=0 v(xcolumn15.xcell3.qb)={vdd}
.ic v(xcolumn15.xcell4.q)={vdd} v(xcolumn15.xcell4.qb)=0
.ic v(xcolumn15.xcell5.q)=0 v(xcolumn15.xcell5.qb)={vdd}
.ic v(xcolumn15.xcell6.q)={vdd} v(xcolumn15.xcell6.qb)=0
.ic v(xcolumn15.xcell7.q)={vdd} v(xcolumn15.xcell7.qb)=0
.ic v(xcolumn15.xcell8.q)={vdd} v(xcolumn15.xcell8.qb)=0
.ic v(xcolumn15.xcell9.q)=0 v(xcolumn15.xcell9.qb)={vdd}
.ic v(xcolumn15.xcell10.q)={vdd} v(xcolumn15.xcell10.qb)=0
.ic v(xcolumn15.xcell11.q)=0 v(xcolumn15.xcell11.qb)={vdd}
.ic v(xcolumn15.xcell12.q)={vdd} v(xcolumn15.xcell12.qb)=0
.ic v(xcolumn15.xcell13.q)=0 v(xcolumn15.xcell13.qb)={vdd}
.ic v(xcolumn15.xcell14.q)={vdd} v(xcolumn15.xcell14.qb)=0
.ic v(xcolumn15.xcell15.q)=0 v(xcolumn15.xcell15.qb)={vdd}

.save v(rwl7) v(sck) v(trip) v(pre_n)
+ v(so0) v(q0) v(xcolumn0.rbl) v(so1) v(q1) v(xcolumn1.rbl) v(so2) v(q2) v(xcolumn2.rbl) v(so3) v(q3) v(xcolumn3.rbl) v(so4) v(q4) v(xcolumn4.rbl) v(so5) v(q5) v(xcolumn5.rbl) v(so6) v(q6) v(xcolumn6.rbl) v(so7) v(q7) v(xcolumn7.rbl) v(so8) v(q8) v(xcolumn8.rbl) v(so9) v(q9) v(xcolumn9.rbl) v(so10) v(q10) v(xcolumn10.rbl) v(so11) v(q11) v(xcolumn11.rbl) v(so12) v(q12) v(xcolumn12.rbl) v(so13) v(q13) v(xcolumn13.rbl) v(so14) v(q14) v(xcolumn14.rbl) v(so15) v(q15) v(xcolumn15.rbl)

* the read at the second rise (60 ns)
.meas tran rwl_rise WHEN v(rwl7)='vdd/2' RISE=1 TD=55n
.meas tran latch_edge WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran sample_delay_ns param='(latch_edge - rwl_rise) * 1e9'

* access: RWL at half supply to SO at half supply, slowest of the stored-1 cases
.meas tran so4_rise WHEN v(so4)='vdd/2' RISE=1 TD=55n
.meas tran so5_rise WHEN v(so5)='vdd/2' RISE=1 TD=55n
.meas tran so6_rise WHEN v(so6)='vdd/2' RISE=1 TD=55n
.meas tran so7_rise WHEN v(so7)='vdd/2' RISE=1 TD=55n
.meas tran so12_rise WHEN v(so12)='vdd/2' RISE=1 TD=55n
.meas tran so13_rise WHEN v(so13)='vdd/2' RISE=1 TD=55n
.meas tran so14_rise WHEN v(so14)='vdd/2' RISE=1 TD=55n
.meas tran so15_rise WHEN v(so15)='vdd/2' RISE=1 TD=55n
.meas tran access_ns param='(max(max(max(max(max(max(max(so4_rise, so5_rise), so6_rise), so7_rise), so12_rise), so13_rise), so14_rise), so15_rise) - rwl_rise) * 1e9'

* RBL at the latch edge: lowest high level less highest low level
.meas tran rbl0 FIND v(xcolumn0.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl1 FIND v(xcolumn1.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl2 FIND v(xcolumn2.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl3 FIND v(xcolumn3.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl4 FIND v(xcolumn4.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl5 FIND v(xcolumn5.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl6 FIND v(xcolumn6.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl7 FIND v(xcolumn7.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl8 FIND v(xcolumn8.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl9 FIND v(xcolumn9.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl10 FIND v(xcolumn10.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl11 FIND v(xcolumn11.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl12 FIND v(xcolumn12.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl13 FIND v(xcolumn13.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl14 FIND v(xcolumn14.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran rbl15 FIND v(xcolumn15.rbl) WHEN v(sck)='vdd/2' RISE=1 TD=60n
.meas tran high_lowest param='min(min(min(min(min(min(min(rbl0, rbl1), rbl2), rbl3), rbl8), rbl9), rbl10), rbl11)'
.meas tran low_highest param='max(max(max(max(max(max(max(rbl4, rbl5), rbl6), rbl7), rbl12), rbl13), rbl14), rbl15)'
.meas tran separation_mv param='(high_lowest - low_highest) * 1e3'
.meas tran trip_level FIND v(trip) AT=60n
.meas tran sense_margin_mv param='(high_lowest - trip_level) * 1e3'

* register outputs after the read
.meas tran q0_read FIND v(q0) AT=105n
.meas tran q1_read FIND v(q1) AT=105n
.meas tran q2_read FIND v(q2) AT=105n
.meas tran q3_read FIND v(q3) AT=105n
.meas tran q4_read FIND v(q4) AT=105n
.meas tran q5_read FIND v(q5) AT=105n
.meas tran q6_read FIND v(q6) AT=105n
.meas tran q7_read FIND v(q7) AT=105n
.meas tran q8_read FIND v(q8) AT=105n
.meas tran q9_read FIND v(q9) AT=105n
.meas tran q10_read FIND v(q10) AT=105n
.meas tran q11_read FIND v(q11) AT=105n
.meas tran q12_read FIND v(q12) AT=105n
.meas tran q13_read FIND v(q13) AT=105n
.meas tran q14_read FIND v(q14) AT=105n
.meas tran q15_read FIND v(q15) AT=105n
.meas tran column_read_bits_part0 param='(q0_read < vdd/2 ? 1 : 0) + (q1_read < vdd/2 ? 1 : 0) + (q2_read < vdd/2 ? 1 : 0) + (q3_read < vdd/2 ? 1 : 0) + (q4_read > vdd/2 ? 1 : 0) + (q5_read > vdd/2 ? 1 : 0) + (q6_read > vdd/2 ? 1 : 0) + (q7_read > vdd/2 ? 1 : 0) + (q8_read < vdd/2 ? 1 : 0) + (q9_read < vdd/2 ? 1 : 0) + (q10_read < vdd/2 ? 1 : 0) + (q11_read < vdd/2 ? 1 : 0) + (q12_read > vdd/2 ? 1 : 0) + (q13_read > vdd/2 ? 1 : 0) + (q14_read > vdd/2 ? 1 : 0) + (q15_read > vdd/2 ? 1 : 0)'
.meas tran column_read_bits param='column_read_bits_part0'

.tran 0.1n 110n
.end
