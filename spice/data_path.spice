* Data path of 8 bits: data latch, write driver, output register and isolation

.subckt data_path D0 D1 D2 D3 D4 D5 D6 D7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 LCLK WE SCK CLAMP VDD VDDP VSS

* bit 0
xdata_latch0 D0 LCLK data0 data_b0 VDDP VSS in_latch
xwrite_driver0 data0 WE WBL0 WBLB0 VDDP VSS write_driver
xout_reg0 SO0 SCK q_reg0 q_reg_b0 VDDP VSS out_reg
xq_iso0 q_reg_b0 CLAMP Q0 VDD VSS q_iso

* bit 1
xdata_latch1 D1 LCLK data1 data_b1 VDDP VSS in_latch
xwrite_driver1 data1 WE WBL1 WBLB1 VDDP VSS write_driver
xout_reg1 SO1 SCK q_reg1 q_reg_b1 VDDP VSS out_reg
xq_iso1 q_reg_b1 CLAMP Q1 VDD VSS q_iso

* bit 2
xdata_latch2 D2 LCLK data2 data_b2 VDDP VSS in_latch
xwrite_driver2 data2 WE WBL2 WBLB2 VDDP VSS write_driver
xout_reg2 SO2 SCK q_reg2 q_reg_b2 VDDP VSS out_reg
xq_iso2 q_reg_b2 CLAMP Q2 VDD VSS q_iso

* bit 3
xdata_latch3 D3 LCLK data3 data_b3 VDDP VSS in_latch
xwrite_driver3 data3 WE WBL3 WBLB3 VDDP VSS write_driver
xout_reg3 SO3 SCK q_reg3 q_reg_b3 VDDP VSS out_reg
xq_iso3 q_reg_b3 CLAMP Q3 VDD VSS q_iso

* bit 4
xdata_latch4 D4 LCLK data4 data_b4 VDDP VSS in_latch
xwrite_driver4 data4 WE WBL4 WBLB4 VDDP VSS write_driver
xout_reg4 SO4 SCK q_reg4 q_reg_b4 VDDP VSS out_reg
xq_iso4 q_reg_b4 CLAMP Q4 VDD VSS q_iso

* bit 5
xdata_latch5 D5 LCLK data5 data_b5 VDDP VSS in_latch
xwrite_driver5 data5 WE WBL5 WBLB5 VDDP VSS write_driver
xout_reg5 SO5 SCK q_reg5 q_reg_b5 VDDP VSS out_reg
xq_iso5 q_reg_b5 CLAMP Q5 VDD VSS q_iso

* bit 6
xdata_latch6 D6 LCLK data6 data_b6 VDDP VSS in_latch
xwrite_driver6 data6 WE WBL6 WBLB6 VDDP VSS write_driver
xout_reg6 SO6 SCK q_reg6 q_reg_b6 VDDP VSS out_reg
xq_iso6 q_reg_b6 CLAMP Q6 VDD VSS q_iso

* bit 7
xdata_latch7 D7 LCLK data7 data_b7 VDDP VSS in_latch
xwrite_driver7 data7 WE WBL7 WBLB7 VDDP VSS write_driver
xout_reg7 SO7 SCK q_reg7 q_reg_b7 VDDP VSS out_reg
xq_iso7 q_reg_b7 CLAMP Q7 VDD VSS q_iso

.ends data_path
