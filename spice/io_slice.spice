* Column I/O slice: data latch, write driver, output register and isolation, at the 4.00 um column pitch

.subckt io_slice D Q WBL WBLB SO DCLK WE SCK CLAMP VDD VDDP VSS

xdata_latch D DCLK data data_b VDDP VSS in_latch
xwrite_driver data WE WBL WBLB VDDP VSS write_driver
xout_reg SO SCK q_reg q_reg_b VDDP VSS out_reg

* Q stays defined in sleep, so the NOR sits on VDD in a well of its own
xq_iso q_reg_b CLAMP Q VDD VSS q_iso

.ends io_slice
