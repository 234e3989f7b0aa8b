* Row slice: one row's word lines driven across 16 extracted columns

vdd vdd 0 {vdd}

* The slice sits in row 0 and takes its taps from line 0 of each group
xrow rwl0 rwlb0 wwl0 read_low0_n write_low0_n low0_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
+ low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n clamp vdd 0 row_slice

* A full row of columns. Rows 1 to 15 are held idle.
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

* Read on row 0, then a write. Each level is held 10 ns, so every edge
* settles at ss_cold before the next one.
vhigh_sel high_source 0 PWL(0 {vdd} 5n {vdd} 6n 0 66n 0 67n {vdd})
rhigh_sel high_source high0_n 1k
vlow_sel low_source 0 PWL(0 {vdd} 12n {vdd} 13n 0 44n 0 45n {vdd})
rlow_sel low_source low0_n 1k
vread_sel read_source 0 PWL(0 {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd})
rread_sel read_source read_low0_n 1k
vwrite_sel write_source 0 PWL(0 {vdd} 50n {vdd} 51n 0 60n 0 61n {vdd})
rwrite_sel write_source write_low0_n 1k

* Awake: clamp_n high, CLAMP low
vhigh high 0 {vdd}
vlow low 0 0
rclamp_n high clamp_n 1k
rclamp low clamp 1k

* Bus lines of the other rows, idle high
rread_low1_n high read_low1_n 1k
rread_low2_n high read_low2_n 1k
rread_low3_n high read_low3_n 1k
rwrite_low1_n high write_low1_n 1k
rwrite_low2_n high write_low2_n 1k
rwrite_low3_n high write_low3_n 1k
rlow1_n high low1_n 1k
rlow2_n high low2_n 1k
rlow3_n high low3_n 1k
rhigh1_n high high1_n 1k
rhigh2_n high high2_n 1k
rhigh3_n high high3_n 1k

* Idle word lines of rows 1 to 15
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
rrwlb1 high rwlb1 1k
rrwlb2 high rwlb2 1k
rrwlb3 high rwlb3 1k
rrwlb4 high rwlb4 1k
rrwlb5 high rwlb5 1k
rrwlb6 high rwlb6 1k
rrwlb7 high rwlb7 1k
rrwlb8 high rwlb8 1k
rrwlb9 high rwlb9 1k
rrwlb10 high rwlb10 1k
rrwlb11 high rwlb11 1k
rrwlb12 high rwlb12 1k
rrwlb13 high rwlb13 1k
rrwlb14 high rwlb14 1k
rrwlb15 high rwlb15 1k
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

* Precharge held on, write data 1 on every column
rpre low pre_n 1k
rwbl0 high wbl0 1k
rwbl1 high wbl1 1k
rwbl2 high wbl2 1k
rwbl3 high wbl3 1k
rwbl4 high wbl4 1k
rwbl5 high wbl5 1k
rwbl6 high wbl6 1k
rwbl7 high wbl7 1k
rwbl8 high wbl8 1k
rwbl9 high wbl9 1k
rwbl10 high wbl10 1k
rwbl11 high wbl11 1k
rwbl12 high wbl12 1k
rwbl13 high wbl13 1k
rwbl14 high wbl14 1k
rwbl15 high wbl15 1k
rwblb0 low wblb0 1k
rwblb1 low wblb1 1k
rwblb2 low wblb2 1k
rwblb3 low wblb3 1k
rwblb4 low wblb4 1k
rwblb5 low wblb5 1k
rwblb6 low wblb6 1k
rwblb7 low wblb7 1k
rwblb8 low wblb8 1k
rwblb9 low wblb9 1k
rwblb10 low wblb10 1k
rwblb11 low wblb11 1k
rwblb12 low wblb12 1k
rwblb13 low wblb13 1k
rwblb14 low wblb14 1k
rwblb15 low wblb15 1k

