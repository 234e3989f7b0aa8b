* Read energy: back-to-back reads of all-ones and all-zeros words at addresses 0 and 15, an idle cycle and the reads again with D toggling
* Written by benches/macro_bench.py; edit the generator, not this file.

.include $ROOT/spice/core.spice
.include $ROOT/spice/clock_gate.spice
.include $ROOT/spice/predecoder.spice
.include $ROOT/spice/copy_loads.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/awaro.spice
.include $ROOT/build/spice/awaro_seq.spice

vdd vdd 0 {vdd}

* clock, 15 ns high phase
vclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)
rclk clk_source clk 1k

* inputs through 1 kOhm, 1 ns ramps
vrst_n rst_n_source 0 PWL(0 0 14.5n 0 15.5n {vdd})
rrst_n rst_n_source rst_n 1k
vsleep sleep_source 0 PWL(0 0)
rsleep sleep_source sleep 1k
vcen cen_source 0 PWL(0 {vdd} 64.5n {vdd} 65.5n 0 364.5n 0 365.5n {vdd} 464.5n {vdd} 465.5n 0 564.5n 0 565.5n {vdd})
rcen cen_source cen 1k
vwen wen_source 0 PWL(0 {vdd})
rwen wen_source wen 1k
va0 a0_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd})
ra0 a0_source a0 1k
va1 a1_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd})
ra1 a1_source a1 1k
va2 a2_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd})
ra2 a2_source a2 1k
va3 a3_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd})
ra3 a3_source a3 1k
vd0 d0_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd0 d0_source d0 1k
vd1 d1_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd1 d1_source d1 1k
vd2 d2_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd2 d2_source d2 1k
vd3 d3_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd3 d3_source d3 1k
vd4 d4_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd4 d4_source d4 1k
vd5 d5_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd5 d5_source d5 1k
vd6 d6_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd6 d6_source d6 1k
vd7 d7_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd7 d7_source d7 1k
vd8 d8_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd8 d8_source d8 1k
vd9 d9_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd9 d9_source d9 1k
vd10 d10_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd10 d10_source d10 1k
vd11 d11_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd11 d11_source d11 1k
vd12 d12_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd12 d12_source d12 1k
vd13 d13_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd13 d13_source d13 1k
vd14 d14_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd14 d14_source d14 1k
vd15 d15_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0)
rd15 d15_source d15 1k

* macro
xdut clk rst_n sleep cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ready vdd 0 awaro

* Output loads: 10 fF and a kit inverter on every Q. The inverters have
* their own supply, so the macro's energy leaves out their crowbar current.
vload vload 0 {vdd}
cq0 q0 0 10f
xqload0 q0 0 0 vload vload qload0 sky130_fd_sc_hd__inv_2
cq1 q1 0 10f
xqload1 q1 0 0 vload vload qload1 sky130_fd_sc_hd__inv_2
cq2 q2 0 10f
xqload2 q2 0 0 vload vload qload2 sky130_fd_sc_hd__inv_2
cq3 q3 0 10f
xqload3 q3 0 0 vload vload qload3 sky130_fd_sc_hd__inv_2
cq4 q4 0 10f
xqload4 q4 0 0 vload vload qload4 sky130_fd_sc_hd__inv_2
cq5 q5 0 10f
xqload5 q5 0 0 vload vload qload5 sky130_fd_sc_hd__inv_2
cq6 q6 0 10f
xqload6 q6 0 0 vload vload qload6 sky130_fd_sc_hd__inv_2
cq7 q7 0 10f
xqload7 q7 0 0 vload vload qload7 sky130_fd_sc_hd__inv_2
cq8 q8 0 10f
xqload8 q8 0 0 vload vload qload8 sky130_fd_sc_hd__inv_2
cq9 q9 0 10f
xqload9 q9 0 0 vload vload qload9 sky130_fd_sc_hd__inv_2
cq10 q10 0 10f
xqload10 q10 0 0 vload vload qload10 sky130_fd_sc_hd__inv_2
cq11 q11 0 10f
xqload11 q11 0 0 vload vload qload11 sky130_fd_sc_hd__inv_2
cq12 q12 0 10f
xqload12 q12 0 0 vload vload qload12 sky130_fd_sc_hd__inv_2
cq13 q13 0 10f
xqload13 q13 0 0 vload vload qload13 sky130_fd_sc_hd__inv_2
cq14 q14 0 10f
xqload14 q14 0 0 vload vload qload14 sky130_fd_sc_hd__inv_2
cq15 q15 0 10f
xqload15 q15 0 0 vload vload qload15 sky130_fd_sc_hd__inv_2
cready ready 0 10f

