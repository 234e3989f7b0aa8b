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

* 16 columns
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

* I/O slices, every D held low through 1 kOhm
rd0 0 d0 1k
xio0 d0 q0 wbl0 wblb0 so0 dclk we sck clamp vdd vdd 0 io_slice
rd1 0 d1 1k
xio1 d1 q1 wbl1 wblb1 so1 dclk we sck clamp vdd vdd 0 io_slice
rd2 0 d2 1k
xio2 d2 q2 wbl2 wblb2 so2 dclk we sck clamp vdd vdd 0 io_slice
rd3 0 d3 1k
xio3 d3 q3 wbl3 wblb3 so3 dclk we sck clamp vdd vdd 0 io_slice
rd4 0 d4 1k
xio4 d4 q4 wbl4 wblb4 so4 dclk we sck clamp vdd vdd 0 io_slice
rd5 0 d5 1k
xio5 d5 q5 wbl5 wblb5 so5 dclk we sck clamp vdd vdd 0 io_slice
rd6 0 d6 1k
xio6 d6 q6 wbl6 wblb6 so6 dclk we sck clamp vdd vdd 0 io_slice
rd7 0 d7 1k
xio7 d7 q7 wbl7 wblb7 so7 dclk we sck clamp vdd vdd 0 io_slice
rd8 0 d8 1k
xio8 d8 q8 wbl8 wblb8 so8 dclk we sck clamp vdd vdd 0 io_slice
rd9 0 d9 1k
xio9 d9 q9 wbl9 wblb9 so9 dclk we sck clamp vdd vdd 0 io_slice
rd10 0 d10 1k
xio10 d10 q10 wbl10 wblb10 so10 dclk we sck clamp vdd vdd 0 io_slice
rd11 0 d11 1k
xio11 d11 q11 wbl11 wblb11 so11 dclk we sck clamp vdd vdd 0 io_slice
rd12 0 d12 1k
xio12 d12 q12 wbl12 wblb12 so12 dclk we sck clamp vdd vdd 0 io_slice
rd13 0 d13 1k
xio13 d13 q13 wbl13 wblb13 so13 dclk we sck clamp vdd vdd 0 io_slice
rd14 0 d14 1k
xio14 d14 q14 wbl14 wblb14 so14 dclk we sck clamp vdd vdd 0 io_slice
rd15 0 d15 1k
xio15 d15 q15 wbl15 wblb15 so15 dclk we sck clamp vdd vdd 0 io_slice

* Output loads: 10 fF and a kit inverter on every Q. The inverters have
* their own supply, so the macro's energy leaves out their crowbar current.
vload vload 0 {vdd}
cq0 q0 0 10f
xqload0 q0 0 0 vload vload qload0 sky130_fd_sc_hd__inv_2
cq1 q1 0 10f
xqload1 q1 0 0 vload vload qload1 sky130_fd_sc_hd__inv_2
cq2 q2 0 10f
xqload2 q2 0 0 vload vload qload2 sky130_fd_sc_hd__inv_2
cq3 q3 0 10f
xqload3 q3 0 0 vload vload qload3 sky130_fd_sc_hd__inv_2
cq4 q4 0 10f
xqload4 q4 0 0 vload vload qload4 sky130_fd_sc_hd__inv_2
cq5 q5 0 10f
xqload5 q5 0 0 vload vload qload5 sky130_fd_sc_hd__inv_2
cq6 q6 0 10f
xqload6 q6 0 0 vload vload qload6 sky130_fd_sc_hd__inv_2
cq7 q7 0 10f
xqload7 q7 0 0 vload vload qload7 sky130_fd_sc_hd__inv_2
cq8 q8 0 10f
xqload8 q8 0 0 vload vload qload8 sky130_fd_sc_hd__inv_2
cq9 q9 0 10f
xqload9 q9 0 0 vload vload qload9 sky130_fd_sc_hd__inv_2
cq10 q10 0 10f
xqload10 q10 0 0 vload vload qload10 sky130_fd_sc_hd__inv_2
cq11 q11 0 10f
xqload11 q11 0 0 vload vload qload11 sky130_fd_sc_hd__inv_2
cq12 q12 0 10f
xqload12 q12 0 0 vload vload qload12 sky130_fd_sc_hd__inv_2
cq13 q13 0 10f
xqload13 q13 0 0 vload vload qload13 sky130_fd_sc_hd__inv_2
cq14 q14 0 10f
xqload14 q14 0 0 vload vload qload14 sky130_fd_sc_hd__inv_2
cq15 q15 0 10f
xqload15 q15 0 0 vload vload qload15 sky130_fd_sc_hd__inv_2

