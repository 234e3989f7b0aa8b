* Column read: RBL separation, access time and sense margin under the macro's own timing

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/control.spice

vdd vdd 0 {vdd}

* Six columns share the rows and each holds one case, all read at once on row 7:
* neighbours all 0, all 1 and checkerboard, with a stored 0 and a stored 1.
* clock into the periphery clock buffer, 15 ns high phase
vclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)
rclk clk_source pclk0 1k

* read of row 7 in every cycle
vcen cen_source 0 0
rcen cen_source cen 1k
vwen wen_source 0 {vdd}
rwen wen_source wen 1k
va0 a0_source 0 {vdd}
ra0 a0_source a0 1k
va1 a1_source 0 {vdd}
ra1 a1_source a1 1k
va2 a2_source 0 {vdd}
ra2 a2_source a2 1k
va3 a3_source 0 0
ra3 a3_source a3 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k

* timing, address latches and row drivers of the macro
xcontrol pclk0 cen wen lclk rclk_n wclk_n we pre_n gsck vdd vdd 0 control
xaddress0 a0 lclk a_l0 a_lb0 vdd 0 in_latch
xaddress1 a1 lclk a_l1 a_lb1 vdd 0 in_latch
xaddress2 a2 lclk a_l2 a_lb2 vdd 0 in_latch
xaddress3 a3 lclk a_l3 a_lb3 vdd 0 in_latch
xdecoder a_l0 a_l1 a_l2 a_l3 a_lb0 a_lb1 a_lb2 a_lb3 rclk_n wclk_n clamp
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 row_decoder

* the six columns, each with its write driver idle and its output register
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
xwrite_driver0 0 we wbl0 wblb0 vdd 0 write_driver
xwrite_driver1 0 we wbl1 wblb1 vdd 0 write_driver
xwrite_driver2 0 we wbl2 wblb2 vdd 0 write_driver
xwrite_driver3 0 we wbl3 wblb3 vdd 0 write_driver
xwrite_driver4 0 we wbl4 wblb4 vdd 0 write_driver
xwrite_driver5 0 we wbl5 wblb5 vdd 0 write_driver
xout_reg0 so0 gsck q0 qb0 vdd 0 out_reg
xout_reg1 so1 gsck q1 qb1 vdd 0 out_reg
xout_reg2 so2 gsck q2 qb2 vdd 0 out_reg
xout_reg3 so3 gsck q3 qb3 vdd 0 out_reg
xout_reg4 so4 gsck q4 qb4 vdd 0 out_reg
xout_reg5 so5 gsck q5 qb5 vdd 0 out_reg

* sense trip point: one more sense stage with its input tied to its output
xtrip trip trip vdd 0 sense

* column contents: 0 to 2 read a stored 0, 3 to 5 a stored 1; neighbours all 0, all 1, checkerboard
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
.ic v(xcolumn3.xcell0.q)=0 v(xcolumn3.xcell0.qb)={vdd}
.ic v(xcolumn3.xcell1.q)=0 v(xcolumn3.xcell1.qb)={vdd}
.ic v(xcolumn3.xcell2.q)=0 v(xcolumn3.xcell2.qb)={vdd}
.ic v(xcolumn3.xcell3.q)=0 v(xcolumn3.xcell3.qb)={vdd}
.ic v(xcolumn3.xcell4.q)=0 v(xcolumn3.xcell4.qb)={vdd}
.ic v(xcolumn3.xcell5.q)=0 v(xcolumn3.xcell5.qb)={vdd}
.ic v(xcolumn3.xcell6.q)=0 v(xcolumn3.xcell6.qb)={vdd}
.ic v(xcolumn3.xcell7.q)={vdd} v(xcolumn3.xcell7.qb)=0
.ic v(xcolumn3.xcell8.q)=0 v(xcolumn3.xcell8.qb)={vdd}
.ic v(xcolumn3.xcell9.q)=0 v(xcolumn3.xcell9.qb)={vdd}
.ic v(xcolumn3.xcell10.q)=0 v(xcolumn3.xcell10.qb)={vdd}
.ic v(xcolumn3.xcell11.q)=0 v(xcolumn3.xcell11.qb)={vdd}
.ic v(xcolumn3.xcell12.q)=0 v(xcolumn3.xcell12.qb)={vdd}
.ic v(xcolumn3.xcell13.q)=0 v(xcolumn3.xcell13.qb)={vdd}
.ic v(xcolumn3.xcell14.q)=0 v(xcolumn3.xcell14.qb)={vdd}
.ic v(xcolumn3.xcell15.q)=0 v(xcolumn3.xcell15.qb)={vdd}
.ic v(xcolumn4.xcell0.q)={vdd} v(xcolumn4.xcell0.qb)=0
.ic v(xcolumn4.xcell1.q)={vdd} v(xcolumn4.xcell1.qb)=0
.ic v(xcolumn4.xcell2.q)={vdd} v(xcolumn4.xcell2.qb)=0
.ic v(xcolumn4.xcell3.q)={vdd} v(xcolumn4.xcell3.qb)=0
.ic v(xcolumn4.xcell4.q)={vdd} v(xcolumn4.xcell4.qb)=0
.ic v(xcolumn4.xcell5.q)={vdd} v(xcolumn4.xcell5.qb)=0
.ic v(xcolumn4.xcell6.q)={vdd} v(xcolumn4.xcell6.qb)=0
.ic v(xcolumn4.xcell7.q)={vdd} v(xcolumn4.xcell7.qb)=0
.ic v(xcolumn4.xcell8.q)={vdd} v(xcolumn4.xcell8.qb)=0
.ic v(xcolumn4.xcell9.q)={vdd} v(xcolumn4.xcell9.qb)=0
.ic v(xcolumn4.xcell10.q)={vdd} v(xcolumn4.xcell10.qb)=0
.ic v(xcolumn4.xcell11.q)={vdd} v(xcolumn4.xcell11.qb)=0
.ic v(xcolumn4.xcell12.q)={vdd} v(xcolumn4.xcell12.qb)=0
.ic v(xcolumn4.xcell13.q)={vdd} v(xcolumn4.xcell13.qb)=0
.ic v(xcolumn4.xcell14.q)={vdd} v(xcolumn4.xcell14.qb)=0
.ic v(xcolumn4.xcell15.q)={vdd} v(xcolumn4.xcell15.qb)=0
.ic v(xcolumn5.xcell0.q)=0 v(xcolumn5.xcell0.qb)={vdd}
.ic v(xcolumn5.xcell1.q)={vdd} v(xcolumn5.xcell1.qb)=0
.ic v(xcolumn5.xcell2.q)=0 v(xcolumn5.xcell2.qb)={vdd}
.ic v(xcolumn5.xcell3.q)={vdd} v(xcolumn5.xcell3.qb)=0
.ic v(xcolumn5.xcell4.q)=0 v(xcolumn5.xcell4.qb)={vdd}
.ic v(xcolumn5.xcell5.q)={vdd} v(xcolumn5.xcell5.qb)=0
.ic v(xcolumn5.xcell6.q)=0 v(xcolumn5.xcell6.qb)={vdd}
.ic v(xcolumn5.xcell7.q)={vdd} v(xcolumn5.xcell7.qb)=0
.ic v(xcolumn5.xcell8.q)=0 v(xcolumn5.xcell8.qb)={vdd}
.ic v(xcolumn5.xcell9.q)={vdd} v(xcolumn5.xcell9.qb)=0
.ic v(xcolumn5.xcell10.q)=0 v(xcolumn5.xcell10.qb)={vdd}
.ic v(xcolumn5.xcell11.q)={vdd} v(xcolumn5.xcell11.qb)=0
.ic v(xcolumn5.xcell12.q)=0 v(xcolumn5.xcell12.qb)={vdd}
.ic v(xcolumn5.xcell13.q)={vdd} v(xcolumn5.xcell13.qb)=0
.ic v(xcolumn5.xcell14.q)=0 v(xcolumn5.xcell14.qb)={vdd}
.ic v(xcolumn5.xcell15.q)={vdd} v(xcolumn5.xcell15.qb)=0

