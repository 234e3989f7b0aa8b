* Core alone: two words of opposite data written to rows 0 and 15 and read back

vdd vdd 0 {vdd}

xcore read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
+ low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n
+ clamp_n clamp pre_n dclk we sck
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdd 0 core

* Cycles of 50 ns with the CLK rise at 20, 70, 120 and 170 ns: write 0xA5C3
* to row 0, write 0x5A3C to row 15, read row 0, read row 15.

* reset
vclamp clamp_source 0 PWL(0 {vdd} 5n {vdd} 6n 0)
rclamp clamp_source clamp 1k
vclamp_n clamp_n_source 0 PWL(0 0 5n 0 6n {vdd})
rclamp_n clamp_n_source clamp_n 1k

* Unclocked address lines, changed in the low phase before each access
vrow0 row0_source 0 PWL(0 {vdd} 10n {vdd} 11n 0 40n 0 41n {vdd} 90n {vdd} 91n 0 140n 0 141n {vdd})
vrow15 row15_source 0 PWL(0 {vdd} 40n {vdd} 41n 0 90n 0 91n {vdd} 140n {vdd} 141n 0)
rlow0 row0_source low0_n 1k
rhigh0 row0_source high0_n 1k
rlow3 row15_source low3_n 1k
rhigh3 row15_source high3_n 1k

* Clocked lines, low in the high phase of the access
vwrite_low0 write_low0_source 0 PWL(0 {vdd} 20.5n {vdd} 21.5n 0 35n 0 36n {vdd})
vwrite_low3 write_low3_source 0 PWL(0 {vdd} 70.5n {vdd} 71.5n 0 85n 0 86n {vdd})
vread_low0 read_low0_source 0 PWL(0 {vdd} 120.5n {vdd} 121.5n 0 135n 0 136n {vdd})
vread_low3 read_low3_source 0 PWL(0 {vdd} 170.5n {vdd} 171.5n 0 185n 0 186n {vdd})
rwrite_low0 write_low0_source write_low0_n 1k
rwrite_low3 write_low3_source write_low3_n 1k
rread_low0 read_low0_source read_low0_n 1k
rread_low3 read_low3_source read_low3_n 1k

* idle predecode lines
vidle idle 0 {vdd}
rread_low1 idle read_low1_n 1k
rread_low2 idle read_low2_n 1k
rwrite_low1 idle write_low1_n 1k
rwrite_low2 idle write_low2_n 1k
rlow1 idle low1_n 1k
rlow2 idle low2_n 1k
rhigh1 idle high1_n 1k
rhigh2 idle high2_n 1k

* Precharge is off from each rise until 20 ns later, after the word line has
* fallen and the sample has been taken
vpre pre_source 0 PWL(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0 70n 0 71n {vdd} 90n {vdd} 91n 0
+ 120n 0 121n {vdd} 140n {vdd} 141n 0 170n 0 171n {vdd} 190n {vdd} 191n 0)
rpre pre_source pre_n 1k

* Data latch closed and write drivers on in the two writes, released 4 ns
* after the clocked line so that WWL falls first
vdclk dclk_source 0 PWL(0 0 20n 0 21n {vdd} 39n {vdd} 40n 0 70n 0 71n {vdd} 89n {vdd} 90n 0)
rdclk dclk_source dclk 1k
vwe we_source 0 PWL(0 0 20.5n 0 21.5n {vdd} 39n {vdd} 40n 0 70.5n 0 71.5n {vdd} 89n {vdd} 90n 0)
rwe we_source we 1k

* Sample clock, rising about 15 ns after RWL and falling at the next rise.
* The edge is fixed, so the sample comes earlier after RWL at ss_cold and
* later at ff_hot (13.6 and 15.6 ns on the schematic), each on the harder side
* for its corner.
vsck sck_source 0 PWL(0 0 136.5n 0 137.5n {vdd} 170n {vdd} 171n 0 186.5n 0 187.5n {vdd})
rsck sck_source sck 1k

* Data: 0xA5C3 until 5 ns after the first rise, then 0x5A3C
vone one_source 0 PWL(0 {vdd} 25n {vdd} 26n 0)
vzero zero_source 0 PWL(0 0 25n 0 26n {vdd})
rd0 one_source d0 1k
rd1 one_source d1 1k
rd2 zero_source d2 1k
rd3 zero_source d3 1k
rd4 zero_source d4 1k
rd5 zero_source d5 1k
rd6 one_source d6 1k
rd7 one_source d7 1k
rd8 one_source d8 1k
rd9 zero_source d9 1k
rd10 one_source d10 1k
rd11 zero_source d11 1k
rd12 zero_source d12 1k
rd13 one_source d13 1k
rd14 zero_source d14 1k
rd15 one_source d15 1k