* sense trip point: one more sense stage with its input tied to its output
xtrip trip trip vdd 0 sense

* Column contents. Columns 0 to 3 read a stored 0 and 4 to 7 a stored 1, with
* neighbours all 0, all 1, checkerboard and inverse checkerboard; 8 to 15 repeat them.
.ic v(xcolumn0.xcell0_q)=0 v(xcolumn0.xcell0_qb)={vdd}
.ic v(xcolumn0.xcell1_q)=0 v(xcolumn0.xcell1_qb)={vdd}
.ic v(xcolumn0.xcell2_q)=0 v(xcolumn0.xcell2_qb)={vdd}
.ic v(xcolumn0.xcell3_q)=0 v(xcolumn0.xcell3_qb)={vdd}
.ic v(xcolumn0.xcell4_q)=0 v(xcolumn0.xcell4_qb)={vdd}
.ic v(xcolumn0.xcell5_q)=0 v(xcolumn0.xcell5_qb)={vdd}
.ic v(xcolumn0.xcell6_q)=0 v(xcolumn0.xcell6_qb)={vdd}
.ic v(xcolumn0.xcell7_q)=0 v(xcolumn0.xcell7_qb)={vdd}
.ic v(xcolumn0.xcell8_q)=0 v(xcolumn0.xcell8_qb)={vdd}
.ic v(xcolumn0.xcell9_q)=0 v(xcolumn0.xcell9_qb)={vdd}
.ic v(xcolumn0.xcell10_q)=0 v(xcolumn0.xcell10_qb)={vdd}
.ic v(xcolumn0.xcell11_q)=0 v(xcolumn0.xcell11_qb)={vdd}
.ic v(xcolumn0.xcell12_q)=0 v(xcolumn0.xcell12_qb)={vdd}
.ic v(xcolumn0.xcell13_q)=0 v(xcolumn0.xcell13_qb)={vdd}
.ic v(xcolumn0.xcell14_q)=0 v(xcolumn0.xcell14_qb)={vdd}
.ic v(xcolumn0.xcell15_q)=0 v(xcolumn0.xcell15_qb)={vdd}
.ic v(xcolumn1.xcell0_q)={vdd} v(xcolumn1.xcell0_qb)=0
.ic v(xcolumn1.xcell1_q)={vdd} v(xcolumn1.xcell1_qb)=0
.ic v(xcolumn1.xcell2_q)={vdd} v(xcolumn1.xcell2_qb)=0
.ic v(xcolumn1.xcell3_q)={vdd} v(xcolumn1.xcell3_qb)=0
.ic v(xcolumn1.xcell4_q)={vdd} v(xcolumn1.xcell4_qb)=0
.ic v(xcolumn1.xcell5_q)={vdd} v(xcolumn1.xcell5_qb)=0
.ic v(xcolumn1.xcell6_q)={vdd} v(xcolumn1.xcell6_qb)=0
.ic v(xcolumn1.xcell7_q)=0 v(xcolumn1.xcell7_qb)={vdd}
.ic v(xcolumn1.xcell8_q)={vdd} v(xcolumn1.xcell8_qb)=0
.ic v(xcolumn1.xcell9_q)={vdd} v(xcolumn1.xcell9_qb)=0
.ic v(xcolumn1.xcell10_q)={vdd} v(xcolumn1.xcell10_qb)=0
.ic v(xcolumn1.xcell11_q)={vdd} v(xcolumn1.xcell11_qb)=0
.ic v(xcolumn1.xcell12_q)={vdd} v(xcolumn1.xcell12_qb)=0
.ic v(xcolumn1.xcell13_q)={vdd} v(xcolumn1.xcell13_qb)=0
.ic v(xcolumn1.xcell14_q)={vdd} v(xcolumn1.xcell14_qb)=0
.ic v(xcolumn1.xcell15_q)={vdd} v(xcolumn1.xcell15_qb)=0
.ic v(xcolumn2.xcell0_q)=0 v(xcolumn2.xcell0_qb)={vdd}
.ic v(xcolumn2.xcell1_q)={vdd} v(xcolumn2.xcell1_qb)=0
.ic v(xcolumn2.xcell2_q)=0 v(xcolumn2.xcell2_qb)={vdd}
.ic v(xcolumn2.xcell3_q)={vdd} v(xcolumn2.xcell3_qb)=0
.ic v(xcolumn2.xcell4_q)=0 v(xcolumn2.xcell4_qb)={vdd}
.ic v(xcolumn2.xcell5_q)={vdd} v(xcolumn2.xcell5_qb)=0
.ic v(xcolumn2.xcell6_q)=0 v(xcolumn2.xcell6_qb)={vdd}
.ic v(xcolumn2.xcell7_q)=0 v(xcolumn2.xcell7_qb)={vdd}
.ic v(xcolumn2.xcell8_q)=0 v(xcolumn2.xcell8_qb)={vdd}
.ic v(xcolumn2.xcell9_q)={vdd} v(xcolumn2.xcell9_qb)=0
.ic v(xcolumn2.xcell10_q)=0 v(xcolumn2.xcell10_qb)={vdd}
.ic v(xcolumn2.xcell11_q)={vdd} v(xcolumn2.xcell11_qb)=0
.ic v(xcolumn2.xcell12_q)=0 v(xcolumn2.xcell12_qb)={vdd}
.ic v(xcolumn2.xcell13_q)={vdd} v(xcolumn2.xcell13_qb)=0
.ic v(xcolumn2.xcell14_q)=0 v(xcolumn2.xcell14_qb)={vdd}
.ic v(xcolumn2.xcell15_q)={vdd} v(xcolumn2.xcell15_qb)=0
.ic v(xcolumn3.xcell0_q)={vdd} v(xcolumn3.xcell0_qb)=0
.ic v(xcolumn3.xcell1_q)=0 v(xcolumn3.xcell1_qb)={vdd}
.ic v(xcolumn3.xcell2_q)={vdd} v(xcolumn3.xcell2_qb)=0
.ic v(xcolumn3.xcell3_q)=0 v(xcolumn3.xcell3_qb)={vdd}
.ic v(xcolumn3.xcell4_q)={vdd} v(xcolumn3.xcell4_qb)=0
.ic v(xcolumn3.xcell5_q)=0 v(xcolumn3.xcell5_qb)={vdd}
.ic v(xcolumn3.xcell6_q)={vdd} v(xcolumn3.xcell6_qb)=0
.ic v(xcolumn3.xcell7_q)=0 v(xcolumn3.xcell7_qb)={vdd}
.ic v(xcolumn3.xcell8_q)={vdd} v(xcolumn3.xcell8_qb)=0
.ic v(xcolumn3.xcell9_q)=0 v(xcolumn3.xcell9_qb)={vdd}
.ic v(xcolumn3.xcell10_q)={vdd} v(xcolumn3.xcell10_qb)=0
.ic v(xcolumn3.xcell11_q)=0 v(xcolumn3.xcell11_qb)={vdd}
.ic v(xcolumn3.xcell12_q)={vdd} v(xcolumn3.xcell12_qb)=0
.ic v(xcolumn3.xcell13_q)=0 v(xcolumn3.xcell13_qb)={vdd}
.ic v(xcolumn3.xcell14_q)={vdd} v(xcolumn3.xcell14_qb)=0
.ic v(xcolumn3.xcell15_q)=0 v(xcolumn3.xcell15_qb)={vdd}
.ic v(xcolumn4.xcell0_q)=0 v(xcolumn4.xcell0_qb)={vdd}
.ic v(xcolumn4.xcell1_q)=0 v(xcolumn4.xcell1_qb)={vdd}
.ic v(xcolumn4.xcell2_q)=0 v(xcolumn4.xcell2_qb)={vdd}
.ic v(xcolumn4.xcell3_q)=0 v(xcolumn4.xcell3_qb)={vdd}
.ic v(xcolumn4.xcell4_q)=0 v(xcolumn4.xcell4_qb)={vdd}
.ic v(xcolumn4.xcell5_q)=0 v(xcolumn4.xcell5_qb)={vdd}
.ic v(xcolumn4.xcell6_q)=0 v(xcolumn4.xcell6_qb)={vdd}
.ic v(xcolumn4.xcell7_q)={vdd} v(xcolumn4.xcell7_qb)=0
.ic v(xcolumn4.xcell8_q)=0 v(xcolumn4.xcell8_qb)={vdd}
.ic v(xcolumn4.xcell9_q)=0 v(xcolumn4.xcell9_qb)={vdd}
.ic v(xcolumn4.xcell10_q)=0 v(xcolumn4.xcell10_qb)={vdd}
.ic v(xcolumn4.xcell11_q)=0 v(xcolumn4.xcell11_qb)={vdd}
.ic v(xcolumn4.xcell12_q)=0 v(xcolumn4.xcell12_qb)={vdd}
.ic v(xcolumn4.xcell13_q)=0 v(xcolumn4.xcell13_qb)={vdd}
.ic v(xcolumn4.xcell14_q)=0 v(xcolumn4.xcell14_qb)={vdd}
.ic v(xcolumn4.xcell15_q)=0 v(xcolumn4.xcell15_qb)={vdd}
.ic v(xcolumn5.xcell0_q)={vdd} v(xcolumn5.xcell0_qb)=0
.ic v(xcolumn5.xcell1_q)={vdd} v(xcolumn5.xcell1_qb)=0
.ic v(xcolumn5.xcell2_q)={vdd} v(xcolumn5.xcell2_qb)=0
.ic v(xcolumn5.xcell3_q)={vdd} v(xcolumn5.xcell3_qb)=0
.ic v(xcolumn5.xcell4_q)={vdd} v(xcolumn5.xcell4_qb)=0
.ic v(xcolumn5.xcell5_q)={vdd} v(xcolumn5.xcell5_qb)=0
.ic v(xcolumn5.xcell6_q)={vdd} v(xcolumn5.xcell6_qb)=0
.ic v(xcolumn5.xcell7_q)={vdd} v(xcolumn5.xcell7_qb)=0
.ic v(xcolumn5.xcell8_q)={vdd} v(xcolumn5.xcell8_qb)=0
.ic v(xcolumn5.xcell9_q)={vdd} v(xcolumn5.xcell9_qb)=0
.ic v(xcolumn5.xcell10_q)={vdd} v(xcolumn5.xcell10_qb)=0
.ic v(xcolumn5.xcell11_q)={vdd} v(xcolumn5.xcell11_qb)=0
.ic v(xcolumn5.xcell12_q)={vdd} v(xcolumn5.xcell12_qb)=0
.ic v(xcolumn5.xcell13_q)={vdd} v(xcolumn5.xcell13_qb)=0
.ic v(xcolumn5.xcell14_q)={vdd} v(xcolumn5.xcell14_qb)=0
.ic v(xcolumn5.xcell15_q)={vdd} v(xcolumn5.xcell15_qb)=0
.ic v(xcolumn6.xcell0_q)=0 v(xcolumn6.xcell0_qb)={vdd}
.ic v(xcolumn6.xcell1_q)={vdd} v(xcolumn6.xcell1_qb)=0
.ic v(xcolumn6.xcell2_q)=0 v(xcolumn6.xcell2_qb)={vdd}
.ic v(xcolumn6.xcell3_q)={vdd} v(xcolumn6.xcell3_qb)=0
.ic v(xcolumn6.xcell4_q)=0 v(xcolumn6.xcell4_qb)={vdd}
.ic v(xcolumn6.xcell5_q)={vdd} v(xcolumn6.xcell5_qb)=0
.ic v(xcolumn6.xcell6_q)=0 v(xcolumn6.xcell6_qb)={vdd}
.ic v(xcolumn6.xcell7_q)={vdd} v(xcolumn6.xcell7_qb)=0
.ic v(xcolumn6.xcell8_q)=0 v(xcolumn6.xcell8_qb)={vdd}
.ic v(xcolumn6.xcell9_q)={vdd} v(xcolumn6.xcell9_qb)=0
.ic v(xcolumn6.xcell10_q)=0 v(xcolumn6.xcell10_qb)={vdd}
.ic v(xcolumn6.xcell11_q)={vdd} v(xcolumn6.xcell11_qb)=0
.ic v(xcolumn6.xcell12_q)=0 v(xcolumn6.xcell12_qb)={vdd}
.ic v(xcolumn6.xcell13_q)={vdd} v(xcolumn6.xcell13_qb)=0
.ic v(xcolumn6.xcell14_q)=0 v(xcolumn6.xcell14_qb)={vdd}
.ic v(xcolumn6.xcell15_q)={vdd} v(xcolumn6.xcell15_qb)=0
.ic v(xcolumn7.xcell0_q)={vdd} v(xcolumn7.xcell0_qb)=0
.ic v(xcolumn7.xcell1_q)=0 v(xcolumn7.xcell1_qb)={vdd}
.ic v(xcolumn7.xcell2_q)={vdd} v(xcolumn7.xcell2_qb)=0
.ic v(xcolumn7.xcell3_q)=0 v(xcolumn7.xcell3_qb)={vdd}
.ic v(xcolumn7.xcell4_q)={vdd} v(xcolumn7.xcell4_qb)=0
.ic v(xcolumn7.xcell5_q)=0 v(xcolumn7.xcell5_qb)={vdd}
.ic v(xcolumn7.xcell6_q)={vdd} v(xcolumn7.xcell6_qb)=0
.ic v(xcolumn7.xcell7_q)={vdd} v(xcolumn7.xcell7_qb)=0
.ic v(xcolumn7.xcell8_q)={vdd} v(xcolumn7.xcell8_qb)=0
.ic v(xcolumn7.xcell9_q)=0 v(xcolumn7.xcell9_qb)={vdd}
.ic v(xcolumn7.xcell10_q)={vdd} v(xcolumn7.xcell10_qb)=0
.ic v(xcolumn7.xcell11_q)=0 v(xcolumn7.xcell11_qb)={vdd}
.ic v(xcolumn7.xcell12_q)={vdd} v(xcolumn7.xcell12_qb)=0
.ic v(xcolumn7.xcell13_q)=0 v(xcolumn7.xcell13_qb)={vdd}
.ic v(xcolumn7.xcell14_q)={vdd} v(xcolumn7.xcell14_qb)=0
.ic v(xcolumn7.xcell15_q)=0 v(xcolumn7.xcell15_qb)={vdd}
.ic v(xcolumn8.xcell0_q)=0 v(xcolumn8.xcell0_qb)={vdd}
.ic v(xcolumn8.xcell1_q)=0 v(xcolumn8.xcell1_qb)={vdd}
.ic v(xcolumn8.xcell2_q)=0 v(xcolumn8.xcell2_qb)={vdd}
.ic v(xcolumn8.xcell3_q)=0 v(xcolumn8.xcell3_qb)={vdd}
.ic v(xcolumn8.xcell4_q)=0 v(xcolumn8.xcell4_qb)={vdd}
.ic v(xcolumn8.xcell5_q)=0 v(xcolumn8.xcell5_qb)={vdd}
.ic v(xcolumn8.xcell6_q)=0 v(xcolumn8.xcell6_qb)={vdd}
.ic v(xcolumn8.xcell7_q)=0 v(xcolumn8.xcell7_qb)={vdd}
.ic v(xcolumn8.xcell8_q)=0 v(xcolumn8.xcell8_qb)={vdd}
.ic v(xcolumn8.xcell9_q)=0 v(xcolumn8.xcell9_qb)={vdd}
.ic v(xcolumn8.xcell10_q)=0 v(xcolumn8.xcell10_qb)={vdd}
.ic v(xcolumn8.xcell11_q)=0 v(xcolumn8.xcell11_qb)={vdd}
.ic v(xcolumn8.xcell12_q)=0 v(xcolumn8.xcell12_qb)={vdd}
.ic v(xcolumn8.xcell13_q)=0 v(xcolumn8.xcell13_qb)={vdd}
.ic v(xcolumn8.xcell14_q)=0 v(xcolumn8.xcell14_qb)={vdd}
.ic v(xcolumn8.xcell15_q)=0 v(xcolumn8.xcell15_qb)={vdd}
.ic v(xcolumn9.xcell0_q)={vdd} v(xcolumn9.xcell0_qb)=0
.ic v(xcolumn9.xcell1_q)={vdd} v(xcolumn9.xcell1_qb)=0
.ic v(xcolumn9.xcell2_q)={vdd} v(xcolumn9.xcell2_qb)=0
.ic v(xcolumn9.xcell3_q)={vdd} v(xcolumn9.xcell3_qb)=0
.ic v(xcolumn9.xcell4_q)={vdd} v(xcolumn9.xcell4_qb)=0
.ic v(xcolumn9.xcell5_q)={vdd} v(xcolumn9.xcell5_qb)=0
.ic v(xcolumn9.xcell6_q)={vdd} v(xcolumn9.xcell6_qb)=0
.ic v(xcolumn9.xcell7_q)=0 v(xcolumn9.xcell7_qb)={vdd}
.ic v(xcolumn9.xcell8_q)={vdd} v(xcolumn9.xcell8_qb)=0
.ic v(xcolumn9.xcell9_q)={vdd} v(xcolumn9.xcell9_qb)=0
.ic v(xcolumn9.xcell10_q)={vdd} v(xcolumn9.xcell10_qb)=0
.ic v(xcolumn9.xcell11_q)={vdd} v(xcolumn9.xcell11_qb)=0
.ic v(xcolumn9.xcell12_q)={vdd} v(xcolumn9.xcell12_qb)=0
.ic v(xcolumn9.xcell13_q)={vdd} v(xcolumn9.xcell13_qb)=0
.ic v(xcolumn9.xcell14_q)={vdd} v(xcolumn9.xcell14_qb)=0
.ic v(xcolumn9.xcell15_q)={vdd} v(xcolumn9.xcell15_qb)=0
.ic v(xcolumn10.xcell0_q)=0 v(xcolumn10.xcell0_qb)={vdd}
.ic v(xcolumn10.xcell1_q)={vdd} v(xcolumn10.xcell1_qb)=0
.ic v(xcolumn10.xcell2_q)=0 v(xcolumn10.xcell2_qb)={vdd}
.ic v(xcolumn10.xcell3_q)={vdd} v(xcolumn10.xcell3_qb)=0
.ic v(xcolumn10.xcell4_q)=0 v(xcolumn10.xcell4_qb)={vdd}
.ic v(xcolumn10.xcell5_q)={vdd} v(xcolumn10.xcell5_qb)=0
.ic v(xcolumn10.xcell6_q)=0 v(xcolumn10.xcell6_qb)={vdd}
.ic v(xcolumn10.xcell7_q)=0 v(xcolumn10.xcell7_qb)={vdd}
.ic v(xcolumn10.xcell8_q)=0 v(xcolumn10.xcell8_qb)={vdd}
.ic v(xcolumn10.xcell9_q)={vdd} v(xcolumn10.xcell9_qb)=0
.ic v(xcolumn10.xcell10_q)=0 v(xcolumn10.xcell10_qb)={vdd}
.ic v(xcolumn10.xcell11_q)={vdd} v(xcolumn10.xcell11_qb)=0
.ic v(xcolumn10.xcell12_q)=0 v(xcolumn10.xcell12_qb)={vdd}
.ic v(xcolumn10.xcell13_q)={vdd} v(xcolumn10.xcell13_qb)=0
.ic v(xcolumn10.xcell14_q)=0 v(xcolumn10.xcell14_qb)={vdd}
.ic v(xcolumn10.xcell15_q)={vdd} v(xcolumn10.xcell15_qb)=0
.ic v(xcolumn11.xcell0_q)={vdd} v(xcolumn11.xcell0_qb)=0
.ic v(xcolumn11.xcell1_q)=0 v(xcolumn11.xcell1_qb)={vdd}
.ic v(xcolumn11.xcell2_q)={vdd} v(xcolumn11.xcell2_qb)=0
.ic v(xcolumn11.xcell3_q)=0 v(xcolumn11.xcell3_qb)={vdd}
.ic v(xcolumn11.xcell4_q)={vdd} v(xcolumn11.xcell4_qb)=0
.ic v(xcolumn11.xcell5_q)=0 v(xcolumn11.xcell5_qb)={vdd}
.ic v(xcolumn11.xcell6_q)={vdd} v(xcolumn11.xcell6_qb)=0
.ic v(xcolumn11.xcell7_q)=0 v(xcolumn11.xcell7_qb)={vdd}
.ic v(xcolumn11.xcell8_q)={vdd} v(xcolumn11.xcell8_qb)=0
.ic v(xcolumn11.xcell9_q)=0 v(xcolumn11.xcell9_qb)={vdd}
.ic v(xcolumn11.xcell10_q)={vdd} v(xcolumn11.xcell10_qb)=0
.ic v(xcolumn11.xcell11_q)=0 v(xcolumn11.xcell11_qb)={vdd}
.ic v(xcolumn11.xcell12_q)={vdd} v(xcolumn11.xcell12_qb)=0
.ic v(xcolumn11.xcell13_q)=0 v(xcolumn11.xcell13_qb)={vdd}
.ic v(xcolumn11.xcell14_q)={vdd} v(xcolumn11.xcell14_qb)=0
.ic v(xcolumn11.xcell15_q)=0 v(xcolumn11.xcell15_qb)={vdd}
.ic v(xcolumn12.xcell0_q)=0 v(xcolumn12.xcell0_qb)={vdd}
.ic v(xcolumn12.xcell1_q)=0 v(xcolumn12.xcell1_qb)={vdd}
.ic v(xcolumn12.xcell2_q)=0 v(xcolumn12.xcell2_qb)={vdd}
.ic v(xcolumn12.xcell3_q)=0 v(xcolumn12.xcell3_qb)={vdd}
.ic v(xcolumn12.xcell4_q)=0 v(xcolumn12.xcell4_qb)={vdd}
.ic v(xcolumn12.xcell5_q)=0 v(xcolumn12.xcell5_qb)={vdd}
.ic v(xcolumn12.xcell6_q)=0 v(xcolumn12.xcell6_qb)={vdd}
.ic v(xcolumn12.xcell7_q)={vdd} v(xcolumn12.xcell7_qb)=0
.ic v(xcolumn12.xcell8_q)=0 v(xcolumn12.xcell8_qb)={vdd}
.ic v(xcolumn12.xcell9_q)=0 v(xcolumn12.xcell9_qb)={vdd}
.ic v(xcolumn12.xcell10_q)=0 v(xcolumn12.xcell10_qb)={vdd}
.ic v(xcolumn12.xcell11_q)=0 v(xcolumn12.xcell11_qb)={vdd}
.ic v(xcolumn12.xcell12_q)=0 v(xcolumn12.xcell12_qb)={vdd}
.ic v(xcolumn12.xcell13_q)=0 v(xcolumn12.xcell13_qb)={vdd}
.ic v(xcolumn12.xcell14_q)=0 v(xcolumn12.xcell14_qb)={vdd}
.ic v(xcolumn12.xcell15_q)=0 v(xcolumn12.xcell15_qb)={vdd}
.ic v(xcolumn13.xcell0_q)={vdd} v(xcolumn13.xcell0_qb)=0
.ic v(xcolumn13.xcell1_q)={vdd} v(xcolumn13.xcell1_qb)=0
.ic v(xcolumn13.xcell2_q)={vdd} v(xcolumn13.xcell2_qb)=0
.ic v(xcolumn13.xcell3_q)={vdd} v(xcolumn13.xcell3_qb)=0
.ic v(xcolumn13.xcell4_q)={vdd} v(xcolumn13.xcell4_qb)=0
.ic v(xcolumn13.xcell5_q)={vdd} v(xcolumn13.xcell5_qb)=0
.ic v(xcolumn13.xcell6_q)={vdd} v(xcolumn13.xcell6_qb)=0
.ic v(xcolumn13.xcell7_q)={vdd} v(xcolumn13.xcell7_qb)=0
.ic v(xcolumn13.xcell8_q)={vdd} v(xcolumn13.xcell8_qb)=0
.ic v(xcolumn13.xcell9_q)={vdd} v(xcolumn13.xcell9_qb)=0
.ic v(xcolumn13.xcell10_q)={vdd} v(xcolumn13.xcell10_qb)=0
.ic v(xcolumn13.xcell11_q)={vdd} v(xcolumn13.xcell11_qb)=0
.ic v(xcolumn13.xcell12_q)={vdd} v(xcolumn13.xcell12_qb)=0
.ic v(xcolumn13.xcell13_q)={vdd} v(xcolumn13.xcell13_qb)=0
.ic v(xcolumn13.xcell14_q)={vdd} v(xcolumn13.xcell14_qb)=0
.ic v(xcolumn13.xcell15_q)={vdd} v(xcolumn13.xcell15_qb)=0
.ic v(xcolumn14.xcell0_q)=0 v(xcolumn14.xcell0_qb)={vdd}
.ic v(xcolumn14.xcell1_q)={vdd} v(xcolumn14.xcell1_qb)=0
.ic v(xcolumn14.xcell2_q)=0 v(xcolumn14.xcell2_qb)={vdd}
.ic v(xcolumn14.xcell3_q)={vdd} v(xcolumn14.xcell3_qb)=0
.ic v(xcolumn14.xcell4_q)=0 v(xcolumn14.xcell4_qb)={vdd}
.ic v(xcolumn14.xcell5_q)={vdd} v(xcolumn14.xcell5_qb)=0
.ic v(xcolumn14.xcell6_q)=0 v(xcolumn14.xcell6_qb)={vdd}
.ic v(xcolumn14.xcell7_q)={vdd} v(xcolumn14.xcell7_qb)=0
.ic v(xcolumn14.xcell8_q)=0 v(xcolumn14.xcell8_qb)={vdd}
.ic v(xcolumn14.xcell9_q)={vdd} v(xcolumn14.xcell9_qb)=0
.ic v(xcolumn14.xcell10_q)=0 v(xcolumn14.xcell10_qb)={vdd}
.ic v(xcolumn14.xcell11_q)={vdd} v(xcolumn14.xcell11_qb)=0
.ic v(xcolumn14.xcell12_q)=0 v(xcolumn14.xcell12_qb)={vdd}
.ic v(xcolumn14.xcell13_q)={vdd} v(xcolumn14.xcell13_qb)=0
.ic v(xcolumn14.xcell14_q)=0 v(xcolumn14.xcell14_qb)={vdd}
.ic v(xcolumn14.xcell15_q)={vdd} v(xcolumn14.xcell15_qb)=0
.ic v(xcolumn15.xcell0_q)={vdd} v(xcolumn15.xcell0_qb)=0
.ic v(xcolumn15.xcell1_q)=0 v(xcolumn15.xcell1_qb)={vdd}
.ic v(xcolumn15.xcell2_q)={vdd} v(xcolumn15.xcell2_qb)=0
.ic v(xcolumn15.xcell3_q)=0 v(xcolumn15.xcell3_qb)={vdd}
.ic v(xcolumn15.xcell4_q)={vdd} v(xcolumn15.xcell4_qb)=0
.ic v(xcolumn15.xcell5_q)=0 v(xcolumn15.xcell5_qb)={vdd}
.ic v(xcolumn15.xcell6_q)={vdd} v(xcolumn15.xcell6_qb)=0
.ic v(xcolumn15.xcell7_q)={vdd} v(xcolumn15.xcell7_qb)=0
.ic v(xcolumn15.xcell8_q)={vdd} v(xcolumn15.xcell8_qb)=0
.ic v(xcolumn15.xcell9_q)=0 v(xcolumn15.xcell9_qb)={vdd}
.ic v(xcolumn15.xcell10_q)={vdd} v(xcolumn15.xcell10_qb)=0
.ic v(xcolumn15.xcell11_q)=0 v(xcolumn15.xcell11_qb)={vdd}
.ic v(xcolumn15.xcell12_q)={vdd} v(xcolumn15.xcell12_qb)=0
.ic v(xcolumn15.xcell13_q)=0 v(xcolumn15.xcell13_qb)={vdd}
.ic v(xcolumn15.xcell14_q)={vdd} v(xcolumn15.xcell14_qb)=0
.ic v(xcolumn15.xcell15_q)=0 v(xcolumn15.xcell15_qb)={vdd}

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
