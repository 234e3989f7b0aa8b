* Read column alone: RBL separation of a read 0 and a read 1 on the drawn column

vdd vdd 0 {vdd}

* Column 0 reads a stored 0 on row 7 with every neighbour at 1, column 1
* reads a stored 1 with every neighbour at 0.
xcolumn0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb pre_n so0 vdd vdd 0 read_column
xcolumn1 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb pre_n so1 vdd vdd 0 read_column

* A kit flip-flop loads each sense output much as the output register does
xload0 0 so0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xload1 0 so1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1

* Precharge is released at 9 ns and row 7 rises from 10 ns
vpre pre_source 0 PWL(0 0 9n 0 10n {vdd})
rpre pre_source pre_n 1k
vrwl rwl_source 0 PWL(0 0 10n 0 11n {vdd})
rrwl7 rwl_source rwl7 1k
vrwlb rwlb_source 0 PWL(0 {vdd} 10n {vdd} 11n 0)
rrwlb7 rwlb_source rwlb7 1k

* Idle rows and write lines
vhigh high 0 {vdd}
vlow low 0 0
rwbl high wbl 1k
rwblb high wblb 1k
rrwl0 low rwl0 1k
rrwl1 low rwl1 1k
rrwl2 low rwl2 1k
rrwl3 low rwl3 1k
rrwl4 low rwl4 1k
rrwl5 low rwl5 1k
rrwl6 low rwl6 1k
rrwl8 low rwl8 1k
rrwl9 low rwl9 1k
rrwl10 low rwl10 1k
rrwl11 low rwl11 1k
rrwl12 low rwl12 1k
rrwl13 low rwl13 1k
rrwl14 low rwl14 1k
rrwl15 low rwl15 1k
rrwlb0 high rwlb0 1k
rrwlb1 high rwlb1 1k
rrwlb2 high rwlb2 1k
rrwlb3 high rwlb3 1k
rrwlb4 high rwlb4 1k
rrwlb5 high rwlb5 1k
rrwlb6 high rwlb6 1k
rrwlb8 high rwlb8 1k
rrwlb9 high rwlb9 1k
rrwlb10 high rwlb10 1k
rrwlb11 high rwlb11 1k
rrwlb12 high rwlb12 1k
rrwlb13 high rwlb13 1k
rrwlb14 high rwlb14 1k
rrwlb15 high rwlb15 1k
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
rwwl15 low wwl15 1k

* Stored data
.ic v(xcolumn0.xcell0.q)={vdd} v(xcolumn0.xcell0.qb)=0
.ic v(xcolumn0.xcell1.q)={vdd} v(xcolumn0.xcell1.qb)=0
.ic v(xcolumn0.xcell2.q)={vdd} v(xcolumn0.xcell2.qb)=0
.ic v(xcolumn0.xcell3.q)={vdd} v(xcolumn0.xcell3.qb)=0
.ic v(xcolumn0.xcell4.q)={vdd} v(xcolumn0.xcell4.qb)=0
.ic v(xcolumn0.xcell5.q)={vdd} v(xcolumn0.xcell5.qb)=0
.ic v(xcolumn0.xcell6.q)={vdd} v(xcolumn0.xcell6.qb)=0
.ic v(xcolumn0.xcell7.q)=0 v(xcolumn0.xcell7.qb)={vdd}
.ic v(xcolumn0.xcell8.q)={vdd} v(xcolumn0.xcell8.qb)=0
.ic v(xcolumn0.xcell9.q)={vdd} v(xcolumn0.xcell9.qb)=0
.ic v(xcolumn0.xcell10.q)={vdd} v(xcolumn0.xcell10.qb)=0
.ic v(xcolumn0.xcell11.q)={vdd} v(xcolumn0.xcell11.qb)=0
.ic v(xcolumn0.xcell12.q)={vdd} v(xcolumn0.xcell12.qb)=0
.ic v(xcolumn0.xcell13.q)={vdd} v(xcolumn0.xcell13.qb)=0
.ic v(xcolumn0.xcell14.q)={vdd} v(xcolumn0.xcell14.qb)=0
.ic v(xcolumn0.xcell15.q)={vdd} v(xcolumn0.xcell15.qb)=0
.ic v(xcolumn1.xcell0.q)=0 v(xcolumn1.xcell0.qb)={vdd}
.ic v(xcolumn1.xcell1.q)=0 v(xcolumn1.xcell1.qb)={vdd}
.ic v(xcolumn1.xcell2.q)=0 v(xcolumn1.xcell2.qb)={vdd}
.ic v(xcolumn1.xcell3.q)=0 v(xcolumn1.xcell3.qb)={vdd}
.ic v(xcolumn1.xcell4.q)=0 v(xcolumn1.xcell4.qb)={vdd}
.ic v(xcolumn1.xcell5.q)=0 v(xcolumn1.xcell5.qb)={vdd}
.ic v(xcolumn1.xcell6.q)=0 v(xcolumn1.xcell6.qb)={vdd}
.ic v(xcolumn1.xcell7.q)={vdd} v(xcolumn1.xcell7.qb)=0
.ic v(xcolumn1.xcell8.q)=0 v(xcolumn1.xcell8.qb)={vdd}
.ic v(xcolumn1.xcell9.q)=0 v(xcolumn1.xcell9.qb)={vdd}
.ic v(xcolumn1.xcell10.q)=0 v(xcolumn1.xcell10.qb)={vdd}
.ic v(xcolumn1.xcell11.q)=0 v(xcolumn1.xcell11.qb)={vdd}
.ic v(xcolumn1.xcell12.q)=0 v(xcolumn1.xcell12.qb)={vdd}
.ic v(xcolumn1.xcell13.q)=0 v(xcolumn1.xcell13.qb)={vdd}
.ic v(xcolumn1.xcell14.q)=0 v(xcolumn1.xcell14.qb)={vdd}
.ic v(xcolumn1.xcell15.q)=0 v(xcolumn1.xcell15.qb)={vdd}

.save v(rwl7) v(xcolumn0.rbl) v(xcolumn1.rbl) v(so0) v(so1)

* The register samples 15 ns after RWL rise, which is at 10.5 ns
.meas tran rwl_rise WHEN v(rwl7)='vdd/2' RISE=1
.meas tran high_rbl FIND v(xcolumn0.rbl) AT=25.5n
.meas tran low_rbl FIND v(xcolumn1.rbl) AT=25.5n
.meas tran separation_mv param='(high_rbl - low_rbl) * 1e3'

.tran 0.05n 30n
.end