.ic v(xdut.xcore.xcolumn0.xcell0_q)={vdd} v(xdut.xcore.xcolumn0.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell0_q)={vdd} v(xdut.xcore.xcolumn1.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell0_q)={vdd} v(xdut.xcore.xcolumn2.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell0_q)={vdd} v(xdut.xcore.xcolumn3.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell0_q)={vdd} v(xdut.xcore.xcolumn4.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell0_q)={vdd} v(xdut.xcore.xcolumn5.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell0_q)={vdd} v(xdut.xcore.xcolumn6.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell0_q)={vdd} v(xdut.xcore.xcolumn7.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell0_q)={vdd} v(xdut.xcore.xcolumn8.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell0_q)={vdd} v(xdut.xcore.xcolumn9.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell0_q)={vdd} v(xdut.xcore.xcolumn10.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell0_q)={vdd} v(xdut.xcore.xcolumn11.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell0_q)={vdd} v(xdut.xcore.xcolumn12.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell0_q)={vdd} v(xdut.xcore.xcolumn13.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell0_q)={vdd} v(xdut.xcore.xcolumn14.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell0_q)={vdd} v(xdut.xcore.xcolumn15.xcell0_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell1_q)=0 v(xdut.xcore.xcolumn0.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell1_q)=0 v(xdut.xcore.xcolumn1.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell1_q)=0 v(xdut.xcore.xcolumn2.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell1_q)=0 v(xdut.xcore.xcolumn3.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell1_q)=0 v(xdut.xcore.xcolumn4.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell1_q)=0 v(xdut.xcore.xcolumn5.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell1_q)=0 v(xdut.xcore.xcolumn6.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell1_q)=0 v(xdut.xcore.xcolumn7.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell1_q)=0 v(xdut.xcore.xcolumn8.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell1_q)=0 v(xdut.xcore.xcolumn9.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell1_q)=0 v(xdut.xcore.xcolumn10.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell1_q)=0 v(xdut.xcore.xcolumn11.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell1_q)=0 v(xdut.xcore.xcolumn12.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell1_q)=0 v(xdut.xcore.xcolumn13.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell1_q)=0 v(xdut.xcore.xcolumn14.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell1_q)=0 v(xdut.xcore.xcolumn15.xcell1_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell2_q)={vdd} v(xdut.xcore.xcolumn0.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell2_q)={vdd} v(xdut.xcore.xcolumn1.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell2_q)={vdd} v(xdut.xcore.xcolumn2.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell2_q)={vdd} v(xdut.xcore.xcolumn3.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell2_q)={vdd} v(xdut.xcore.xcolumn4.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell2_q)={vdd} v(xdut.xcore.xcolumn5.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell2_q)={vdd} v(xdut.xcore.xcolumn6.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell2_q)={vdd} v(xdut.xcore.xcolumn7.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell2_q)={vdd} v(xdut.xcore.xcolumn8.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell2_q)={vdd} v(xdut.xcore.xcolumn9.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell2_q)={vdd} v(xdut.xcore.xcolumn10.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell2_q)={vdd} v(xdut.xcore.xcolumn11.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell2_q)={vdd} v(xdut.xcore.xcolumn12.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell2_q)={vdd} v(xdut.xcore.xcolumn13.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell2_q)={vdd} v(xdut.xcore.xcolumn14.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell2_q)={vdd} v(xdut.xcore.xcolumn15.xcell2_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell3_q)=0 v(xdut.xcore.xcolumn0.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell3_q)=0 v(xdut.xcore.xcolumn1.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell3_q)=0 v(xdut.xcore.xcolumn2.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell3_q)=0 v(xdut.xcore.xcolumn3.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell3_q)=0 v(xdut.xcore.xcolumn4.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell3_q)=0 v(xdut.xcore.xcolumn5.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell3_q)=0 v(xdut.xcore.xcolumn6.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell3_q)=0 v(xdut.xcore.xcolumn7.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell3_q)=0 v(xdut.xcore.xcolumn8.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell3_q)=0 v(xdut.xcore.xcolumn9.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell3_q)=0 v(xdut.xcore.xcolumn10.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell3_q)=0 v(xdut.xcore.xcolumn11.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell3_q)=0 v(xdut.xcore.xcolumn12.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell3_q)=0 v(xdut.xcore.xcolumn13.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell3_q)=0 v(xdut.xcore.xcolumn14.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell3_q)=0 v(xdut.xcore.xcolumn15.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell4_q)={vdd} v(xdut.xcore.xcolumn0.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell4_q)={vdd} v(xdut.xcore.xcolumn1.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell4_q)={vdd} v(xdut.xcore.xcolumn2.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell4_q)={vdd} v(xdut.xcore.xcolumn3.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell4_q)={vdd} v(xdut.xcore.xcolumn4.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell4_q)={vdd} v(xdut.xcore.xcolumn5.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell4_q)={vdd} v(xdut.xcore.xcolumn6.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell4_q)={vdd} v(xdut.xcore.xcolumn7.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell4_q)={vdd} v(xdut.xcore.xcolumn8.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell4_q)={vdd} v(xdut.xcore.xcolumn9.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell4_q)={vdd} v(xdut.xcore.xcolumn10.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell4_q)={vdd} v(xdut.xcore.xcolumn11.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell4_q)={vdd} v(xdut.xcore.xcolumn12.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell4_q)={vdd} v(xdut.xcore.xcolumn13.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell4_q)={vdd} v(xdut.xcore.xcolumn14.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell4_q)={vdd} v(xdut.xcore.xcolumn15.xcell4_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell5_q)=0 v(xdut.xcore.xcolumn0.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell5_q)=0 v(xdut.xcore.xcolumn1.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell5_q)=0 v(xdut.xcore.xcolumn2.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell5_q)=0 v(xdut.xcore.xcolumn3.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell5_q)=0 v(xdut.xcore.xcolumn4.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell5_q)=0 v(xdut.xcore.xcolumn5.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell5_q)=0 v(xdut.xcore.xcolumn6.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell5_q)=0 v(xdut.xcore.xcolumn7.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell5_q)=0 v(xdut.xcore.xcolumn8.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell5_q)=0 v(xdut.xcore.xcolumn9.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell5_q)=0 v(xdut.xcore.xcolumn10.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell5_q)=0 v(xdut.xcore.xcolumn11.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell5_q)=0 v(xdut.xcore.xcolumn12.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell5_q)=0 v(xdut.xcore.xcolumn13.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell5_q)=0 v(xdut.xcore.xcolumn14.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell5_q)=0 v(xdut.xcore.xcolumn15.xcell5_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell6_q)={vdd} v(xdut.xcore.xcolumn0.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell6_q)={vdd} v(xdut.xcore.xcolumn1.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell6_q)={vdd} v(xdut.xcore.xcolumn2.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell6_q)={vdd} v(xdut.xcore.xcolumn3.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell6_q)={vdd} v(xdut.xcore.xcolumn4.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell6_q)={vdd} v(xdut.xcore.xcolumn5.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell6_q)={vdd} v(xdut.xcore.xcolumn6.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell6_q)={vdd} v(xdut.xcore.xcolumn7.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell6_q)={vdd} v(xdut.xcore.xcolumn8.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell6_q)={vdd} v(xdut.xcore.xcolumn9.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell6_q)={vdd} v(xdut.xcore.xcolumn10.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell6_q)={vdd} v(xdut.xcore.xcolumn11.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell6_q)={vdd} v(xdut.xcore.xcolumn12.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell6_q)={vdd} v(xdut.xcore.xcolumn13.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell6_q)={vdd} v(xdut.xcore.xcolumn14.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell6_q)={vdd} v(xdut.xcore.xcolumn15.xcell6_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell7_q)=0 v(xdut.xcore.xcolumn0.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell7_q)=0 v(xdut.xcore.xcolumn1.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell7_q)=0 v(xdut.xcore.xcolumn2.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell7_q)=0 v(xdut.xcore.xcolumn3.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell7_q)=0 v(xdut.xcore.xcolumn4.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell7_q)=0 v(xdut.xcore.xcolumn5.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell7_q)=0 v(xdut.xcore.xcolumn6.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell7_q)=0 v(xdut.xcore.xcolumn7.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell7_q)=0 v(xdut.xcore.xcolumn8.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell7_q)=0 v(xdut.xcore.xcolumn9.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell7_q)=0 v(xdut.xcore.xcolumn10.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell7_q)=0 v(xdut.xcore.xcolumn11.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell7_q)=0 v(xdut.xcore.xcolumn12.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell7_q)=0 v(xdut.xcore.xcolumn13.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell7_q)=0 v(xdut.xcore.xcolumn14.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell7_q)=0 v(xdut.xcore.xcolumn15.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell8_q)={vdd} v(xdut.xcore.xcolumn0.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell8_q)={vdd} v(xdut.xcore.xcolumn1.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell8_q)={vdd} v(xdut.xcore.xcolumn2.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell8_q)={vdd} v(xdut.xcore.xcolumn3.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell8_q)={vdd} v(xdut.xcore.xcolumn4.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell8_q)={vdd} v(xdut.xcore.xcolumn5.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell8_q)={vdd} v(xdut.xcore.xcolumn6.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell8_q)={vdd} v(xdut.xcore.xcolumn7.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell8_q)={vdd} v(xdut.xcore.xcolumn8.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell8_q)={vdd} v(xdut.xcore.xcolumn9.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell8_q)={vdd} v(xdut.xcore.xcolumn10.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell8_q)={vdd} v(xdut.xcore.xcolumn11.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell8_q)={vdd} v(xdut.xcore.xcolumn12.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell8_q)={vdd} v(xdut.xcore.xcolumn13.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell8_q)={vdd} v(xdut.xcore.xcolumn14.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell8_q)={vdd} v(xdut.xcore.xcolumn15.xcell8_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell9_q)=0 v(xdut.xcore.xcolumn0.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell9_q)=0 v(xdut.xcore.xcolumn1.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell9_q)=0 v(xdut.xcore.xcolumn2.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell9_q)=0 v(xdut.xcore.xcolumn3.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell9_q)=0 v(xdut.xcore.xcolumn4.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell9_q)=0 v(xdut.xcore.xcolumn5.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell9_q)=0 v(xdut.xcore.xcolumn6.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell9_q)=0 v(xdut.xcore.xcolumn7.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell9_q)=0 v(xdut.xcore.xcolumn8.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell9_q)=0 v(xdut.xcore.xcolumn9.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell9_q)=0 v(xdut.xcore.xcolumn10.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell9_q)=0 v(xdut.xcore.xcolumn11.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell9_q)=0 v(xdut.xcore.xcolumn12.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell9_q)=0 v(xdut.xcore.xcolumn13.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell9_q)=0 v(xdut.xcore.xcolumn14.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell9_q)=0 v(xdut.xcore.xcolumn15.xcell9_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell10_q)={vdd} v(xdut.xcore.xcolumn0.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell10_q)={vdd} v(xdut.xcore.xcolumn1.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell10_q)={vdd} v(xdut.xcore.xcolumn2.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell10_q)={vdd} v(xdut.xcore.xcolumn3.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell10_q)={vdd} v(xdut.xcore.xcolumn4.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell10_q)={vdd} v(xdut.xcore.xcolumn5.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell10_q)={vdd} v(xdut.xcore.xcolumn6.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell10_q)={vdd} v(xdut.xcore.xcolumn7.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell10_q)={vdd} v(xdut.xcore.xcolumn8.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell10_q)={vdd} v(xdut.xcore.xcolumn9.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell10_q)={vdd} v(xdut.xcore.xcolumn10.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell10_q)={vdd} v(xdut.xcore.xcolumn11.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell10_q)={vdd} v(xdut.xcore.xcolumn12.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell10_q)={vdd} v(xdut.xcore.xcolumn13.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell10_q)={vdd} v(xdut.xcore.xcolumn14.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell10_q)={vdd} v(xdut.xcore.xcolumn15.xcell10_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell11_q)=0 v(xdut.xcore.xcolumn0.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell11_q)=0 v(xdut.xcore.xcolumn1.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell11_q)=0 v(xdut.xcore.xcolumn2.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell11_q)=0 v(xdut.xcore.xcolumn3.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell11_q)=0 v(xdut.xcore.xcolumn4.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell11_q)=0 v(xdut.xcore.xcolumn5.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell11_q)=0 v(xdut.xcore.xcolumn6.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell11_q)=0 v(xdut.xcore.xcolumn7.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell11_q)=0 v(xdut.xcore.xcolumn8.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell11_q)=0 v(xdut.xcore.xcolumn9.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell11_q)=0 v(xdut.xcore.xcolumn10.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell11_q)=0 v(xdut.xcore.xcolumn11.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell11_q)=0 v(xdut.xcore.xcolumn12.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell11_q)=0 v(xdut.xcore.xcolumn13.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell11_q)=0 v(xdut.xcore.xcolumn14.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell11_q)=0 v(xdut.xcore.xcolumn15.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell12_q)={vdd} v(xdut.xcore.xcolumn0.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell12_q)={vdd} v(xdut.xcore.xcolumn1.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell12_q)={vdd} v(xdut.xcore.xcolumn2.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell12_q)={vdd} v(xdut.xcore.xcolumn3.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell12_q)={vdd} v(xdut.xcore.xcolumn4.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell12_q)={vdd} v(xdut.xcore.xcolumn5.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell12_q)={vdd} v(xdut.xcore.xcolumn6.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell12_q)={vdd} v(xdut.xcore.xcolumn7.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell12_q)={vdd} v(xdut.xcore.xcolumn8.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell12_q)={vdd} v(xdut.xcore.xcolumn9.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell12_q)={vdd} v(xdut.xcore.xcolumn10.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell12_q)={vdd} v(xdut.xcore.xcolumn11.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell12_q)={vdd} v(xdut.xcore.xcolumn12.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell12_q)={vdd} v(xdut.xcore.xcolumn13.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell12_q)={vdd} v(xdut.xcore.xcolumn14.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell12_q)={vdd} v(xdut.xcore.xcolumn15.xcell12_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell13_q)=0 v(xdut.xcore.xcolumn0.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell13_q)=0 v(xdut.xcore.xcolumn1.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell13_q)=0 v(xdut.xcore.xcolumn2.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell13_q)=0 v(xdut.xcore.xcolumn3.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell13_q)=0 v(xdut.xcore.xcolumn4.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell13_q)=0 v(xdut.xcore.xcolumn5.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell13_q)=0 v(xdut.xcore.xcolumn6.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell13_q)=0 v(xdut.xcore.xcolumn7.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell13_q)=0 v(xdut.xcore.xcolumn8.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell13_q)=0 v(xdut.xcore.xcolumn9.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell13_q)=0 v(xdut.xcore.xcolumn10.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell13_q)=0 v(xdut.xcore.xcolumn11.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell13_q)=0 v(xdut.xcore.xcolumn12.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell13_q)=0 v(xdut.xcore.xcolumn13.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell13_q)=0 v(xdut.xcore.xcolumn14.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell13_q)=0 v(xdut.xcore.xcolumn15.xcell13_qb)={vdd}
.ic v(xdut.xcore.xcolumn0.xcell14_q)={vdd} v(xdut.xcore.xcolumn0.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn1.xcell14_q)={vdd} v(xdut.xcore.xcolumn1.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn2.xcell14_q)={vdd} v(xdut.xcore.xcolumn2.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn3.xcell14_q)={vdd} v(xdut.xcore.xcolumn3.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn4.xcell14_q)={vdd} v(xdut.xcore.xcolumn4.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn5.xcell14_q)={vdd} v(xdut.xcore.xcolumn5.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn6.xcell14_q)={vdd} v(xdut.xcore.xcolumn6.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn7.xcell14_q)={vdd} v(xdut.xcore.xcolumn7.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn8.xcell14_q)={vdd} v(xdut.xcore.xcolumn8.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn9.xcell14_q)={vdd} v(xdut.xcore.xcolumn9.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn10.xcell14_q)={vdd} v(xdut.xcore.xcolumn10.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn11.xcell14_q)={vdd} v(xdut.xcore.xcolumn11.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn12.xcell14_q)={vdd} v(xdut.xcore.xcolumn12.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn13.xcell14_q)={vdd} v(xdut.xcore.xcolumn13.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn14.xcell14_q)={vdd} v(xdut.xcore.xcolumn14.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn15.xcell14_q)={vdd} v(xdut.xcore.xcolumn15.xcell14_qb)=0
.ic v(xdut.xcore.xcolumn0.xcell15_q)=0 v(xdut.xcore.xcolumn0.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn1.xcell15_q)=0 v(xdut.xcore.xcolumn1.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn2.xcell15_q)=0 v(xdut.xcore.xcolumn2.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn3.xcell15_q)=0 v(xdut.xcore.xcolumn3.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn4.xcell15_q)=0 v(xdut.xcore.xcolumn4.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn5.xcell15_q)=0 v(xdut.xcore.xcolumn5.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn6.xcell15_q)=0 v(xdut.xcore.xcolumn6.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn7.xcell15_q)=0 v(xdut.xcore.xcolumn7.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn8.xcell15_q)=0 v(xdut.xcore.xcolumn8.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn9.xcell15_q)=0 v(xdut.xcore.xcolumn9.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn10.xcell15_q)=0 v(xdut.xcore.xcolumn10.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn11.xcell15_q)=0 v(xdut.xcore.xcolumn11.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn12.xcell15_q)=0 v(xdut.xcore.xcolumn12.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn13.xcell15_q)=0 v(xdut.xcore.xcolumn13.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn14.xcell15_q)=0 v(xdut.xcore.xcolumn14.xcell15_qb)={vdd}
.ic v(xdut.xcore.xcolumn15.xcell15_q)=0 v(xdut.xcore.xcolumn15.xcell15_qb)={vdd}

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vddp)
* Q sampled 5 ns after the rise that follows each read
.meas tran r0_q0 FIND v(q0) AT=165n
.meas tran r0_q1 FIND v(q1) AT=165n
.meas tran r0_q2 FIND v(q2) AT=165n
.meas tran r0_q3 FIND v(q3) AT=165n
.meas tran r0_q4 FIND v(q4) AT=165n
.meas tran r0_q5 FIND v(q5) AT=165n
.meas tran r0_q6 FIND v(q6) AT=165n
.meas tran r0_q7 FIND v(q7) AT=165n
.meas tran r0_q8 FIND v(q8) AT=165n
.meas tran r0_q9 FIND v(q9) AT=165n
.meas tran r0_q10 FIND v(q10) AT=165n
.meas tran r0_q11 FIND v(q11) AT=165n
.meas tran r0_q12 FIND v(q12) AT=165n
.meas tran r0_q13 FIND v(q13) AT=165n
.meas tran r0_q14 FIND v(q14) AT=165n
.meas tran r0_q15 FIND v(q15) AT=165n
.meas tran r1_q0 FIND v(q0) AT=215n
.meas tran r1_q1 FIND v(q1) AT=215n
.meas tran r1_q2 FIND v(q2) AT=215n
.meas tran r1_q3 FIND v(q3) AT=215n
.meas tran r1_q4 FIND v(q4) AT=215n
.meas tran r1_q5 FIND v(q5) AT=215n
.meas tran r1_q6 FIND v(q6) AT=215n
.meas tran r1_q7 FIND v(q7) AT=215n
.meas tran r1_q8 FIND v(q8) AT=215n
.meas tran r1_q9 FIND v(q9) AT=215n
.meas tran r1_q10 FIND v(q10) AT=215n
.meas tran r1_q11 FIND v(q11) AT=215n
.meas tran r1_q12 FIND v(q12) AT=215n
.meas tran r1_q13 FIND v(q13) AT=215n
.meas tran r1_q14 FIND v(q14) AT=215n
.meas tran r1_q15 FIND v(q15) AT=215n
.meas tran r2_q0 FIND v(q0) AT=265n
.meas tran r2_q1 FIND v(q1) AT=265n
.meas tran r2_q2 FIND v(q2) AT=265n
.meas tran r2_q3 FIND v(q3) AT=265n
.meas tran r2_q4 FIND v(q4) AT=265n
.meas tran r2_q5 FIND v(q5) AT=265n
.meas tran r2_q6 FIND v(q6) AT=265n
.meas tran r2_q7 FIND v(q7) AT=265n
.meas tran r2_q8 FIND v(q8) AT=265n
.meas tran r2_q9 FIND v(q9) AT=265n
.meas tran r2_q10 FIND v(q10) AT=265n
.meas tran r2_q11 FIND v(q11) AT=265n
.meas tran r2_q12 FIND v(q12) AT=265n
.meas tran r2_q13 FIND v(q13) AT=265n
.meas tran r2_q14 FIND v(q14) AT=265n
.meas tran r2_q15 FIND v(q15) AT=265n
.meas tran r3_q0 FIND v(q0) AT=315n
.meas tran r3_q1 FIND v(q1) AT=315n
.meas tran r3_q2 FIND v(q2) AT=315n
.meas tran r3_q3 FIND v(q3) AT=315n
.meas tran r3_q4 FIND v(q4) AT=315n
.meas tran r3_q5 FIND v(q5) AT=315n
.meas tran r3_q6 FIND v(q6) AT=315n
.meas tran r3_q7 FIND v(q7) AT=315n
.meas tran r3_q8 FIND v(q8) AT=315n
.meas tran r3_q9 FIND v(q9) AT=315n
.meas tran r3_q10 FIND v(q10) AT=315n
.meas tran r3_q11 FIND v(q11) AT=315n
.meas tran r3_q12 FIND v(q12) AT=315n
.meas tran r3_q13 FIND v(q13) AT=315n
.meas tran r3_q14 FIND v(q14) AT=315n
.meas tran r3_q15 FIND v(q15) AT=315n
.meas tran r4_q0 FIND v(q0) AT=365n
.meas tran r4_q1 FIND v(q1) AT=365n
.meas tran r4_q2 FIND v(q2) AT=365n
.meas tran r4_q3 FIND v(q3) AT=365n
.meas tran r4_q4 FIND v(q4) AT=365n
.meas tran r4_q5 FIND v(q5) AT=365n
.meas tran r4_q6 FIND v(q6) AT=365n
.meas tran r4_q7 FIND v(q7) AT=365n
.meas tran r4_q8 FIND v(q8) AT=365n
.meas tran r4_q9 FIND v(q9) AT=365n
.meas tran r4_q10 FIND v(q10) AT=365n
.meas tran r4_q11 FIND v(q11) AT=365n
.meas tran r4_q12 FIND v(q12) AT=365n
.meas tran r4_q13 FIND v(q13) AT=365n
.meas tran r4_q14 FIND v(q14) AT=365n
.meas tran r4_q15 FIND v(q15) AT=365n
.meas tran r5_q0 FIND v(q0) AT=415n
.meas tran r5_q1 FIND v(q1) AT=415n
.meas tran r5_q2 FIND v(q2) AT=415n
.meas tran r5_q3 FIND v(q3) AT=415n
.meas tran r5_q4 FIND v(q4) AT=415n
.meas tran r5_q5 FIND v(q5) AT=415n
.meas tran r5_q6 FIND v(q6) AT=415n
.meas tran r5_q7 FIND v(q7) AT=415n
.meas tran r5_q8 FIND v(q8) AT=415n
.meas tran r5_q9 FIND v(q9) AT=415n
.meas tran r5_q10 FIND v(q10) AT=415n
.meas tran r5_q11 FIND v(q11) AT=415n
.meas tran r5_q12 FIND v(q12) AT=415n
.meas tran r5_q13 FIND v(q13) AT=415n
.meas tran r5_q14 FIND v(q14) AT=415n
.meas tran r5_q15 FIND v(q15) AT=415n
.meas tran energy_read_bits_part0 param='(r0_q0 > vdd/2 ? 1 : 0) + (r0_q1 > vdd/2 ? 1 : 0) + (r0_q2 > vdd/2 ? 1 : 0) + (r0_q3 > vdd/2 ? 1 : 0) + (r0_q4 > vdd/2 ? 1 : 0) + (r0_q5 > vdd/2 ? 1 : 0) + (r0_q6 > vdd/2 ? 1 : 0) + (r0_q7 > vdd/2 ? 1 : 0) + (r0_q8 > vdd/2 ? 1 : 0) + (r0_q9 > vdd/2 ? 1 : 0) + (r0_q10 > vdd/2 ? 1 : 0) + (r0_q11 > vdd/2 ? 1 : 0) + (r0_q12 > vdd/2 ? 1 : 0) + (r0_q13 > vdd/2 ? 1 : 0) + (r0_q14 > vdd/2 ? 1 : 0) + (r0_q15 > vdd/2 ? 1 : 0)'
.meas tran energy_read_bits_part1 param='(r1_q0 < vdd/2 ? 1 : 0) + (r1_q1 < vdd/2 ? 1 : 0) + (r1_q2 < vdd/2 ? 1 : 0) + (r1_q3 < vdd/2 ? 1 : 0) + (r1_q4 < vdd/2 ? 1 : 0) + (r1_q5 < vdd/2 ? 1 : 0) + (r1_q6 < vdd/2 ? 1 : 0) + (r1_q7 < vdd/2 ? 1 : 0) + (r1_q8 < vdd/2 ? 1 : 0) + (r1_q9 < vdd/2 ? 1 : 0) + (r1_q10 < vdd/2 ? 1 : 0) + (r1_q11 < vdd/2 ? 1 : 0) + (r1_q12 < vdd/2 ? 1 : 0) + (r1_q13 < vdd/2 ? 1 : 0) + (r1_q14 < vdd/2 ? 1 : 0) + (r1_q15 < vdd/2 ? 1 : 0)'
.meas tran energy_read_bits_part2 param='(r2_q0 > vdd/2 ? 1 : 0) + (r2_q1 > vdd/2 ? 1 : 0) + (r2_q2 > vdd/2 ? 1 : 0) + (r2_q3 > vdd/2 ? 1 : 0) + (r2_q4 > vdd/2 ? 1 : 0) + (r2_q5 > vdd/2 ? 1 : 0) + (r2_q6 > vdd/2 ? 1 : 0) + (r2_q7 > vdd/2 ? 1 : 0) + (r2_q8 > vdd/2 ? 1 : 0) + (r2_q9 > vdd/2 ? 1 : 0) + (r2_q10 > vdd/2 ? 1 : 0) + (r2_q11 > vdd/2 ? 1 : 0) + (r2_q12 > vdd/2 ? 1 : 0) + (r2_q13 > vdd/2 ? 1 : 0) + (r2_q14 > vdd/2 ? 1 : 0) + (r2_q15 > vdd/2 ? 1 : 0)'
.meas tran energy_read_bits_part3 param='(r3_q0 < vdd/2 ? 1 : 0) + (r3_q1 < vdd/2 ? 1 : 0) + (r3_q2 < vdd/2 ? 1 : 0) + (r3_q3 < vdd/2 ? 1 : 0) + (r3_q4 < vdd/2 ? 1 : 0) + (r3_q5 < vdd/2 ? 1 : 0) + (r3_q6 < vdd/2 ? 1 : 0) + (r3_q7 < vdd/2 ? 1 : 0) + (r3_q8 < vdd/2 ? 1 : 0) + (r3_q9 < vdd/2 ? 1 : 0) + (r3_q10 < vdd/2 ? 1 : 0) + (r3_q11 < vdd/2 ? 1 : 0) + (r3_q12 < vdd/2 ? 1 : 0) + (r3_q13 < vdd/2 ? 1 : 0) + (r3_q14 < vdd/2 ? 1 : 0) + (r3_q15 < vdd/2 ? 1 : 0)'
.meas tran energy_read_bits_part4 param='(r4_q0 > vdd/2 ? 1 : 0) + (r4_q1 > vdd/2 ? 1 : 0) + (r4_q2 > vdd/2 ? 1 : 0) + (r4_q3 > vdd/2 ? 1 : 0) + (r4_q4 > vdd/2 ? 1 : 0) + (r4_q5 > vdd/2 ? 1 : 0) + (r4_q6 > vdd/2 ? 1 : 0) + (r4_q7 > vdd/2 ? 1 : 0) + (r4_q8 > vdd/2 ? 1 : 0) + (r4_q9 > vdd/2 ? 1 : 0) + (r4_q10 > vdd/2 ? 1 : 0) + (r4_q11 > vdd/2 ? 1 : 0) + (r4_q12 > vdd/2 ? 1 : 0) + (r4_q13 > vdd/2 ? 1 : 0) + (r4_q14 > vdd/2 ? 1 : 0) + (r4_q15 > vdd/2 ? 1 : 0)'
.meas tran energy_read_bits_part5 param='(r5_q0 < vdd/2 ? 1 : 0) + (r5_q1 < vdd/2 ? 1 : 0) + (r5_q2 < vdd/2 ? 1 : 0) + (r5_q3 < vdd/2 ? 1 : 0) + (r5_q4 < vdd/2 ? 1 : 0) + (r5_q5 < vdd/2 ? 1 : 0) + (r5_q6 < vdd/2 ? 1 : 0) + (r5_q7 < vdd/2 ? 1 : 0) + (r5_q8 < vdd/2 ? 1 : 0) + (r5_q9 < vdd/2 ? 1 : 0) + (r5_q10 < vdd/2 ? 1 : 0) + (r5_q11 < vdd/2 ? 1 : 0) + (r5_q12 < vdd/2 ? 1 : 0) + (r5_q13 < vdd/2 ? 1 : 0) + (r5_q14 < vdd/2 ? 1 : 0) + (r5_q15 < vdd/2 ? 1 : 0)'
.meas tran energy_read_bits param='energy_read_bits_part0 + energy_read_bits_part1 + energy_read_bits_part2 + energy_read_bits_part3 + energy_read_bits_part4 + energy_read_bits_part5'
* Q sampled 5 ns after the rise that follows each read
.meas tran r6_q0 FIND v(q0) AT=565n
.meas tran r6_q1 FIND v(q1) AT=565n
.meas tran r6_q2 FIND v(q2) AT=565n
.meas tran r6_q3 FIND v(q3) AT=565n
.meas tran r6_q4 FIND v(q4) AT=565n
.meas tran r6_q5 FIND v(q5) AT=565n
.meas tran r6_q6 FIND v(q6) AT=565n
.meas tran r6_q7 FIND v(q7) AT=565n
.meas tran r6_q8 FIND v(q8) AT=565n
.meas tran r6_q9 FIND v(q9) AT=565n
.meas tran r6_q10 FIND v(q10) AT=565n
.meas tran r6_q11 FIND v(q11) AT=565n
.meas tran r6_q12 FIND v(q12) AT=565n
.meas tran r6_q13 FIND v(q13) AT=565n
.meas tran r6_q14 FIND v(q14) AT=565n
.meas tran r6_q15 FIND v(q15) AT=565n
.meas tran r7_q0 FIND v(q0) AT=615n
.meas tran r7_q1 FIND v(q1) AT=615n
.meas tran r7_q2 FIND v(q2) AT=615n
.meas tran r7_q3 FIND v(q3) AT=615n
.meas tran r7_q4 FIND v(q4) AT=615n
.meas tran r7_q5 FIND v(q5) AT=615n
.meas tran r7_q6 FIND v(q6) AT=615n
.meas tran r7_q7 FIND v(q7) AT=615n
.meas tran r7_q8 FIND v(q8) AT=615n
.meas tran r7_q9 FIND v(q9) AT=615n
.meas tran r7_q10 FIND v(q10) AT=615n
.meas tran r7_q11 FIND v(q11) AT=615n
.meas tran r7_q12 FIND v(q12) AT=615n
.meas tran r7_q13 FIND v(q13) AT=615n
.meas tran r7_q14 FIND v(q14) AT=615n
.meas tran r7_q15 FIND v(q15) AT=615n
.meas tran toggle_read_bits_part0 param='(r6_q0 > vdd/2 ? 1 : 0) + (r6_q1 > vdd/2 ? 1 : 0) + (r6_q2 > vdd/2 ? 1 : 0) + (r6_q3 > vdd/2 ? 1 : 0) + (r6_q4 > vdd/2 ? 1 : 0) + (r6_q5 > vdd/2 ? 1 : 0) + (r6_q6 > vdd/2 ? 1 : 0) + (r6_q7 > vdd/2 ? 1 : 0) + (r6_q8 > vdd/2 ? 1 : 0) + (r6_q9 > vdd/2 ? 1 : 0) + (r6_q10 > vdd/2 ? 1 : 0) + (r6_q11 > vdd/2 ? 1 : 0) + (r6_q12 > vdd/2 ? 1 : 0) + (r6_q13 > vdd/2 ? 1 : 0) + (r6_q14 > vdd/2 ? 1 : 0) + (r6_q15 > vdd/2 ? 1 : 0)'
.meas tran toggle_read_bits_part1 param='(r7_q0 < vdd/2 ? 1 : 0) + (r7_q1 < vdd/2 ? 1 : 0) + (r7_q2 < vdd/2 ? 1 : 0) + (r7_q3 < vdd/2 ? 1 : 0) + (r7_q4 < vdd/2 ? 1 : 0) + (r7_q5 < vdd/2 ? 1 : 0) + (r7_q6 < vdd/2 ? 1 : 0) + (r7_q7 < vdd/2 ? 1 : 0) + (r7_q8 < vdd/2 ? 1 : 0) + (r7_q9 < vdd/2 ? 1 : 0) + (r7_q10 < vdd/2 ? 1 : 0) + (r7_q11 < vdd/2 ? 1 : 0) + (r7_q12 < vdd/2 ? 1 : 0) + (r7_q13 < vdd/2 ? 1 : 0) + (r7_q14 < vdd/2 ? 1 : 0) + (r7_q15 < vdd/2 ? 1 : 0)'
.meas tran toggle_read_bits param='toggle_read_bits_part0 + toggle_read_bits_part1'