.save v(rwl7) v(gsck) v(trip) v(so3) v(so4) v(so5)
+ v(xcolumn0.rbl) v(xcolumn1.rbl) v(xcolumn2.rbl) v(xcolumn3.rbl) v(xcolumn4.rbl) v(xcolumn5.rbl)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)

* the read at the second rise (60 ns)
.meas tran rwl_rise WHEN v(rwl7)='vdd/2' RISE=1 TD=55n
.meas tran latch_edge WHEN v(gsck)='vdd/2' RISE=1 TD=60n
.meas tran sample_delay_ns param='(latch_edge - rwl_rise) * 1e9'

* access: RWL at half supply to SO at half supply, slowest of the stored-1 cases
.meas tran so3_rise WHEN v(so3)='vdd/2' RISE=1 TD=55n
.meas tran so4_rise WHEN v(so4)='vdd/2' RISE=1 TD=55n
.meas tran so5_rise WHEN v(so5)='vdd/2' RISE=1 TD=55n
.meas tran access_ns param='(max(so3_rise, max(so4_rise, so5_rise)) - rwl_rise) * 1e9'

* RBL levels at the latch edge
.meas tran high_zeros FIND v(xcolumn0.rbl) WHEN v(gsck)='vdd/2' RISE=2
.meas tran high_ones FIND v(xcolumn1.rbl) WHEN v(gsck)='vdd/2' RISE=2
.meas tran high_checker FIND v(xcolumn2.rbl) WHEN v(gsck)='vdd/2' RISE=2
.meas tran low_zeros FIND v(xcolumn3.rbl) WHEN v(gsck)='vdd/2' RISE=2
.meas tran low_ones FIND v(xcolumn4.rbl) WHEN v(gsck)='vdd/2' RISE=2
.meas tran low_checker FIND v(xcolumn5.rbl) WHEN v(gsck)='vdd/2' RISE=2
.meas tran separation_mv param='min(high_zeros - low_zeros, min(high_ones - low_ones, high_checker - low_checker)) * 1e3'
.meas tran trip_level FIND v(trip) AT=60n
.meas tran sense_margin_mv param='(min(high_zeros, min(high_ones, high_checker)) - trip_level) * 1e3'

* register outputs after the read: 0, 0, 0, 1, 1, 1
.meas tran q0_read FIND v(q0) AT=105n
.meas tran q1_read FIND v(q1) AT=105n
.meas tran q2_read FIND v(q2) AT=105n
.meas tran q3_read FIND v(q3) AT=105n
.meas tran q4_read FIND v(q4) AT=105n
.meas tran q5_read FIND v(q5) AT=105n
.meas tran column_read_bits param='(q0_read < vdd/2 ? 1 : 0) + (q1_read < vdd/2 ? 1 : 0) + (q2_read < vdd/2 ? 1 : 0)
+ + (q3_read > vdd/2 ? 1 : 0) + (q4_read > vdd/2 ? 1 : 0) + (q5_read > vdd/2 ? 1 : 0)'

.tran 0.05n 110n
.end