* Row 0 holds 0 and every other row 1
.ic v(xcolumn0.xcell0.q)=0 v(xcolumn0.xcell0.qb)={vdd} v(xcolumn0.xcell1.q)={vdd} v(xcolumn0.xcell1.qb)=0 v(xcolumn0.xcell2.q)={vdd} v(xcolumn0.xcell2.qb)=0 v(xcolumn0.xcell3.q)={vdd} v(xcolumn0.xcell3.qb)=0 v(xcolumn0.xcell4.q)={vdd} v(xcolumn0.xcell4.qb)=0 v(xcolumn0.xcell5.q)={vdd} v(xcolumn0.xcell5.qb)=0 v(xcolumn0.xcell6.q)={vdd} v(xcolumn0.xcell6.qb)=0 v(xcolumn0.xcell7.q)={vdd} v(xcolumn0.xcell7.qb)=0 v(xcolumn0.xcell8.q)={vdd} v(xcolumn0.xcell8.qb)=0 v(xcolumn0.xcell9.q)={vdd} v(xcolumn0.xcell9.qb)=0 v(xcolumn0.xcell10.q)={vdd} v(xcolumn0.xcell10.qb)=0 v(xcolumn0.xcell11.q)={vdd} v(xcolumn0.xcell11.qb)=0 v(xcolumn0.xcell12.q)={vdd} v(xcolumn0.xcell12.qb)=0 v(xcolumn0.xcell13.q)={vdd} v(xcolumn0.xcell13.qb)=0 v(xcolumn0.xcell14.q)={vdd} v(xcolumn0.xcell14.qb)=0 v(xcolumn0.xcell15.q)={vdd} v(xcolumn0.xcell15.qb)=0
.ic v(xcolumn1.xcell0.q)=0 v(xcolumn1.xcell0.qb)={vdd} v(xcolumn1.xcell1.q)={vdd} v(xcolumn1.xcell1.qb)=0 v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0 v(xcolumn1.xcell3.q)={vdd} v(xcolumn1.xcell3.qb)=0 v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0 v(xcolumn1.xcell5.q)={vdd} v(xcolumn1.xcell5.qb)=0 v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0 v(xcolumn1.xcell7.q)={vdd} v(xcolumn1.xcell7.qb)=0 v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0 v(xcolumn1.xcell9.q)={vdd} v(xcolumn1.xcell9.qb)=0 v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0 v(xcolumn1.xcell11.q)={vdd} v(xcolumn1.xcell11.qb)=0 v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0 v(xcolumn1.xcell13.q)={vdd} v(xcolumn1.xcell13.qb)=0 v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0 v(xcolumn1.xcell15.q)={vdd} v(xcolumn1.xcell15.qb)=0
.ic v(xcolumn2.xcell0.q)=0 v(xcolumn2.xcell0.qb)={vdd} v(xcolumn2.xcell1.q)={vdd} v(xcolumn2.xcell1.qb)=0 v(xcolumn2.xcell2.q)={vdd} v(xcolumn2.xcell2.qb)=0 v(xcolumn2.xcell3.q)={vdd} v(xcolumn2.xcell3.qb)=0 v(xcolumn2.xcell4.q)={vdd} v(xcolumn2.xcell4.qb)=0 v(xcolumn2.xcell5.q)={vdd} v(xcolumn2.xcell5.qb)=0 v(xcolumn2.xcell6.q)={vdd} v(xcolumn2.xcell6.qb)=0 v(xcolumn2.xcell7.q)={vdd} v(xcolumn2.xcell7.qb)=0 v(xcolumn2.xcell8.q)={vdd} v(xcolumn2.xcell8.qb)=0 v(xcolumn2.xcell9.q)={vdd} v(xcolumn2.xcell9.qb)=0 v(xcolumn2.xcell10.q)={vdd} v(xcolumn2.xcell10.qb)=0 v(xcolumn2.xcell11.q)={vdd} v(xcolumn2.xcell11.qb)=0 v(xcolumn2.xcell12.q)={vdd} v(xcolumn2.xcell12.qb)=0 v(xcolumn2.xcell13.q)={vdd} v(xcolumn2.xcell13.qb)=0 v(xcolumn2.xcell14.q)={vdd} v(xcolumn2.xcell14.qb)=0 v(xcolumn2.xcell15.q)={vdd} v(xcolumn2.xcell15.qb)=0
.ic v(xcolumn3.xcell0.q)=0 v(xcolumn3.xcell0.qb)={vdd} v(xcolumn3.xcell1.q)={vdd} v(xcolumn3.xcell1.qb)=0 v(xcolumn3.xcell2.q)={vdd} v(xcolumn3.xcell2.qb)=0 v(xcolumn3.xcell3.q)={vdd} v(xcolumn3.xcell3.qb)=0 v(xcolumn3.xcell4.q)={vdd} v(xcolumn3.xcell4.qb)=0 v(xcolumn3.xcell5.q)={vdd} v(xcolumn3.xcell5.qb)=0 v(xcolumn3.xcell6.q)={vdd} v(xcolumn3.xcell6.qb)=0 v(xcolumn3.xcell7.q)={vdd} v(xcolumn3.xcell7.qb)=0 v(xcolumn3.xcell8.q)={vdd} v(xcolumn3.xcell8.qb)=0 v(xcolumn3.xcell9.q)={vdd} v(xcolumn3.xcell9.qb)=0 v(xcolumn3.xcell10.q)={vdd} v(xcolumn3.xcell10.qb)=0 v(xcolumn3.xcell11.q)={vdd} v(xcolumn3.xcell11.qb)=0 v(xcolumn3.xcell12.q)={vdd} v(xcolumn3.xcell12.qb)=0 v(xcolumn3.xcell13.q)={vdd} v(xcolumn3.xcell13.qb)=0 v(xcolumn3.xcell14.q)={vdd} v(xcolumn3.xcell14.qb)=0 v(xcolumn3.xcell15.q)={vdd} v(xcolumn3.xcell15.qb)=0
.ic v(xcolumn4.xcell0.q)=0 v(xcolumn4.xcell0.qb)={vdd} v(xcolumn4.xcell1.q)={vdd} v(xcolumn4.xcell1.qb)=0 v(xcolumn4.xcell2.q)={vdd} v(xcolumn4.xcell2.qb)=0 v(xcolumn4.xcell3.q)={vdd} v(xcolumn4.xcell3.qb)=0 v(xcolumn4.xcell4.q)={vdd} v(xcolumn4.xcell4.qb)=0 v(xcolumn4.xcell5.q)={vdd} v(xcolumn4.xcell5.qb)=0 v(xcolumn4.xcell6.q)={vdd} v(xcolumn4.xcell6.qb)=0 v(xcolumn4.xcell7.q)={vdd} v(xcolumn4.xcell7.qb)=0 v(xcolumn4.xcell8.q)={vdd} v(xcolumn4.xcell8.qb)=0 v(xcolumn4.xcell9.q)={vdd} v(xcolumn4.xcell9.qb)=0 v(xcolumn4.xcell10.q)={vdd} v(xcolumn4.xcell10.qb)=0 v(xcolumn4.xcell11.q)={vdd} v(xcolumn4.xcell11.qb)=0 v(xcolumn4.xcell12.q)={vdd} v(xcolumn4.xcell12.qb)=0 v(xcolumn4.xcell13.q)={vdd} v(xcolumn4.xcell13.qb)=0 v(xcolumn4.xcell14.q)={vdd} v(xcolumn4.xcell14.qb)=0 v(xcolumn4.xcell15.q)={vdd} v(xcolumn4.xcell15.qb)=0
.ic v(xcolumn5.xcell0.q)=0 v(xcolumn5.xcell0.qb)={vdd} v(xcolumn5.xcell1.q)={vdd} v(xcolumn5.xcell1.qb)=0 v(xcolumn5.xcell2.q)={vdd} v(xcolumn5.xcell2.qb)=0 v(xcolumn5.xcell3.q)={vdd} v(xcolumn5.xcell3.qb)=0 v(xcolumn5.xcell4.q)={vdd} v(xcolumn5.xcell4.qb)=0 v(xcolumn5.xcell5.q)={vdd} v(xcolumn5.xcell5.qb)=0 v(xcolumn5.xcell6.q)={vdd} v(xcolumn5.xcell6.qb)=0 v(xcolumn5.xcell7.q)={vdd} v(xcolumn5.xcell7.qb)=0 v(xcolumn5.xcell8.q)={vdd} v(xcolumn5.xcell8.qb)=0 v(xcolumn5.xcell9.q)={vdd} v(xcolumn5.xcell9.qb)=0 v(xcolumn5.xcell10.q)={vdd} v(xcolumn5.xcell10.qb)=0 v(xcolumn5.xcell11.q)={vdd} v(xcolumn5.xcell11.qb)=0 v(xcolumn5.xcell12.q)={vdd} v(xcolumn5.xcell12.qb)=0 v(xcolumn5.xcell13.q)={vdd} v(xcolumn5.xcell13.qb)=0 v(xcolumn5.xcell14.q)={vdd} v(xcolumn5.xcell14.qb)=0 v(xcolumn5.xcell15.q)={vdd} v(xcolumn5.xcell15.qb)=0
.ic v(xcolumn6.xcell0.q)=0 v(xcolumn6.xcell0.qb)={vdd} v(xcolumn6.xcell1.q)={vdd} v(xcolumn6.xcell1.qb)=0 v(xcolumn6.xcell2.q)={vdd} v(xcolumn6.xcell2.qb)=0 v(xcolumn6.xcell3.q)={vdd} v(xcolumn6.xcell3.qb)=0 v(xcolumn6.xcell4.q)={vdd} v(xcolumn6.xcell4.qb)=0 v(xcolumn6.xcell5.q)={vdd} v(xcolumn6.xcell5.qb)=0 v(xcolumn6.xcell6.q)={vdd} v(xcolumn6.xcell6.qb)=0 v(xcolumn6.xcell7.q)={vdd} v(xcolumn6.xcell7.qb)=0 v(xcolumn6.xcell8.q)={vdd} v(xcolumn6.xcell8.qb)=0 v(xcolumn6.xcell9.q)={vdd} v(xcolumn6.xcell9.qb)=0 v(xcolumn6.xcell10.q)={vdd} v(xcolumn6.xcell10.qb)=0 v(xcolumn6.xcell11.q)={vdd} v(xcolumn6.xcell11.qb)=0 v(xcolumn6.xcell12.q)={vdd} v(xcolumn6.xcell12.qb)=0 v(xcolumn6.xcell13.q)={vdd} v(xcolumn6.xcell13.qb)=0 v(xcolumn6.xcell14.q)={vdd} v(xcolumn6.xcell14.qb)=0 v(xcolumn6.xcell15.q)={vdd} v(xcolumn6.xcell15.qb)=0
.ic v(xcolumn7.xcell0.q)=0 v(xcolumn7.xcell0.qb)={vdd} v(xcolumn7.xcell1.q)={vdd} v(xcolumn7.xcell1.qb)=0 v(xcolumn7.xcell2.q)={vdd} v(xcolumn7.xcell2.qb)=0 v(xcolumn7.xcell3.q)={vdd} v(xcolumn7.xcell3.qb)=0 v(xcolumn7.xcell4.q)={vdd} v(xcolumn7.xcell4.qb)=0 v(xcolumn7.xcell5.q)={vdd} v(xcolumn7.xcell5.qb)=0 v(xcolumn7.xcell6.q)={vdd} v(xcolumn7.xcell6.qb)=0 v(xcolumn7.xcell7.q)={vdd} v(xcolumn7.xcell7.qb)=0 v(xcolumn7.xcell8.q)={vdd} v(xcolumn7.xcell8.qb)=0 v(xcolumn7.xcell9.q)={vdd} v(xcolumn7.xcell9.qb)=0 v(xcolumn7.xcell10.q)={vdd} v(xcolumn7.xcell10.qb)=0 v(xcolumn7.xcell11.q)={vdd} v(xcolumn7.xcell11.qb)=0 v(xcolumn7.xcell12.q)={vdd} v(xcolumn7.xcell12.qb)=0 v(xcolumn7.xcell13.q)={vdd} v(xcolumn7.xcell13.qb)=0 v(xcolumn7.xcell14.q)={vdd} v(xcolumn7.xcell14.qb)=0 v(xcolumn7.xcell15.q)={vdd} v(xcolumn7.xcell15.qb)=0
.ic v(xcolumn8.xcell0.q)=0 v(xcolumn8.xcell0.qb)={vdd} v(xcolumn8.xcell1.q)={vdd} v(xcolumn8.xcell1.qb)=0 v(xcolumn8.xcell2.q)={vdd} v(xcolumn8.xcell2.qb)=0 v(xcolumn8.xcell3.q)={vdd} v(xcolumn8.xcell3.qb)=0 v(xcolumn8.xcell4.q)={vdd} v(xcolumn8.xcell4.qb)=0 v(xcolumn8.xcell5.q)={vdd} v(xcolumn8.xcell5.qb)=0 v(xcolumn8.xcell6.q)={vdd} v(xcolumn8.xcell6.qb)=0 v(xcolumn8.xcell7.q)={vdd} v(xcolumn8.xcell7.qb)=0 v(xcolumn8.xcell8.q)={vdd} v(xcolumn8.xcell8.qb)=0 v(xcolumn8.xcell9.q)={vdd} v(xcolumn8.xcell9.qb)=0 v(xcolumn8.xcell10.q)={vdd} v(xcolumn8.xcell10.qb)=0 v(xcolumn8.xcell11.q)={vdd} v(xcolumn8.xcell11.qb)=0 v(xcolumn8.xcell12.q)={vdd} v(xcolumn8.xcell12.qb)=0 v(xcolumn8.xcell13.q)={vdd} v(xcolumn8.xcell13.qb)=0 v(xcolumn8.xcell14.q)={vdd} v(xcolumn8.xcell14.qb)=0 v(xcolumn8.xcell15.q)={vdd} v(xcolumn8.xcell15.qb)=0
.ic v(xcolumn9.xcell0.q)=0 v(xcolumn9.xcell0.qb)={vdd} v(xcolumn9.xcell1.q)={vdd} v(xcolumn9.xcell1.qb)=0 v(xcolumn9.xcell2.q)={vdd} v(xcolumn9.xcell2.qb)=0 v(xcolumn9.xcell3.q)={vdd} v(xcolumn9.xcell3.qb)=0 v(xcolumn9.xcell4.q)={vdd} v(xcolumn9.xcell4.qb)=0 v(xcolumn9.xcell5.q)={vdd} v(xcolumn9.xcell5.qb)=0 v(xcolumn9.xcell6.q)={vdd} v(xcolumn9.xcell6.qb)=0 v(xcolumn9.xcell7.q)={vdd} v(xcolumn9.xcell7.qb)=0 v(xcolumn9.xcell8.q)={vdd} v(xcolumn9.xcell8.qb)=0 v(xcolumn9.xcell9.q)={vdd} v(xcolumn9.xcell9.qb)=0 v(xcolumn9.xcell10.q)={vdd} v(xcolumn9.xcell10.qb)=0 v(xcolumn9.xcell11.q)={vdd} v(xcolumn9.xcell11.qb)=0 v(xcolumn9.xcell12.q)={vdd} v(xcolumn9.xcell12.qb)=0 v(xcolumn9.xcell13.q)={vdd} v(xcolumn9.xcell13.qb)=0 v(xcolumn9.xcell14.q)={vdd} v(xcolumn9.xcell14.qb)=0 v(xcolumn9.xcell15.q)={vdd} v(xcolumn9.xcell15.qb)=0
.ic v(xcolumn10.xcell0.q)=0 v(xcolumn10.xcell0.qb)={vdd} v(xcolumn10.xcell1.q)={vdd} v(xcolumn10.xcell1.qb)=0 v(xcolumn10.xcell2.q)={vdd} v(xcolumn10.xcell2.qb)=0 v(xcolumn10.xcell3.q)={vdd} v(xcolumn10.xcell3.qb)=0 v(xcolumn10.xcell4.q)={vdd} v(xcolumn10.xcell4.qb)=0 v(xcolumn10.xcell5.q)={vdd} v(xcolumn10.xcell5.qb)=0 v(xcolumn10.xcell6.q)={vdd} v(xcolumn10.xcell6.qb)=0 v(xcolumn10.xcell7.q)={vdd} v(xcolumn10.xcell7.qb)=0 v(xcolumn10.xcell8.q)={vdd} v(xcolumn10.xcell8.qb)=0 v(xcolumn10.xcell9.q)={vdd} v(xcolumn10.xcell9.qb)=0 v(xcolumn10.xcell10.q)={vdd} v(xcolumn10.xcell10.qb)=0 v(xcolumn10.xcell11.q)={vdd} v(xcolumn10.xcell11.qb)=0 v(xcolumn10.xcell12.q)={vdd} v(xcolumn10.xcell12.qb)=0 v(xcolumn10.xcell13.q)={vdd} v(xcolumn10.xcell13.qb)=0 v(xcolumn10.xcell14.q)={vdd} v(xcolumn10.xcell14.qb)=0 v(xcolumn10.xcell15.q)={vdd} v(xcolumn10.xcell15.qb)=0
.ic v(xcolumn11.xcell0.q)=0 v(xcolumn11.xcell0.qb)={vdd} v(xcolumn11.xcell1.q)={vdd} v(xcolumn11.xcell1.qb)=0 v(xcolumn11.xcell2.q)={vdd} v(xcolumn11.xcell2.qb)=0 v(xcolumn11.xcell3.q)={vdd} v(xcolumn11.xcell3.qb)=0 v(xcolumn11.xcell4.q)={vdd} v(xcolumn11.xcell4.qb)=0 v(xcolumn11.xcell5.q)={vdd} v(xcolumn11.xcell5.qb)=0 v(xcolumn11.xcell6.q)={vdd} v(xcolumn11.xcell6.qb)=0 v(xcolumn11.xcell7.q)={vdd} v(xcolumn11.xcell7.qb)=0 v(xcolumn11.xcell8.q)={vdd} v(xcolumn11.xcell8.qb)=0 v(xcolumn11.xcell9.q)={vdd} v(xcolumn11.xcell9.qb)=0 v(xcolumn11.xcell10.q)={vdd} v(xcolumn11.xcell10.qb)=0 v(xcolumn11.xcell11.q)={vdd} v(xcolumn11.xcell11.qb)=0 v(xcolumn11.xcell12.q)={vdd} v(xcolumn11.xcell12.qb)=0 v(xcolumn11.xcell13.q)={vdd} v(xcolumn11.xcell13.qb)=0 v(xcolumn11.xcell14.q)={vdd} v(xcolumn11.xcell14.qb)=0 v(xcolumn11.xcell15.q)={vdd} v(xcolumn11.xcell15.qb)=0
.ic v(xcolumn12.xcell0.q)=0 v(xcolumn12.xcell0.qb)={vdd} v(xcolumn12.xcell1.q)={vdd} v(xcolumn12.xcell1.qb)=0 v(xcolumn12.xcell2.q)={vdd} v(xcolumn12.xcell2.qb)=0 v(xcolumn12.xcell3.q)={vdd} v(xcolumn12.xcell3.qb)=0 v(xcolumn12.xcell4.q)={vdd} v(xcolumn12.xcell4.qb)=0 v(xcolumn12.xcell5.q)={vdd} v(xcolumn12.xcell5.qb)=0 v(xcolumn12.xcell6.q)={vdd} v(xcolumn12.xcell6.qb)=0 v(xcolumn12.xcell7.q)={vdd} v(xcolumn12.xcell7.qb)=0 v(xcolumn12.xcell8.q)={vdd} v(xcolumn12.xcell8.qb)=0 v(xcolumn12.xcell9.q)={vdd} v(xcolumn12.xcell9.qb)=0 v(xcolumn12.xcell10.q)={vdd} v(xcolumn12.xcell10.qb)=0 v(xcolumn12.xcell11.q)={vdd} v(xcolumn12.xcell11.qb)=0 v(xcolumn12.xcell12.q)={vdd} v(xcolumn12.xcell12.qb)=0 v(xcolumn12.xcell13.q)={vdd} v(xcolumn12.xcell13.qb)=0 v(xcolumn12.xcell14.q)={vdd} v(xcolumn12.xcell14.qb)=0 v(xcolumn12.xcell15.q)={vdd} v(xcolumn12.xcell15.qb)=0
.ic v(xcolumn13.xcell0.q)=0 v(xcolumn13.xcell0.qb)={vdd} v(xcolumn13.xcell1.q)={vdd} v(xcolumn13.xcell1.qb)=0 v(xcolumn13.xcell2.q)={vdd} v(xcolumn13.xcell2.qb)=0 v(xcolumn13.xcell3.q)={vdd} v(xcolumn13.xcell3.qb)=0 v(xcolumn13.xcell4.q)={vdd} v(xcolumn13.xcell4.qb)=0 v(xcolumn13.xcell5.q)={vdd} v(xcolumn13.xcell5.qb)=0 v(xcolumn13.xcell6.q)={vdd} v(xcolumn13.xcell6.qb)=0 v(xcolumn13.xcell7.q)={vdd} v(xcolumn13.xcell7.qb)=0 v(xcolumn13.xcell8.q)={vdd} v(xcolumn13.xcell8.qb)=0 v(xcolumn13.xcell9.q)={vdd} v(xcolumn13.xcell9.qb)=0 v(xcolumn13.xcell10.q)={vdd} v(xcolumn13.xcell10.qb)=0 v(xcolumn13.xcell11.q)={vdd} v(xcolumn13.xcell11.qb)=0 v(xcolumn13.xcell12.q)={vdd} v(xcolumn13.xcell12.qb)=0 v(xcolumn13.xcell13.q)={vdd} v(xcolumn13.xcell13.qb)=0 v(xcolumn13.xcell14.q)={vdd} v(xcolumn13.xcell14.qb)=0 v(xcolumn13.xcell15.q)={vdd} v(xcolumn13.xcell15.qb)=0
.ic v(xcolumn14.xcell0.q)=0 v(xcolumn14.xcell0.qb)={vdd} v(xcolumn14.xcell1.q)={vdd} v(xcolumn14.xcell1.qb)=0 v(xcolumn14.xcell2.q)={vdd} v(xcolumn14.xcell2.qb)=0 v(xcolumn14.xcell3.q)={vdd} v(xcolumn14.xcell3.qb)=0 v(xcolumn14.xcell4.q)={vdd} v(xcolumn14.xcell4.qb)=0 v(xcolumn14.xcell5.q)={vdd} v(xcolumn14.xcell5.qb)=0 v(xcolumn14.xcell6.q)={vdd} v(xcolumn14.xcell6.qb)=0 v(xcolumn14.xcell7.q)={vdd} v(xcolumn14.xcell7.qb)=0 v(xcolumn14.xcell8.q)={vdd} v(xcolumn14.xcell8.qb)=0 v(xcolumn14.xcell9.q)={vdd} v(xcolumn14.xcell9.qb)=0 v(xcolumn14.xcell10.q)={vdd} v(xcolumn14.xcell10.qb)=0 v(xcolumn14.xcell11.q)={vdd} v(xcolumn14.xcell11.qb)=0 v(xcolumn14.xcell12.q)={vdd} v(xcolumn14.xcell12.qb)=0 v(xcolumn14.xcell13.q)={vdd} v(xcolumn14.xcell13.qb)=0 v(xcolumn14.xcell14.q)={vdd} v(xcolumn14.xcell14.qb)=0 v(xcolumn14.xcell15.q)={vdd} v(xcolumn14.xcell15.qb)=0
.ic v(xcolumn15.xcell0.q)=0 v(xcolumn15.xcell0.qb)={vdd} v(xcolumn15.xcell1.q)={vdd} v(xcolumn15.xcell1.qb)=0 v(xcolumn15.xcell2.q)={vdd} v(xcolumn15.xcell2.qb)=0 v(xcolumn15.xcell3.q)={vdd} v(xcolumn15.xcell3.qb)=0 v(xcolumn15.xcell4.q)={vdd} v(xcolumn15.xcell4.qb)=0 v(xcolumn15.xcell5.q)={vdd} v(xcolumn15.xcell5.qb)=0 v(xcolumn15.xcell6.q)={vdd} v(xcolumn15.xcell6.qb)=0 v(xcolumn15.xcell7.q)={vdd} v(xcolumn15.xcell7.qb)=0 v(xcolumn15.xcell8.q)={vdd} v(xcolumn15.xcell8.qb)=0 v(xcolumn15.xcell9.q)={vdd} v(xcolumn15.xcell9.qb)=0 v(xcolumn15.xcell10.q)={vdd} v(xcolumn15.xcell10.qb)=0 v(xcolumn15.xcell11.q)={vdd} v(xcolumn15.xcell11.qb)=0 v(xcolumn15.xcell12.q)={vdd} v(xcolumn15.xcell12.qb)=0 v(xcolumn15.xcell13.q)={vdd} v(xcolumn15.xcell13.qb)=0 v(xcolumn15.xcell14.q)={vdd} v(xcolumn15.xcell14.qb)=0 v(xcolumn15.xcell15.q)={vdd} v(xcolumn15.xcell15.qb)=0