* header drop: lowest VDDP over the accesses
.meas tran vddp_lowest MIN v(xdut.vddp) FROM=110n TO=615n
.meas tran header_drop_mv param='(vdd - vddp_lowest) * 1e3'

* supply energy of each read cycle after the first, rise to rise
.meas tran charge1 INTEG i(vdd) FROM=160n TO=210n
.meas tran charge2 INTEG i(vdd) FROM=210n TO=260n
.meas tran charge3 INTEG i(vdd) FROM=260n TO=310n
.meas tran charge4 INTEG i(vdd) FROM=310n TO=360n
.meas tran charge5 INTEG i(vdd) FROM=360n TO=410n
.meas tran read_energy_pj param='-(min(min(min(min(charge1, charge2), charge3), charge4), charge5)) * vdd * 1e12'
.meas tran read_energy_mean_pj param='-(charge1 + charge2 + charge3 + charge4 + charge5) / 5 * vdd * 1e12'

* The first idle cycle, whose launch changes no input, and the worse of the
* two reads with D toggling
.meas tran idle_charge INTEG i(vdd) FROM=410n TO=460n
.meas tran idle_energy_pj param='-idle_charge * vdd * 1e12'
.meas tran toggle_charge0 INTEG i(vdd) FROM=510n TO=560n
.meas tran toggle_charge1 INTEG i(vdd) FROM=560n TO=610n
.meas tran toggle_read_energy_pj param='-(min(toggle_charge0, toggle_charge1)) * vdd * 1e12'

* asleep in reset: header off, clamps on
.ic v(xdut.hdr_n_seq)={vdd} v(xdut.hdr_b)=0 v(xdut.hdr_n)={vdd}
.ic v(xdut.clamp_seq)={vdd} v(xdut.clamp_b)=0 v(xdut.clamp)={vdd}

.tran 1n 616n uic
.end
