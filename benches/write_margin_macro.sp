* Write margin with the macro's own levels: VDDP supply, drawn bitlines and I/O slices, both directions

vdd vdd 0 {vdd}
* The header may drop VDDP by up to 50 mV, so the row drivers and the I/O
* slices' latches and write drivers run 50 mV below the array supply.
vddp vddp 0 {vdd - 0.05}

* Data pins at VDD: column 0 writes 0, column 1 writes 1. In the macro the
* data is launched 45 ns ahead of the write's CLK rise, so here it is at its
* level from the start and has passed the open latches before DCLK rises.
vd1 d1_source 0 {vdd}
rd0 0 d0 1k
rd1 d1_source d1 1k

* DCLK closes the data latches, then WE turns the write drivers on, in the
* order the control gives them at a write's CLK rise. Both stay high through
* the sweep, so the drivers hold the latched data.
vdclk dclk_source 0 PWL(0 0 2.5n 0 3.5n {vdd - 0.05})
rdclk dclk_source dclk 1k
vwe we_source 0 PWL(0 0 3n 0 4n {vdd - 0.05})
rwe we_source we 1k

* I/O slices with the sample clock and CLAMP low
xio0 d0 q0 wbl0 wblb0 so_column0 dclk we low low vdd vddp 0 io_slice
xio1 d1 q1 wbl1 wblb1 so_column1 dclk we low low vdd vddp 0 io_slice

* Two drawn columns, so the bitlines carry their extracted load
xcolumn0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl0 wblb0 pre_n so_column0 vdd vddp 0 read_column

xcolumn1 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl1 wblb1 pre_n so_column1 vdd vddp 0 read_column

* Row 15 swept slowly to VDDP, so the flip point is quasi-static
vwwl wwl_source 0 PWL(0 0 5n 0 405n {vdd - 0.05})
rwwl15 wwl_source wwl15 1k

* Other rows and the read port idle
vlow low 0 0
rpre low pre_n 1k
rwwl0 low wwl0 1k
rwwl1 low wwl1 1k
rwwl2 low wwl2 1k
rwwl3 low wwl3 1k
rwwl4 low wwl4 1k
rwwl5 low wwl5 1k
rwwl6 low wwl6 1k
rwwl7 low wwl7 1k
rwwl8 low wwl8 1k
rwwl9 low wwl9 1k
rwwl10 low wwl10 1k
rwwl11 low wwl11 1k
rwwl12 low wwl12 1k
rwwl13 low wwl13 1k
rwwl14 low wwl14 1k
rrwl0 low rwl0 1k
rrwl1 low rwl1 1k
rrwl2 low rwl2 1k
rrwl3 low rwl3 1k
rrwl4 low rwl4 1k
rrwl5 low rwl5 1k
rrwl6 low rwl6 1k
rrwl7 low rwl7 1k
rrwl8 low rwl8 1k
rrwl9 low rwl9 1k
rrwl10 low rwl10 1k
rrwl11 low rwl11 1k
rrwl12 low rwl12 1k
rrwl13 low rwl13 1k
rrwl14 low rwl14 1k
rrwl15 low rwl15 1k
rrwlb0 vddp rwlb0 1k
rrwlb1 vddp rwlb1 1k
rrwlb2 vddp rwlb2 1k
rrwlb3 vddp rwlb3 1k
rrwlb4 vddp rwlb4 1k
rrwlb5 vddp rwlb5 1k
rrwlb6 vddp rwlb6 1k
rrwlb7 vddp rwlb7 1k
rrwlb8 vddp rwlb8 1k
rrwlb9 vddp rwlb9 1k
rrwlb10 vddp rwlb10 1k
rrwlb11 vddp rwlb11 1k
rrwlb12 vddp rwlb12 1k
rrwlb13 vddp rwlb13 1k
rrwlb14 vddp rwlb14 1k
rrwlb15 vddp rwlb15 1k

* Row 15 starts against the data written to it, and the other rows already hold that data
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
.ic v(xcolumn0.xcell15_q)={vdd} v(xcolumn0.xcell15_qb)=0
.ic v(xcolumn1.xcell0_q)={vdd} v(xcolumn1.xcell0_qb)=0
.ic v(xcolumn1.xcell1_q)={vdd} v(xcolumn1.xcell1_qb)=0
.ic v(xcolumn1.xcell2_q)={vdd} v(xcolumn1.xcell2_qb)=0
.ic v(xcolumn1.xcell3_q)={vdd} v(xcolumn1.xcell3_qb)=0
.ic v(xcolumn1.xcell4_q)={vdd} v(xcolumn1.xcell4_qb)=0
.ic v(xcolumn1.xcell5_q)={vdd} v(xcolumn1.xcell5_qb)=0
.ic v(xcolumn1.xcell6_q)={vdd} v(xcolumn1.xcell6_qb)=0
.ic v(xcolumn1.xcell7_q)={vdd} v(xcolumn1.xcell7_qb)=0
.ic v(xcolumn1.xcell8_q)={vdd} v(xcolumn1.xcell8_qb)=0
.ic v(xcolumn1.xcell9_q)={vdd} v(xcolumn1.xcell9_qb)=0
.ic v(xcolumn1.xcell10_q)={vdd} v(xcolumn1.xcell10_qb)=0
.ic v(xcolumn1.xcell11_q)={vdd} v(xcolumn1.xcell11_qb)=0
.ic v(xcolumn1.xcell12_q)={vdd} v(xcolumn1.xcell12_qb)=0
.ic v(xcolumn1.xcell13_q)={vdd} v(xcolumn1.xcell13_qb)=0
.ic v(xcolumn1.xcell14_q)={vdd} v(xcolumn1.xcell14_qb)=0
.ic v(xcolumn1.xcell15_q)=0 v(xcolumn1.xcell15_qb)={vdd}

.save v(wwl15) v(xcolumn0.xcell15_q) v(xcolumn0.xcell15_qb)
+ v(xcolumn1.xcell15_q) v(xcolumn1.xcell15_qb)
.tran 0.1n 410n

* A cell that never flips leaves its measure failed and voids the run
.meas tran flip0_v FIND v(wwl15) WHEN v(xcolumn0.xcell15_q)=v(xcolumn0.xcell15_qb) CROSS=1
.meas tran flip1_v FIND v(wwl15) WHEN v(xcolumn1.xcell15_q)=v(xcolumn1.xcell15_qb) CROSS=1
* margins against the wordline's full level, VDDP
.meas tran margin0_mv param='(vdd - 0.05 - flip0_v) * 1e3'
.meas tran margin1_mv param='(vdd - 0.05 - flip1_v) * 1e3'
.meas tran wl_margin_mv param='min(margin0_mv, margin1_mv)'

.end