.save v(high0_n) v(low0_n) v(read_low0_n) v(write_low0_n) v(rwl0) v(rwlb0) v(wwl0)

* Delays from the select input at the slice to the shared word line, which
* is one node in the extraction, so it is also the line at the last column
.meas tran rwlb_fall TRIG v(low0_n) VAL='vdd/2' FALL=1 TARG v(rwlb0) VAL='vdd/2' FALL=1
.meas tran rwl_rise TRIG v(read_low0_n) VAL='vdd/2' FALL=1 TARG v(rwl0) VAL='vdd/2' RISE=1
.meas tran rwl_fall TRIG v(read_low0_n) VAL='vdd/2' RISE=1 TARG v(rwl0) VAL='vdd/2' FALL=1
.meas tran rwlb_rise TRIG v(low0_n) VAL='vdd/2' RISE=1 TARG v(rwlb0) VAL='vdd/2' RISE=1
.meas tran wwl_rise TRIG v(write_low0_n) VAL='vdd/2' FALL=1 TARG v(wwl0) VAL='vdd/2' RISE=1
.meas tran wwl_fall TRIG v(write_low0_n) VAL='vdd/2' RISE=1 TARG v(wwl0) VAL='vdd/2' FALL=1
.meas tran rwlb_fall_ns param='rwlb_fall * 1e9'
.meas tran rwl_rise_ns param='rwl_rise * 1e9'
.meas tran rwl_fall_ns param='rwl_fall * 1e9'
.meas tran rwlb_rise_ns param='rwlb_rise * 1e9'
.meas tran wwl_rise_ns param='wwl_rise * 1e9'
.meas tran wwl_fall_ns param='wwl_fall * 1e9'
.meas tran wordline_ns param='max(max(max(rwl_rise_ns, rwl_fall_ns), max(wwl_rise_ns, wwl_fall_ns)), rwlb_fall_ns)'

