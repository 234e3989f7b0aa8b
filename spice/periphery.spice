* Periphery: timing control and address latches

.subckt periphery A0 A1 A2 A3 CEN WEN
+ A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3
+ READ_EN WRITE_EN PRE_N LCLK WE SCK PCLK0 PCLK_READ CLK_I CLK_B CLK_EN CLAMP VDD VDDP VSS

xcontrol PCLK0 PCLK_READ CLK_I CLK_B CLK_EN CEN WEN CLAMP LCLK READ_EN WRITE_EN WE PRE_N SCK VDD VDDP VSS control

* address latches
xaddress_latch0 A0 LCLK A_L0 A_LB0 VDDP VSS in_latch
xaddress_latch1 A1 LCLK A_L1 A_LB1 VDDP VSS in_latch
xaddress_latch2 A2 LCLK A_L2 A_LB2 VDDP VSS in_latch
xaddress_latch3 A3 LCLK A_L3 A_LB3 VDDP VSS in_latch

.ends periphery
