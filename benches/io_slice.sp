* I/O slice: write 1, read it, write 0, read it, through one drawn column

vdd vdd 0 {vdd}

xcolumn rwl0 low1 low2 low3 low4 low5 low6 low7 low8 low9 low10 low11 low12 low13 low14 low15
+ rwlb0 high1 high2 high3 high4 high5 high6 high7 high8 high9 high10 high11 high12 high13 high14 high15
+ wwl0 wwl_low1 wwl_low2 wwl_low3 wwl_low4 wwl_low5 wwl_low6 wwl_low7 wwl_low8 wwl_low9 wwl_low10
+ wwl_low11 wwl_low12 wwl_low13 wwl_low14 wwl_low15
+ wbl wblb pre_n so vdd vdd 0 read_column

xslice d q wbl wblb so dclk we sck clamp vdd vdd 0 io_slice

* Q load as in the macro's benches
cq q 0 10f
vload vload 0 {vdd}
xqload q 0 0 vload vload qload sky130_fd_sc_hd__inv_2

* Cycles rise at 10, 60, 110, 160 and 210 ns: reset, write 1, read, write 0, read.
* Every control edge is placed as the macro's control places it, relative to CLK.
vclamp clamp_source 0 PWL(0 {vdd} 25n {vdd} 26n 0)
rclamp clamp_source clamp 1k
vd d_source 0 PWL(0 0 15n 0 16n {vdd} 115n {vdd} 116n 0)
rd d_source d 1k
vdclk dclk_source 0 PWL(0 0 60.5n 0 61.5n {vdd} 79n {vdd} 80n 0 160.5n 0 161.5n {vdd} 179n {vdd} 180n 0)
rdclk dclk_source dclk 1k
vwe we_source 0 PWL(0 0 61n 0 62n {vdd} 78n {vdd} 79n 0 161n 0 162n {vdd} 178n {vdd} 179n 0)
rwe we_source we 1k
vwwl wwl_source 0 PWL(0 0 62n 0 63n {vdd} 75.5n {vdd} 76.5n 0 162n 0 163n {vdd} 175.5n {vdd} 176.5n 0)
rwwl wwl_source wwl0 1k
vpre pre_source 0 PWL(0 0 60.5n 0 61.5n {vdd} 79n {vdd} 80n 0 110.5n 0 111.5n {vdd} 129n {vdd} 130n 0
+ 160.5n 0 161.5n {vdd} 179n {vdd} 180n 0 210.5n 0 211.5n {vdd} 229n {vdd} 230n 0)
rpre pre_source pre_n 1k
vrwlb rwlb_source 0 PWL(0 {vdd} 111.5n {vdd} 112.5n 0 126.5n 0 127.5n {vdd} 211.5n {vdd} 212.5n 0 226.5n 0 227.5n {vdd})
rrwlb rwlb_source rwlb0 1k
vrwl rwl_source 0 PWL(0 0 112n 0 113n {vdd} 125.5n {vdd} 126.5n 0 212n 0 213n {vdd} 225.5n {vdd} 226.5n 0)
rrwl rwl_source rwl0 1k
* The sample rises 15 ns after RWL and stays high through the low phase
vsck sck_source 0 PWL(0 0 127n 0 128n {vdd} 156n {vdd} 157n 0 227n 0 228n {vdd} 256n {vdd} 257n 0)
rsck sck_source sck 1k

* Idle rows
vhigh high 0 {vdd}
vlow low 0 0
rrwl1 low low1 1k
rrwl2 low low2 1k
rrwl3 low low3 1k
rrwl4 low low4 1k
rrwl5 low low5 1k
rrwl6 low low6 1k
rrwl7 low low7 1k
rrwl8 low low8 1k
rrwl9 low low9 1k
rrwl10 low low10 1k
rrwl11 low low11 1k
rrwl12 low low12 1k
rrwl13 low low13 1k
rrwl14 low low14 1k
rrwl15 low low15 1k
rrwlb1 high high1 1k
rrwlb2 high high2 1k
rrwlb3 high high3 1k
rrwlb4 high high4 1k
rrwlb5 high high5 1k
rrwlb6 high high6 1k
rrwlb7 high high7 1k
rrwlb8 high high8 1k
rrwlb9 high high9 1k
rrwlb10 high high10 1k
rrwlb11 high high11 1k
rrwlb12 high high12 1k
rrwlb13 high high13 1k
rrwlb14 high high14 1k
rrwlb15 high high15 1k
rwwl1 low wwl_low1 1k
rwwl2 low wwl_low2 1k
rwwl3 low wwl_low3 1k
rwwl4 low wwl_low4 1k
rwwl5 low wwl_low5 1k
rwwl6 low wwl_low6 1k
rwwl7 low wwl_low7 1k
rwwl8 low wwl_low8 1k
rwwl9 low wwl_low9 1k
rwwl10 low wwl_low10 1k
rwwl11 low wwl_low11 1k
rwwl12 low wwl_low12 1k
rwwl13 low wwl_low13 1k
rwwl14 low wwl_low14 1k
rwwl15 low wwl_low15 1k

* Row 0 starts at 0, the other rows in a checkerboard
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0

* The register starts with Q at 0, so the first read must raise it
.ic v(xslice.q_reg)=0 v(xslice.xout_reg.s)={vdd}

.save v(q) v(so) v(wbl) v(wblb)

* Q while CLAMP holds it, then just before and after each read's sample.
* A read counts only if Q changes to the written value.
.meas tran q_clamped MAX v(q) FROM=3n TO=24n
.meas tran clamp_q_mv param='q_clamped * 1e3'
.meas tran q_before1 FIND v(q) AT=126n
.meas tran q_read1 FIND v(q) AT=150n
.meas tran q_before0 FIND v(q) AT=226n
.meas tran q_read0 FIND v(q) AT=250n
.meas tran correct_bits param='(q_before1 < vdd/2 ? 1 : 0) * (q_read1 > vdd/2 ? 1 : 0) + (q_before0 > vdd/2 ? 1 : 0) * (q_read0 < vdd/2 ? 1 : 0)'

.tran 0.1n 260n
.end