* Q loads
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
xload0 q0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_2
xload1 q1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2
xload2 q2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2
xload3 q3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_2
xload4 q4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_2
xload5 q5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_2
xload6 q6 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_2
xload7 q7 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_2
xload8 q8 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_2
xload9 q9 0 0 vdd vdd load9 sky130_fd_sc_hd__inv_2
xload10 q10 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_2
xload11 q11 0 0 vdd vdd load11 sky130_fd_sc_hd__inv_2
xload12 q12 0 0 vdd vdd load12 sky130_fd_sc_hd__inv_2
xload13 q13 0 0 vdd vdd load13 sky130_fd_sc_hd__inv_2
xload14 q14 0 0 vdd vdd load14 sky130_fd_sc_hd__inv_2
xload15 q15 0 0 vdd vdd load15 sky130_fd_sc_hd__inv_2

* Rows 0 and 15 start with the inverse of what is written, so every bit must
* flip. The other rows are left to the operating point, where some cells sit
* metastable. RWLB holds their read ports off, so they do not disturb RBL.
.ic v(xcore.xcolumn0.xcell0.q)=0 v(xcore.xcolumn1.xcell0.q)=0 v(xcore.xcolumn2.xcell0.q)={vdd} v(xcore.xcolumn3.xcell0.q)={vdd}
+ v(xcore.xcolumn4.xcell0.q)={vdd} v(xcore.xcolumn5.xcell0.q)={vdd} v(xcore.xcolumn6.xcell0.q)=0 v(xcore.xcolumn7.xcell0.q)=0
+ v(xcore.xcolumn8.xcell0.q)=0 v(xcore.xcolumn9.xcell0.q)={vdd} v(xcore.xcolumn10.xcell0.q)=0 v(xcore.xcolumn11.xcell0.q)={vdd}
+ v(xcore.xcolumn12.xcell0.q)={vdd} v(xcore.xcolumn13.xcell0.q)=0 v(xcore.xcolumn14.xcell0.q)={vdd} v(xcore.xcolumn15.xcell0.q)=0
.ic v(xcore.xcolumn0.xcell0.qb)={vdd} v(xcore.xcolumn1.xcell0.qb)={vdd} v(xcore.xcolumn2.xcell0.qb)=0 v(xcore.xcolumn3.xcell0.qb)=0
+ v(xcore.xcolumn4.xcell0.qb)=0 v(xcore.xcolumn5.xcell0.qb)=0 v(xcore.xcolumn6.xcell0.qb)={vdd} v(xcore.xcolumn7.xcell0.qb)={vdd}
+ v(xcore.xcolumn8.xcell0.qb)={vdd} v(xcore.xcolumn9.xcell0.qb)=0 v(xcore.xcolumn10.xcell0.qb)={vdd} v(xcore.xcolumn11.xcell0.qb)=0
+ v(xcore.xcolumn12.xcell0.qb)=0 v(xcore.xcolumn13.xcell0.qb)={vdd} v(xcore.xcolumn14.xcell0.qb)=0 v(xcore.xcolumn15.xcell0.qb)={vdd}
.ic v(xcore.xcolumn0.xcell15.q)={vdd} v(xcore.xcolumn1.xcell15.q)={vdd} v(xcore.xcolumn2.xcell15.q)=0 v(xcore.xcolumn3.xcell15.q)=0
+ v(xcore.xcolumn4.xcell15.q)=0 v(xcore.xcolumn5.xcell15.q)=0 v(xcore.xcolumn6.xcell15.q)={vdd} v(xcore.xcolumn7.xcell15.q)={vdd}
+ v(xcore.xcolumn8.xcell15.q)={vdd} v(xcore.xcolumn9.xcell15.q)=0 v(xcore.xcolumn10.xcell15.q)={vdd} v(xcore.xcolumn11.xcell15.q)=0
+ v(xcore.xcolumn12.xcell15.q)=0 v(xcore.xcolumn13.xcell15.q)={vdd} v(xcore.xcolumn14.xcell15.q)=0 v(xcore.xcolumn15.xcell15.q)={vdd}
.ic v(xcore.xcolumn0.xcell15.qb)=0 v(xcore.xcolumn1.xcell15.qb)=0 v(xcore.xcolumn2.xcell15.qb)={vdd} v(xcore.xcolumn3.xcell15.qb)={vdd}
+ v(xcore.xcolumn4.xcell15.qb)={vdd} v(xcore.xcolumn5.xcell15.qb)={vdd} v(xcore.xcolumn6.xcell15.qb)=0 v(xcore.xcolumn7.xcell15.qb)=0
+ v(xcore.xcolumn8.xcell15.qb)=0 v(xcore.xcolumn9.xcell15.qb)={vdd} v(xcore.xcolumn10.xcell15.qb)=0 v(xcore.xcolumn11.xcell15.qb)={vdd}
+ v(xcore.xcolumn12.xcell15.qb)={vdd} v(xcore.xcolumn13.xcell15.qb)=0 v(xcore.xcolumn14.xcell15.qb)={vdd} v(xcore.xcolumn15.xcell15.qb)=0

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.rwl0) v(sck)