* Edges that reach 90 % of their swing before the bench's next edge, 10 ns
* after the select input
.meas tran rwlb_fall_full TRIG v(low0_n) VAL='vdd/2' FALL=1 TARG v(rwlb0) VAL='0.1*vdd' FALL=1
.meas tran rwl_rise_full TRIG v(read_low0_n) VAL='vdd/2' FALL=1 TARG v(rwl0) VAL='0.9*vdd' RISE=1
.meas tran rwl_fall_full TRIG v(read_low0_n) VAL='vdd/2' RISE=1 TARG v(rwl0) VAL='0.1*vdd' FALL=1
.meas tran rwlb_rise_full TRIG v(low0_n) VAL='vdd/2' RISE=1 TARG v(rwlb0) VAL='0.9*vdd' RISE=1
.meas tran wwl_rise_full TRIG v(write_low0_n) VAL='vdd/2' FALL=1 TARG v(wwl0) VAL='0.9*vdd' RISE=1
.meas tran wwl_fall_full TRIG v(write_low0_n) VAL='vdd/2' RISE=1 TARG v(wwl0) VAL='0.1*vdd' FALL=1
.meas tran settled_edges param='(rwlb_fall_full < 10n ? 1 : 0) + (rwl_rise_full < 10n ? 1 : 0)
+ + (rwl_fall_full < 10n ? 1 : 0) + (rwlb_rise_full < 10n ? 1 : 0) + (wwl_rise_full < 10n ? 1 : 0)
+ + (wwl_fall_full < 10n ? 1 : 0)'

* Idle levels: RWL before the read, RWLB before its select, WWL through the read
.meas tran rwl_idle_max MAX v(rwl0) FROM=2n TO=20n
.meas tran rwlb_idle_min MIN v(rwlb0) FROM=2n TO=12n
.meas tran wwl_idle_max MAX v(wwl0) FROM=2n TO=50n
.meas tran rwl_idle_max_mv param='rwl_idle_max * 1e3'
.meas tran rwlb_idle_min_mv param='rwlb_idle_min * 1e3'
.meas tran wwl_idle_max_mv param='wwl_idle_max * 1e3'
.meas tran idle_mv param='max(max(rwl_idle_max, vdd - rwlb_idle_min), wwl_idle_max) * 1e3'

.tran 0.02n 70n
.end
