* Periphery: input latches, control, write drivers, output registers and isolation

.subckt periphery A0 A1 A2 A3 CEN WEN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3 RCLK_N WCLK_N PRE_N
+ PCLK0 CLAMP VDD VDDP VSS

xcontrol PCLK0 CEN WEN LCLK RCLK_N WCLK_N WE PRE_N GSCK VDD VDDP VSS control

* address latches
xaddress_latch0 A0 LCLK A_L0 A_LB0 VDDP VSS in_latch
xaddress_latch1 A1 LCLK A_L1 A_LB1 VDDP VSS in_latch
xaddress_latch2 A2 LCLK A_L2 A_LB2 VDDP VSS in_latch
xaddress_latch3 A3 LCLK A_L3 A_LB3 VDDP VSS in_latch

* bit 0
xdata_latch0 D0 LCLK data0 data_b0 VDDP VSS in_latch
xwrite_driver0 data0 WE WBL0 WBLB0 VDDP VSS write_driver
xout_reg0 SO0 GSCK q_reg0 q_reg_b0 VDDP VSS out_reg
xq_iso0 q_reg_b0 CLAMP Q0 VDD VSS q_iso

* bit 1
xdata_latch1 D1 LCLK data1 data_b1 VDDP VSS in_latch
xwrite_driver1 data1 WE WBL1 WBLB1 VDDP VSS write_driver
xout_reg1 SO1 GSCK q_reg1 q_reg_b1 VDDP VSS out_reg
xq_iso1 q_reg_b1 CLAMP Q1 VDD VSS q_iso

* bit 2
xdata_latch2 D2 LCLK data2 data_b2 VDDP VSS in_latch
xwrite_driver2 data2 WE WBL2 WBLB2 VDDP VSS write_driver
xout_reg2 SO2 GSCK q_reg2 q_reg_b2 VDDP VSS out_reg
xq_iso2 q_reg_b2 CLAMP Q2 VDD VSS q_iso

* bit 3
xdata_latch3 D3 LCLK data3 data_b3 VDDP VSS in_latch
xwrite_driver3 data3 WE WBL3 WBLB3 VDDP VSS write_driver
xout_reg3 SO3 GSCK q_reg3 q_reg_b3 VDDP VSS out_reg
xq_iso3 q_reg_b3 CLAMP Q3 VDD VSS q_iso

* bit 4
xdata_latch4 D4 LCLK data4 data_b4 VDDP VSS in_latch
xwrite_driver4 data4 WE WBL4 WBLB4 VDDP VSS write_driver
xout_reg4 SO4 GSCK q_reg4 q_reg_b4 VDDP VSS out_reg
xq_iso4 q_reg_b4 CLAMP Q4 VDD VSS q_iso

* bit 5
xdata_latch5 D5 LCLK data5 data_b5 VDDP VSS in_latch
xwrite_driver5 data5 WE WBL5 WBLB5 VDDP VSS write_driver
xout_reg5 SO5 GSCK q_reg5 q_reg_b5 VDDP VSS out_reg
xq_iso5 q_reg_b5 CLAMP Q5 VDD VSS q_iso

* bit 6
xdata_latch6 D6 LCLK data6 data_b6 VDDP VSS in_latch
xwrite_driver6 data6 WE WBL6 WBLB6 VDDP VSS write_driver
xout_reg6 SO6 GSCK q_reg6 q_reg_b6 VDDP VSS out_reg
xq_iso6 q_reg_b6 CLAMP Q6 VDD VSS q_iso

* bit 7
xdata_latch7 D7 LCLK data7 data_b7 VDDP VSS in_latch
xwrite_driver7 data7 WE WBL7 WBLB7 VDDP VSS write_driver
xout_reg7 SO7 GSCK q_reg7 q_reg_b7 VDDP VSS out_reg
xq_iso7 q_reg_b7 CLAMP Q7 VDD VSS q_iso

* bit 8
xdata_latch8 D8 LCLK data8 data_b8 VDDP VSS in_latch
xwrite_driver8 data8 WE WBL8 WBLB8 VDDP VSS write_driver
xout_reg8 SO8 GSCK q_reg8 q_reg_b8 VDDP VSS out_reg
xq_iso8 q_reg_b8 CLAMP Q8 VDD VSS q_iso

* bit 9
xdata_latch9 D9 LCLK data9 data_b9 VDDP VSS in_latch
xwrite_driver9 data9 WE WBL9 WBLB9 VDDP VSS write_driver
xout_reg9 SO9 GSCK q_reg9 q_reg_b9 VDDP VSS out_reg
xq_iso9 q_reg_b9 CLAMP Q9 VDD VSS q_iso

* bit 10
xdata_latch10 D10 LCLK data10 data_b10 VDDP VSS in_latch
xwrite_driver10 data10 WE WBL10 WBLB10 VDDP VSS write_driver
xout_reg10 SO10 GSCK q_reg10 q_reg_b10 VDDP VSS out_reg
xq_iso10 q_reg_b10 CLAMP Q10 VDD VSS q_iso

* bit 11
xdata_latch11 D11 LCLK data11 data_b11 VDDP VSS in_latch
xwrite_driver11 data11 WE WBL11 WBLB11 VDDP VSS write_driver
xout_reg11 SO11 GSCK q_reg11 q_reg_b11 VDDP VSS out_reg
xq_iso11 q_reg_b11 CLAMP Q11 VDD VSS q_iso

* bit 12
xdata_latch12 D12 LCLK data12 data_b12 VDDP VSS in_latch
xwrite_driver12 data12 WE WBL12 WBLB12 VDDP VSS write_driver
xout_reg12 SO12 GSCK q_reg12 q_reg_b12 VDDP VSS out_reg
xq_iso12 q_reg_b12 CLAMP Q12 VDD VSS q_iso

* bit 13
xdata_latch13 D13 LCLK data13 data_b13 VDDP VSS in_latch
xwrite_driver13 data13 WE WBL13 WBLB13 VDDP VSS write_driver
xout_reg13 SO13 GSCK q_reg13 q_reg_b13 VDDP VSS out_reg
xq_iso13 q_reg_b13 CLAMP Q13 VDD VSS q_iso

* bit 14
xdata_latch14 D14 LCLK data14 data_b14 VDDP VSS in_latch
xwrite_driver14 data14 WE WBL14 WBLB14 VDDP VSS write_driver
xout_reg14 SO14 GSCK q_reg14 q_reg_b14 VDDP VSS out_reg
xq_iso14 q_reg_b14 CLAMP Q14 VDD VSS q_iso

* bit 15
xdata_latch15 D15 LCLK data15 data_b15 VDDP VSS in_latch
xwrite_driver15 data15 WE WBL15 WBLB15 VDDP VSS write_driver
xout_reg15 SO15 GSCK q_reg15 q_reg_b15 VDDP VSS out_reg
xq_iso15 q_reg_b15 CLAMP Q15 VDD VSS q_iso

.ends periphery