* Q of row 0 after its sample at 137 ns, Q of row 15 after its sample at 187 ns
.meas tran row0_q0 FIND v(q0) AT=150n
.meas tran row0_q1 FIND v(q1) AT=150n
.meas tran row0_q2 FIND v(q2) AT=150n
.meas tran row0_q3 FIND v(q3) AT=150n
.meas tran row0_q4 FIND v(q4) AT=150n
.meas tran row0_q5 FIND v(q5) AT=150n
.meas tran row0_q6 FIND v(q6) AT=150n
.meas tran row0_q7 FIND v(q7) AT=150n
.meas tran row0_q8 FIND v(q8) AT=150n
.meas tran row0_q9 FIND v(q9) AT=150n
.meas tran row0_q10 FIND v(q10) AT=150n
.meas tran row0_q11 FIND v(q11) AT=150n
.meas tran row0_q12 FIND v(q12) AT=150n
.meas tran row0_q13 FIND v(q13) AT=150n
.meas tran row0_q14 FIND v(q14) AT=150n
.meas tran row0_q15 FIND v(q15) AT=150n
.meas tran row15_q0 FIND v(q0) AT=200n
.meas tran row15_q1 FIND v(q1) AT=200n
.meas tran row15_q2 FIND v(q2) AT=200n
.meas tran row15_q3 FIND v(q3) AT=200n
.meas tran row15_q4 FIND v(q4) AT=200n
.meas tran row15_q5 FIND v(q5) AT=200n
.meas tran row15_q6 FIND v(q6) AT=200n
.meas tran row15_q7 FIND v(q7) AT=200n
.meas tran row15_q8 FIND v(q8) AT=200n
.meas tran row15_q9 FIND v(q9) AT=200n
.meas tran row15_q10 FIND v(q10) AT=200n
.meas tran row15_q11 FIND v(q11) AT=200n
.meas tran row15_q12 FIND v(q12) AT=200n
.meas tran row15_q13 FIND v(q13) AT=200n
.meas tran row15_q14 FIND v(q14) AT=200n
.meas tran row15_q15 FIND v(q15) AT=200n

.meas tran row0_bits param='(row0_q0 > vdd/2 ? 1 : 0) + (row0_q1 > vdd/2 ? 1 : 0) + (row0_q2 < vdd/2 ? 1 : 0) + (row0_q3 < vdd/2 ? 1 : 0)
+ + (row0_q4 < vdd/2 ? 1 : 0) + (row0_q5 < vdd/2 ? 1 : 0) + (row0_q6 > vdd/2 ? 1 : 0) + (row0_q7 > vdd/2 ? 1 : 0)
+ + (row0_q8 > vdd/2 ? 1 : 0) + (row0_q9 < vdd/2 ? 1 : 0) + (row0_q10 > vdd/2 ? 1 : 0) + (row0_q11 < vdd/2 ? 1 : 0)
+ + (row0_q12 < vdd/2 ? 1 : 0) + (row0_q13 > vdd/2 ? 1 : 0) + (row0_q14 < vdd/2 ? 1 : 0) + (row0_q15 > vdd/2 ? 1 : 0)'
.meas tran row15_bits param='(row15_q0 < vdd/2 ? 1 : 0) + (row15_q1 < vdd/2 ? 1 : 0) + (row15_q2 > vdd/2 ? 1 : 0) + (row15_q3 > vdd/2 ? 1 : 0)
+ + (row15_q4 > vdd/2 ? 1 : 0) + (row15_q5 > vdd/2 ? 1 : 0) + (row15_q6 < vdd/2 ? 1 : 0) + (row15_q7 < vdd/2 ? 1 : 0)
+ + (row15_q8 < vdd/2 ? 1 : 0) + (row15_q9 > vdd/2 ? 1 : 0) + (row15_q10 < vdd/2 ? 1 : 0) + (row15_q11 > vdd/2 ? 1 : 0)
+ + (row15_q12 > vdd/2 ? 1 : 0) + (row15_q13 < vdd/2 ? 1 : 0) + (row15_q14 > vdd/2 ? 1 : 0) + (row15_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits param='row0_bits + row15_bits'

* sample against the read of row 0
.meas tran rwl_rise WHEN v(xcore.rwl0)='vdd/2' RISE=1 FROM=120n TO=130n
.meas tran sample_rise WHEN v(sck)='vdd/2' RISE=1 FROM=130n TO=145n
.meas tran sample_delay_ns param='(sample_rise - rwl_rise) * 1e9'

.tran 1n 205n
.end
