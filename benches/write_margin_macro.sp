* Write margin with the macro's own levels: VDDP supply, drawn bitlines, both directions

vdd vdd 0 {vdd}
* The header may drop VDDP by up to 50 mV, so the row drivers and write
* drivers run 50 mV below the array supply.
vddp vddp 0 {vdd - 0.05}

* Write drivers: column 0 writes 0, column 1 writes 1
vwe we_source 0 PWL(0 0 1n {vdd - 0.05})
rwe we_source we 1k
vd1 d1_source 0 PWL(0 0 1n {vdd - 0.05})
rd0 0 d0 1k
rd1 d1_source d1 1k
xdriver0 d0 we wbl0 wblb0 vddp 0 write_driver
xdriver1 d1 we wbl1 wblb1 vddp 0 write_driver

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
.ic v(xcolumn0.xcell15.q)={vdd} v(xcolumn0.xcell15.qb)=0
.ic v(xcolumn1.xcell0.q)={vdd} v(xcolumn1.xcell0.qb)=0
.ic v(xcolumn1.xcell1.q)={vdd} v(xcolumn1.xcell1.qb)=0
.ic v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0
.ic v(xcolumn1.xcell3.q)={vdd} v(xcolumn1.xcell3.qb)=0
.ic v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0
.ic v(xcolumn1.xcell5.q)={vdd} v(xcolumn1.xcell5.qb)=0
.ic v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0
.ic v(xcolumn1.xcell7.q)={vdd} v(xcolumn1.xcell7.qb)=0
.ic v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0
.ic v(xcolumn1.xcell9.q)={vdd} v(xcolumn1.xcell9.qb)=0
.ic v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0
.ic v(xcolumn1.xcell11.q)={vdd} v(xcolumn1.xcell11.qb)=0
.ic v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0
.ic v(xcolumn1.xcell13.q)={vdd} v(xcolumn1.xcell13.qb)=0
.ic v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0
.ic v(xcolumn1.xcell15.q)=0 v(xcolumn1.xcell15.qb)={vdd}

.save v(wwl15) v(xcolumn0.xcell15.q) v(xcolumn0.xcell15.qb)
+ v(xcolumn1.xcell15.q) v(xcolumn1.xcell15.qb)
.tran 0.1n 410n

* A cell that never flips leaves its measure failed and voids the run
.meas tran flip0_v FIND v(wwl15) WHEN v(xcolumn0.xcell15.q)=v(xcolumn0.xcell15.qb) CROSS=1
.meas tran flip1_v FIND v(wwl15) WHEN v(xcolumn1.xcell15.q)=v(xcolumn1.xcell15.qb) CROSS=1
* margins against the wordline's full level, VDDP
.meas tran margin0_mv param='(vdd - 0.05 - flip0_v) * 1e3'
.meas tran margin1_mv param='(vdd - 0.05 - flip1_v) * 1e3'
.meas tran wl_margin_mv param='min(margin0_mv, margin1_mv)'

.end
