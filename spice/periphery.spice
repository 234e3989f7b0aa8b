* Periphery: timing control and address latches

.subckt periphery A0 A1 A2 A3 CEN WEN
+ A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3
+ READ_EN WRITE_EN PRE_N LCLK DCLK WE SCK PCLK0 PCLK_READ CLK_I CLK_B ACCEPTED CLAMP VDD VDDP VSS

xcontrol PCLK0 PCLK_READ CLK_I CLK_B ACCEPTED CEN WEN CLAMP LCLK DCLK READ_EN WRITE_EN WE PRE_N SCK VDD VDDP VSS control

* address latches
xaddress_latch0 A0 LCLK A_L0 A_LB0 VDDP VSS in_latch
xaddress_latch1 A1 LCLK A_L1 A_LB1 VDDP VSS in_latch
xaddress_latch2 A2 LCLK A_L2 A_LB2 VDDP VSS in_latch
xaddress_latch3 A3 LCLK A_L3 A_LB3 VDDP VSS in_latch

* address lines to the predecoders at the foot of the decoder, 16 um at
* 0.15 fF/um, times 1.9 as drawn
cwire_address0 A_L0 VSS 4.6f
cwire_address_b0 A_LB0 VSS 4.6f
cwire_address1 A_L1 VSS 4.6f
cwire_address_b1 A_LB1 VSS 4.6f
cwire_address2 A_L2 VSS 4.6f
cwire_address_b2 A_LB2 VSS 4.6f
cwire_address3 A_L3 VSS 4.6f
cwire_address_b3 A_LB3 VSS 4.6f

.ends periphery
