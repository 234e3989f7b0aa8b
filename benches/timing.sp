* Timing: orderings, interlocks and row delay from reset release, a write and two reads
* Written by benches/macro_bench.py; edit the generator, not this file.

.include $ROOT/spice/array_half.spice
.include $ROOT/spice/clock_gate.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/data_path.spice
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
vcen cen_source 0 PWL(0 {vdd} 64.5n {vdd} 65.5n 0 214.5n 0 215.5n {vdd})
rcen cen_source cen 1k
vwen wen_source 0 PWL(0 {vdd} 64.5n {vdd} 65.5n 0 114.5n 0 115.5n {vdd})
rwen wen_source wen 1k
va0 a0_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 164.5n {vdd} 165.5n 0)
ra0 a0_source a0 1k
va1 a1_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 164.5n {vdd} 165.5n 0)
ra1 a1_source a1 1k
va2 a2_source 0 PWL(0 0)
ra2 a2_source a2 1k
va3 a3_source 0 PWL(0 0)
ra3 a3_source a3 1k
vd0 d0_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd0 d0_source d0 1k
vd1 d1_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd1 d1_source d1 1k
vd2 d2_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd2 d2_source d2 1k
vd3 d3_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd3 d3_source d3 1k
vd4 d4_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd4 d4_source d4 1k
vd5 d5_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd5 d5_source d5 1k
vd6 d6_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd6 d6_source d6 1k
vd7 d7_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd7 d7_source d7 1k
vd8 d8_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd8 d8_source d8 1k
vd9 d9_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd9 d9_source d9 1k
vd10 d10_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd10 d10_source d10 1k
vd11 d11_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd11 d11_source d11 1k
vd12 d12_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd12 d12_source d12 1k
vd13 d13_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd13 d13_source d13 1k
vd14 d14_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
rd14 d14_source d14 1k
vd15 d15_source 0 PWL(0 0 64.5n 0 65.5n {vdd})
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

.ic v(xdut.xarray0.xcolumn0.xcell0_q)={vdd} v(xdut.xarray0.xcolumn0.xcell0_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell0_q)=0 v(xdut.xarray0.xcolumn1.xcell0_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell0_q)={vdd} v(xdut.xarray0.xcolumn2.xcell0_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell0_q)=0 v(xdut.xarray0.xcolumn3.xcell0_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell0_q)={vdd} v(xdut.xarray0.xcolumn4.xcell0_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell0_q)=0 v(xdut.xarray0.xcolumn5.xcell0_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell0_q)={vdd} v(xdut.xarray0.xcolumn6.xcell0_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell0_q)=0 v(xdut.xarray0.xcolumn7.xcell0_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell0_q)={vdd} v(xdut.xarray1.xcolumn0.xcell0_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell0_q)=0 v(xdut.xarray1.xcolumn1.xcell0_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell0_q)={vdd} v(xdut.xarray1.xcolumn2.xcell0_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell0_q)=0 v(xdut.xarray1.xcolumn3.xcell0_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell0_q)={vdd} v(xdut.xarray1.xcolumn4.xcell0_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell0_q)=0 v(xdut.xarray1.xcolumn5.xcell0_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell0_q)={vdd} v(xdut.xarray1.xcolumn6.xcell0_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell0_q)=0 v(xdut.xarray1.xcolumn7.xcell0_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell1_q)=0 v(xdut.xarray0.xcolumn0.xcell1_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell1_q)={vdd} v(xdut.xarray0.xcolumn1.xcell1_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell1_q)=0 v(xdut.xarray0.xcolumn2.xcell1_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell1_q)={vdd} v(xdut.xarray0.xcolumn3.xcell1_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell1_q)=0 v(xdut.xarray0.xcolumn4.xcell1_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell1_q)={vdd} v(xdut.xarray0.xcolumn5.xcell1_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell1_q)=0 v(xdut.xarray0.xcolumn6.xcell1_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell1_q)={vdd} v(xdut.xarray0.xcolumn7.xcell1_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell1_q)=0 v(xdut.xarray1.xcolumn0.xcell1_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell1_q)={vdd} v(xdut.xarray1.xcolumn1.xcell1_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell1_q)=0 v(xdut.xarray1.xcolumn2.xcell1_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell1_q)={vdd} v(xdut.xarray1.xcolumn3.xcell1_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell1_q)=0 v(xdut.xarray1.xcolumn4.xcell1_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell1_q)={vdd} v(xdut.xarray1.xcolumn5.xcell1_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell1_q)=0 v(xdut.xarray1.xcolumn6.xcell1_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell1_q)={vdd} v(xdut.xarray1.xcolumn7.xcell1_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell2_q)={vdd} v(xdut.xarray0.xcolumn0.xcell2_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell2_q)=0 v(xdut.xarray0.xcolumn1.xcell2_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell2_q)={vdd} v(xdut.xarray0.xcolumn2.xcell2_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell2_q)=0 v(xdut.xarray0.xcolumn3.xcell2_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell2_q)={vdd} v(xdut.xarray0.xcolumn4.xcell2_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell2_q)=0 v(xdut.xarray0.xcolumn5.xcell2_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell2_q)={vdd} v(xdut.xarray0.xcolumn6.xcell2_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell2_q)=0 v(xdut.xarray0.xcolumn7.xcell2_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell2_q)={vdd} v(xdut.xarray1.xcolumn0.xcell2_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell2_q)=0 v(xdut.xarray1.xcolumn1.xcell2_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell2_q)={vdd} v(xdut.xarray1.xcolumn2.xcell2_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell2_q)=0 v(xdut.xarray1.xcolumn3.xcell2_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell2_q)={vdd} v(xdut.xarray1.xcolumn4.xcell2_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell2_q)=0 v(xdut.xarray1.xcolumn5.xcell2_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell2_q)={vdd} v(xdut.xarray1.xcolumn6.xcell2_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell2_q)=0 v(xdut.xarray1.xcolumn7.xcell2_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell3_q)=0 v(xdut.xarray0.xcolumn0.xcell3_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell3_q)={vdd} v(xdut.xarray0.xcolumn1.xcell3_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell3_q)=0 v(xdut.xarray0.xcolumn2.xcell3_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell3_q)={vdd} v(xdut.xarray0.xcolumn3.xcell3_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell3_q)=0 v(xdut.xarray0.xcolumn4.xcell3_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell3_q)={vdd} v(xdut.xarray0.xcolumn5.xcell3_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell3_q)=0 v(xdut.xarray0.xcolumn6.xcell3_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell3_q)={vdd} v(xdut.xarray0.xcolumn7.xcell3_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell3_q)=0 v(xdut.xarray1.xcolumn0.xcell3_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell3_q)={vdd} v(xdut.xarray1.xcolumn1.xcell3_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell3_q)=0 v(xdut.xarray1.xcolumn2.xcell3_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell3_q)={vdd} v(xdut.xarray1.xcolumn3.xcell3_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell3_q)=0 v(xdut.xarray1.xcolumn4.xcell3_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell3_q)={vdd} v(xdut.xarray1.xcolumn5.xcell3_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell3_q)=0 v(xdut.xarray1.xcolumn6.xcell3_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell3_q)={vdd} v(xdut.xarray1.xcolumn7.xcell3_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell4_q)={vdd} v(xdut.xarray0.xcolumn0.xcell4_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell4_q)=0 v(xdut.xarray0.xcolumn1.xcell4_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell4_q)={vdd} v(xdut.xarray0.xcolumn2.xcell4_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell4_q)=0 v(xdut.xarray0.xcolumn3.xcell4_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell4_q)={vdd} v(xdut.xarray0.xcolumn4.xcell4_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell4_q)=0 v(xdut.xarray0.xcolumn5.xcell4_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell4_q)={vdd} v(xdut.xarray0.xcolumn6.xcell4_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell4_q)=0 v(xdut.xarray0.xcolumn7.xcell4_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell4_q)={vdd} v(xdut.xarray1.xcolumn0.xcell4_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell4_q)=0 v(xdut.xarray1.xcolumn1.xcell4_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell4_q)={vdd} v(xdut.xarray1.xcolumn2.xcell4_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell4_q)=0 v(xdut.xarray1.xcolumn3.xcell4_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell4_q)={vdd} v(xdut.xarray1.xcolumn4.xcell4_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell4_q)=0 v(xdut.xarray1.xcolumn5.xcell4_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell4_q)={vdd} v(xdut.xarray1.xcolumn6.xcell4_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell4_q)=0 v(xdut.xarray1.xcolumn7.xcell4_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell5_q)=0 v(xdut.xarray0.xcolumn0.xcell5_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell5_q)={vdd} v(xdut.xarray0.xcolumn1.xcell5_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell5_q)=0 v(xdut.xarray0.xcolumn2.xcell5_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell5_q)={vdd} v(xdut.xarray0.xcolumn3.xcell5_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell5_q)=0 v(xdut.xarray0.xcolumn4.xcell5_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell5_q)={vdd} v(xdut.xarray0.xcolumn5.xcell5_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell5_q)=0 v(xdut.xarray0.xcolumn6.xcell5_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell5_q)={vdd} v(xdut.xarray0.xcolumn7.xcell5_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell5_q)=0 v(xdut.xarray1.xcolumn0.xcell5_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell5_q)={vdd} v(xdut.xarray1.xcolumn1.xcell5_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell5_q)=0 v(xdut.xarray1.xcolumn2.xcell5_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell5_q)={vdd} v(xdut.xarray1.xcolumn3.xcell5_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell5_q)=0 v(xdut.xarray1.xcolumn4.xcell5_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell5_q)={vdd} v(xdut.xarray1.xcolumn5.xcell5_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell5_q)=0 v(xdut.xarray1.xcolumn6.xcell5_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell5_q)={vdd} v(xdut.xarray1.xcolumn7.xcell5_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell6_q)={vdd} v(xdut.xarray0.xcolumn0.xcell6_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell6_q)=0 v(xdut.xarray0.xcolumn1.xcell6_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell6_q)={vdd} v(xdut.xarray0.xcolumn2.xcell6_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell6_q)=0 v(xdut.xarray0.xcolumn3.xcell6_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell6_q)={vdd} v(xdut.xarray0.xcolumn4.xcell6_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell6_q)=0 v(xdut.xarray0.xcolumn5.xcell6_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell6_q)={vdd} v(xdut.xarray0.xcolumn6.xcell6_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell6_q)=0 v(xdut.xarray0.xcolumn7.xcell6_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell6_q)={vdd} v(xdut.xarray1.xcolumn0.xcell6_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell6_q)=0 v(xdut.xarray1.xcolumn1.xcell6_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell6_q)={vdd} v(xdut.xarray1.xcolumn2.xcell6_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell6_q)=0 v(xdut.xarray1.xcolumn3.xcell6_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell6_q)={vdd} v(xdut.xarray1.xcolumn4.xcell6_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell6_q)=0 v(xdut.xarray1.xcolumn5.xcell6_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell6_q)={vdd} v(xdut.xarray1.xcolumn6.xcell6_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell6_q)=0 v(xdut.xarray1.xcolumn7.xcell6_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell7_q)=0 v(xdut.xarray0.xcolumn0.xcell7_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell7_q)={vdd} v(xdut.xarray0.xcolumn1.xcell7_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell7_q)=0 v(xdut.xarray0.xcolumn2.xcell7_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell7_q)={vdd} v(xdut.xarray0.xcolumn3.xcell7_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell7_q)=0 v(xdut.xarray0.xcolumn4.xcell7_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell7_q)={vdd} v(xdut.xarray0.xcolumn5.xcell7_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell7_q)=0 v(xdut.xarray0.xcolumn6.xcell7_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell7_q)={vdd} v(xdut.xarray0.xcolumn7.xcell7_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell7_q)=0 v(xdut.xarray1.xcolumn0.xcell7_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell7_q)={vdd} v(xdut.xarray1.xcolumn1.xcell7_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell7_q)=0 v(xdut.xarray1.xcolumn2.xcell7_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell7_q)={vdd} v(xdut.xarray1.xcolumn3.xcell7_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell7_q)=0 v(xdut.xarray1.xcolumn4.xcell7_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell7_q)={vdd} v(xdut.xarray1.xcolumn5.xcell7_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell7_q)=0 v(xdut.xarray1.xcolumn6.xcell7_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell7_q)={vdd} v(xdut.xarray1.xcolumn7.xcell7_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell8_q)={vdd} v(xdut.xarray0.xcolumn0.xcell8_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell8_q)=0 v(xdut.xarray0.xcolumn1.xcell8_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell8_q)={vdd} v(xdut.xarray0.xcolumn2.xcell8_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell8_q)=0 v(xdut.xarray0.xcolumn3.xcell8_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell8_q)={vdd} v(xdut.xarray0.xcolumn4.xcell8_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell8_q)=0 v(xdut.xarray0.xcolumn5.xcell8_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell8_q)={vdd} v(xdut.xarray0.xcolumn6.xcell8_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell8_q)=0 v(xdut.xarray0.xcolumn7.xcell8_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell8_q)={vdd} v(xdut.xarray1.xcolumn0.xcell8_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell8_q)=0 v(xdut.xarray1.xcolumn1.xcell8_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell8_q)={vdd} v(xdut.xarray1.xcolumn2.xcell8_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell8_q)=0 v(xdut.xarray1.xcolumn3.xcell8_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell8_q)={vdd} v(xdut.xarray1.xcolumn4.xcell8_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell8_q)=0 v(xdut.xarray1.xcolumn5.xcell8_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell8_q)={vdd} v(xdut.xarray1.xcolumn6.xcell8_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell8_q)=0 v(xdut.xarray1.xcolumn7.xcell8_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell9_q)=0 v(xdut.xarray0.xcolumn0.xcell9_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell9_q)={vdd} v(xdut.xarray0.xcolumn1.xcell9_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell9_q)=0 v(xdut.xarray0.xcolumn2.xcell9_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell9_q)={vdd} v(xdut.xarray0.xcolumn3.xcell9_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell9_q)=0 v(xdut.xarray0.xcolumn4.xcell9_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell9_q)={vdd} v(xdut.xarray0.xcolumn5.xcell9_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell9_q)=0 v(xdut.xarray0.xcolumn6.xcell9_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell9_q)={vdd} v(xdut.xarray0.xcolumn7.xcell9_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell9_q)=0 v(xdut.xarray1.xcolumn0.xcell9_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell9_q)={vdd} v(xdut.xarray1.xcolumn1.xcell9_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell9_q)=0 v(xdut.xarray1.xcolumn2.xcell9_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell9_q)={vdd} v(xdut.xarray1.xcolumn3.xcell9_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell9_q)=0 v(xdut.xarray1.xcolumn4.xcell9_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell9_q)={vdd} v(xdut.xarray1.xcolumn5.xcell9_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell9_q)=0 v(xdut.xarray1.xcolumn6.xcell9_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell9_q)={vdd} v(xdut.xarray1.xcolumn7.xcell9_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell10_q)={vdd} v(xdut.xarray0.xcolumn0.xcell10_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell10_q)=0 v(xdut.xarray0.xcolumn1.xcell10_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell10_q)={vdd} v(xdut.xarray0.xcolumn2.xcell10_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell10_q)=0 v(xdut.xarray0.xcolumn3.xcell10_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell10_q)={vdd} v(xdut.xarray0.xcolumn4.xcell10_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell10_q)=0 v(xdut.xarray0.xcolumn5.xcell10_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell10_q)={vdd} v(xdut.xarray0.xcolumn6.xcell10_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell10_q)=0 v(xdut.xarray0.xcolumn7.xcell10_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell10_q)={vdd} v(xdut.xarray1.xcolumn0.xcell10_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell10_q)=0 v(xdut.xarray1.xcolumn1.xcell10_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell10_q)={vdd} v(xdut.xarray1.xcolumn2.xcell10_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell10_q)=0 v(xdut.xarray1.xcolumn3.xcell10_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell10_q)={vdd} v(xdut.xarray1.xcolumn4.xcell10_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell10_q)=0 v(xdut.xarray1.xcolumn5.xcell10_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell10_q)={vdd} v(xdut.xarray1.xcolumn6.xcell10_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell10_q)=0 v(xdut.xarray1.xcolumn7.xcell10_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell11_q)=0 v(xdut.xarray0.xcolumn0.xcell11_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell11_q)={vdd} v(xdut.xarray0.xcolumn1.xcell11_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell11_q)=0 v(xdut.xarray0.xcolumn2.xcell11_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell11_q)={vdd} v(xdut.xarray0.xcolumn3.xcell11_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell11_q)=0 v(xdut.xarray0.xcolumn4.xcell11_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell11_q)={vdd} v(xdut.xarray0.xcolumn5.xcell11_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell11_q)=0 v(xdut.xarray0.xcolumn6.xcell11_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell11_q)={vdd} v(xdut.xarray0.xcolumn7.xcell11_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell11_q)=0 v(xdut.xarray1.xcolumn0.xcell11_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell11_q)={vdd} v(xdut.xarray1.xcolumn1.xcell11_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell11_q)=0 v(xdut.xarray1.xcolumn2.xcell11_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell11_q)={vdd} v(xdut.xarray1.xcolumn3.xcell11_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell11_q)=0 v(xdut.xarray1.xcolumn4.xcell11_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell11_q)={vdd} v(xdut.xarray1.xcolumn5.xcell11_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell11_q)=0 v(xdut.xarray1.xcolumn6.xcell11_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell11_q)={vdd} v(xdut.xarray1.xcolumn7.xcell11_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell12_q)={vdd} v(xdut.xarray0.xcolumn0.xcell12_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell12_q)=0 v(xdut.xarray0.xcolumn1.xcell12_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell12_q)={vdd} v(xdut.xarray0.xcolumn2.xcell12_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell12_q)=0 v(xdut.xarray0.xcolumn3.xcell12_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell12_q)={vdd} v(xdut.xarray0.xcolumn4.xcell12_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell12_q)=0 v(xdut.xarray0.xcolumn5.xcell12_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell12_q)={vdd} v(xdut.xarray0.xcolumn6.xcell12_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell12_q)=0 v(xdut.xarray0.xcolumn7.xcell12_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell12_q)={vdd} v(xdut.xarray1.xcolumn0.xcell12_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell12_q)=0 v(xdut.xarray1.xcolumn1.xcell12_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell12_q)={vdd} v(xdut.xarray1.xcolumn2.xcell12_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell12_q)=0 v(xdut.xarray1.xcolumn3.xcell12_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell12_q)={vdd} v(xdut.xarray1.xcolumn4.xcell12_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell12_q)=0 v(xdut.xarray1.xcolumn5.xcell12_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell12_q)={vdd} v(xdut.xarray1.xcolumn6.xcell12_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell12_q)=0 v(xdut.xarray1.xcolumn7.xcell12_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell13_q)=0 v(xdut.xarray0.xcolumn0.xcell13_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell13_q)={vdd} v(xdut.xarray0.xcolumn1.xcell13_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell13_q)=0 v(xdut.xarray0.xcolumn2.xcell13_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell13_q)={vdd} v(xdut.xarray0.xcolumn3.xcell13_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell13_q)=0 v(xdut.xarray0.xcolumn4.xcell13_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell13_q)={vdd} v(xdut.xarray0.xcolumn5.xcell13_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell13_q)=0 v(xdut.xarray0.xcolumn6.xcell13_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell13_q)={vdd} v(xdut.xarray0.xcolumn7.xcell13_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell13_q)=0 v(xdut.xarray1.xcolumn0.xcell13_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell13_q)={vdd} v(xdut.xarray1.xcolumn1.xcell13_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell13_q)=0 v(xdut.xarray1.xcolumn2.xcell13_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell13_q)={vdd} v(xdut.xarray1.xcolumn3.xcell13_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell13_q)=0 v(xdut.xarray1.xcolumn4.xcell13_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell13_q)={vdd} v(xdut.xarray1.xcolumn5.xcell13_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell13_q)=0 v(xdut.xarray1.xcolumn6.xcell13_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell13_q)={vdd} v(xdut.xarray1.xcolumn7.xcell13_qb)=0
.ic v(xdut.xarray0.xcolumn0.xcell14_q)={vdd} v(xdut.xarray0.xcolumn0.xcell14_qb)=0
.ic v(xdut.xarray0.xcolumn1.xcell14_q)=0 v(xdut.xarray0.xcolumn1.xcell14_qb)={vdd}
.ic v(xdut.xarray0.xcolumn2.xcell14_q)={vdd} v(xdut.xarray0.xcolumn2.xcell14_qb)=0
.ic v(xdut.xarray0.xcolumn3.xcell14_q)=0 v(xdut.xarray0.xcolumn3.xcell14_qb)={vdd}
.ic v(xdut.xarray0.xcolumn4.xcell14_q)={vdd} v(xdut.xarray0.xcolumn4.xcell14_qb)=0
.ic v(xdut.xarray0.xcolumn5.xcell14_q)=0 v(xdut.xarray0.xcolumn5.xcell14_qb)={vdd}
.ic v(xdut.xarray0.xcolumn6.xcell14_q)={vdd} v(xdut.xarray0.xcolumn6.xcell14_qb)=0
.ic v(xdut.xarray0.xcolumn7.xcell14_q)=0 v(xdut.xarray0.xcolumn7.xcell14_qb)={vdd}
.ic v(xdut.xarray1.xcolumn0.xcell14_q)={vdd} v(xdut.xarray1.xcolumn0.xcell14_qb)=0
.ic v(xdut.xarray1.xcolumn1.xcell14_q)=0 v(xdut.xarray1.xcolumn1.xcell14_qb)={vdd}
.ic v(xdut.xarray1.xcolumn2.xcell14_q)={vdd} v(xdut.xarray1.xcolumn2.xcell14_qb)=0
.ic v(xdut.xarray1.xcolumn3.xcell14_q)=0 v(xdut.xarray1.xcolumn3.xcell14_qb)={vdd}
.ic v(xdut.xarray1.xcolumn4.xcell14_q)={vdd} v(xdut.xarray1.xcolumn4.xcell14_qb)=0
.ic v(xdut.xarray1.xcolumn5.xcell14_q)=0 v(xdut.xarray1.xcolumn5.xcell14_qb)={vdd}
.ic v(xdut.xarray1.xcolumn6.xcell14_q)={vdd} v(xdut.xarray1.xcolumn6.xcell14_qb)=0
.ic v(xdut.xarray1.xcolumn7.xcell14_q)=0 v(xdut.xarray1.xcolumn7.xcell14_qb)={vdd}
.ic v(xdut.xarray0.xcolumn0.xcell15_q)=0 v(xdut.xarray0.xcolumn0.xcell15_qb)={vdd}
.ic v(xdut.xarray0.xcolumn1.xcell15_q)={vdd} v(xdut.xarray0.xcolumn1.xcell15_qb)=0
.ic v(xdut.xarray0.xcolumn2.xcell15_q)=0 v(xdut.xarray0.xcolumn2.xcell15_qb)={vdd}
.ic v(xdut.xarray0.xcolumn3.xcell15_q)={vdd} v(xdut.xarray0.xcolumn3.xcell15_qb)=0
.ic v(xdut.xarray0.xcolumn4.xcell15_q)=0 v(xdut.xarray0.xcolumn4.xcell15_qb)={vdd}
.ic v(xdut.xarray0.xcolumn5.xcell15_q)={vdd} v(xdut.xarray0.xcolumn5.xcell15_qb)=0
.ic v(xdut.xarray0.xcolumn6.xcell15_q)=0 v(xdut.xarray0.xcolumn6.xcell15_qb)={vdd}
.ic v(xdut.xarray0.xcolumn7.xcell15_q)={vdd} v(xdut.xarray0.xcolumn7.xcell15_qb)=0
.ic v(xdut.xarray1.xcolumn0.xcell15_q)=0 v(xdut.xarray1.xcolumn0.xcell15_qb)={vdd}
.ic v(xdut.xarray1.xcolumn1.xcell15_q)={vdd} v(xdut.xarray1.xcolumn1.xcell15_qb)=0
.ic v(xdut.xarray1.xcolumn2.xcell15_q)=0 v(xdut.xarray1.xcolumn2.xcell15_qb)={vdd}
.ic v(xdut.xarray1.xcolumn3.xcell15_q)={vdd} v(xdut.xarray1.xcolumn3.xcell15_qb)=0
.ic v(xdut.xarray1.xcolumn4.xcell15_q)=0 v(xdut.xarray1.xcolumn4.xcell15_qb)={vdd}
.ic v(xdut.xarray1.xcolumn5.xcell15_q)={vdd} v(xdut.xarray1.xcolumn5.xcell15_qb)=0
.ic v(xdut.xarray1.xcolumn6.xcell15_q)=0 v(xdut.xarray1.xcolumn6.xcell15_qb)={vdd}
.ic v(xdut.xarray1.xcolumn7.xcell15_q)={vdd} v(xdut.xarray1.xcolumn7.xcell15_qb)=0

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(clk) v(wen) v(a0) v(cen) v(xdut.lclk) v(xdut.dclk) v(xdut.we) v(xdut.sck) v(xdut.pre_n) v(xdut.clamp) v(xdut.vddp) v(xdut.xarray0.xcolumn0.rbl) v(xdut.xarray0.xcolumn1.rbl) v(xdut.sck) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.rwlb0) v(xdut.rwlb1) v(xdut.rwlb2) v(xdut.rwlb3) v(xdut.rwlb4) v(xdut.rwlb5) v(xdut.rwlb6) v(xdut.rwlb7) v(xdut.rwlb8) v(xdut.rwlb9) v(xdut.rwlb10) v(xdut.rwlb11) v(xdut.rwlb12) v(xdut.rwlb13) v(xdut.rwlb14) v(xdut.rwlb15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
* Q sampled 5 ns after the rise that follows each read
.meas tran r0_q0 FIND v(q0) AT=215n
.meas tran r0_q1 FIND v(q1) AT=215n
.meas tran r0_q2 FIND v(q2) AT=215n
.meas tran r0_q3 FIND v(q3) AT=215n
.meas tran r0_q4 FIND v(q4) AT=215n
.meas tran r0_q5 FIND v(q5) AT=215n
.meas tran r0_q6 FIND v(q6) AT=215n
.meas tran r0_q7 FIND v(q7) AT=215n
.meas tran r0_q8 FIND v(q8) AT=215n
.meas tran r0_q9 FIND v(q9) AT=215n
.meas tran r0_q10 FIND v(q10) AT=215n
.meas tran r0_q11 FIND v(q11) AT=215n
.meas tran r0_q12 FIND v(q12) AT=215n
.meas tran r0_q13 FIND v(q13) AT=215n
.meas tran r0_q14 FIND v(q14) AT=215n
.meas tran r0_q15 FIND v(q15) AT=215n
.meas tran r1_q0 FIND v(q0) AT=265n
.meas tran r1_q1 FIND v(q1) AT=265n
.meas tran r1_q2 FIND v(q2) AT=265n
.meas tran r1_q3 FIND v(q3) AT=265n
.meas tran r1_q4 FIND v(q4) AT=265n
.meas tran r1_q5 FIND v(q5) AT=265n
.meas tran r1_q6 FIND v(q6) AT=265n
.meas tran r1_q7 FIND v(q7) AT=265n
.meas tran r1_q8 FIND v(q8) AT=265n
.meas tran r1_q9 FIND v(q9) AT=265n
.meas tran r1_q10 FIND v(q10) AT=265n
.meas tran r1_q11 FIND v(q11) AT=265n
.meas tran r1_q12 FIND v(q12) AT=265n
.meas tran r1_q13 FIND v(q13) AT=265n
.meas tran r1_q14 FIND v(q14) AT=265n
.meas tran r1_q15 FIND v(q15) AT=265n
.meas tran timing_read_bits_part0 param='(r0_q0 > vdd/2 ? 1 : 0) + (r0_q1 > vdd/2 ? 1 : 0) + (r0_q2 > vdd/2 ? 1 : 0) + (r0_q3 > vdd/2 ? 1 : 0) + (r0_q4 > vdd/2 ? 1 : 0) + (r0_q5 > vdd/2 ? 1 : 0) + (r0_q6 > vdd/2 ? 1 : 0) + (r0_q7 > vdd/2 ? 1 : 0) + (r0_q8 > vdd/2 ? 1 : 0) + (r0_q9 > vdd/2 ? 1 : 0) + (r0_q10 > vdd/2 ? 1 : 0) + (r0_q11 > vdd/2 ? 1 : 0) + (r0_q12 > vdd/2 ? 1 : 0) + (r0_q13 > vdd/2 ? 1 : 0) + (r0_q14 > vdd/2 ? 1 : 0) + (r0_q15 > vdd/2 ? 1 : 0)'
.meas tran timing_read_bits_part1 param='(r1_q0 > vdd/2 ? 1 : 0) + (r1_q1 < vdd/2 ? 1 : 0) + (r1_q2 > vdd/2 ? 1 : 0) + (r1_q3 < vdd/2 ? 1 : 0) + (r1_q4 > vdd/2 ? 1 : 0) + (r1_q5 < vdd/2 ? 1 : 0) + (r1_q6 > vdd/2 ? 1 : 0) + (r1_q7 < vdd/2 ? 1 : 0) + (r1_q8 > vdd/2 ? 1 : 0) + (r1_q9 < vdd/2 ? 1 : 0) + (r1_q10 > vdd/2 ? 1 : 0) + (r1_q11 < vdd/2 ? 1 : 0) + (r1_q12 > vdd/2 ? 1 : 0) + (r1_q13 < vdd/2 ? 1 : 0) + (r1_q14 > vdd/2 ? 1 : 0) + (r1_q15 < vdd/2 ? 1 : 0)'
.meas tran timing_read_bits param='timing_read_bits_part0 + timing_read_bits_part1'

* input hold: latch clock rise to the input change 5 ns after CLK rise
.meas tran hold2_early WHEN v(xdut.lclk)='vdd/2' RISE=1 FROM=108n TO=115n
.meas tran hold2_late WHEN v(wen)='vdd/2' RISE=1 FROM=110n TO=120n
.meas tran hold2 param='(hold2_late - hold2_early) * 1e9'
.meas tran hold3_early WHEN v(xdut.lclk)='vdd/2' RISE=1 FROM=158n TO=165n
.meas tran hold3_late WHEN v(a0)='vdd/2' FALL=1 FROM=160n TO=170n
.meas tran hold3 param='(hold3_late - hold3_early) * 1e9'
.meas tran hold4_early WHEN v(xdut.lclk)='vdd/2' RISE=1 FROM=208n TO=215n
.meas tran hold4_late WHEN v(cen)='vdd/2' RISE=1 FROM=210n TO=220n
.meas tran hold4 param='(hold4_late - hold4_early) * 1e9'
.meas tran hold_data_early WHEN v(xdut.dclk)='vdd/2' RISE=1 FROM=108n TO=115n
.meas tran hold_data_late WHEN v(wen)='vdd/2' RISE=1 FROM=110n TO=120n
.meas tran hold_data param='(hold_data_late - hold_data_early) * 1e9'
.meas tran hold_margin_ns param='min(min(min(hold2, hold3), hold4), hold_data)'

* write release: WWL fall to WE fall
.meas tran write_release_ns_early WHEN v(xdut.wwl3)='vdd/2' FALL=1 FROM=125n TO=160n
.meas tran write_release_ns_late WHEN v(xdut.we)='vdd/2' FALL=1 FROM=125n TO=160n
.meas tran write_release_ns param='(write_release_ns_late - write_release_ns_early) * 1e9'

* latch reopen: wordline fall to latch clock fall, every access
.meas tran reopen2_early WHEN v(xdut.wwl3)='vdd/2' FALL=1 FROM=125n TO=160n
.meas tran reopen2_late WHEN v(xdut.lclk)='vdd/2' FALL=1 FROM=125n TO=160n
.meas tran reopen2 param='(reopen2_late - reopen2_early) * 1e9'
.meas tran reopen3_early WHEN v(xdut.rwl3)='vdd/2' FALL=1 FROM=175n TO=210n
.meas tran reopen3_late WHEN v(xdut.lclk)='vdd/2' FALL=1 FROM=175n TO=210n
.meas tran reopen3 param='(reopen3_late - reopen3_early) * 1e9'
.meas tran reopen4_early WHEN v(xdut.rwl0)='vdd/2' FALL=1 FROM=225n TO=260n
.meas tran reopen4_late WHEN v(xdut.lclk)='vdd/2' FALL=1 FROM=225n TO=260n
.meas tran reopen4 param='(reopen4_late - reopen4_early) * 1e9'
.meas tran latch_reopen_ns param='min(min(reopen2, reopen3), reopen4)'

* CLK to RWL and RWL to the sample edge, both reads
.meas tran rwl_delay3_early WHEN v(clk)='vdd/2' RISE=1 FROM=158n TO=162n
.meas tran rwl_delay3_late WHEN v(xdut.rwl3)='vdd/2' RISE=1 FROM=160n TO=175n
.meas tran rwl_delay3 param='(rwl_delay3_late - rwl_delay3_early) * 1e9'
.meas tran sample3_early WHEN v(xdut.rwl3)='vdd/2' RISE=1 FROM=160n TO=175n
.meas tran sample3_late WHEN v(xdut.sck)='vdd/2' RISE=1 FROM=175n TO=210n
.meas tran sample3 param='(sample3_late - sample3_early) * 1e9'
.meas tran rwl_delay4_early WHEN v(clk)='vdd/2' RISE=1 FROM=208n TO=212n
.meas tran rwl_delay4_late WHEN v(xdut.rwl0)='vdd/2' RISE=1 FROM=210n TO=225n
.meas tran rwl_delay4 param='(rwl_delay4_late - rwl_delay4_early) * 1e9'
.meas tran sample4_early WHEN v(xdut.rwl0)='vdd/2' RISE=1 FROM=210n TO=225n
.meas tran sample4_late WHEN v(xdut.sck)='vdd/2' RISE=1 FROM=225n TO=260n
.meas tran sample4 param='(sample4_late - sample4_early) * 1e9'
.meas tran clk_to_rwl_ns param='max(rwl_delay3, rwl_delay4)'
.meas tran sample_delay_ns param='abs(sample3 - 15) > abs(sample4 - 15) ? sample3 : sample4'

* RBL disturbance of the interlocked pairs
brwlb_overlap rwlb_overlap 0 V=(v(xdut.rwl0) > 0.1 * {vdd} && v(xdut.rwlb0) > 0.1 * {vdd}) ? abs(ddt(v(xdut.xarray0.xcolumn1.rbl))) : 0
.meas tran rwlb_overlap_volts INTEG v(rwlb_overlap) FROM=160n TO=260n
.meas tran rwlb_overlap_mv param='rwlb_overlap_volts * 1e3'
bprecharge_overlap precharge_overlap 0 V=((v(xdut.rwl3) > 0.1 * {vdd} || v(xdut.rwl0) > 0.1 * {vdd}) && v(xdut.pre_n) < 0.9 * {vdd}) ? abs(ddt(v(xdut.xarray0.xcolumn0.rbl))) : 0
.meas tran precharge_overlap_volts INTEG v(precharge_overlap) FROM=160n TO=260n
.meas tran precharge_overlap_mv param='precharge_overlap_volts * 1e3'
bsample_overlap sample_overlap 0 V=(v(xdut.pre_n) < 0.9 * {vdd} && v(xdut.sck) < 0.5 * {vdd}) ? abs(ddt(v(xdut.xarray0.xcolumn0.rbl))) : 0
.meas tran sample_overlap_volts INTEG v(sample_overlap) FROM=175n TO=260n
.meas tran sample_overlap_mv param='sample_overlap_volts * 1e3'

* highest wordline while CLAMP is high, after the start-up step
bclamp_wordline clamp_wordline 0 V=(v(xdut.clamp) > {vdd}/2) ? max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(xdut.rwl0), v(xdut.rwl1)), v(xdut.rwl2)), v(xdut.rwl3)), v(xdut.rwl4)), v(xdut.rwl5)), v(xdut.rwl6)), v(xdut.rwl7)), v(xdut.rwl8)), v(xdut.rwl9)), v(xdut.rwl10)), v(xdut.rwl11)), v(xdut.rwl12)), v(xdut.rwl13)), v(xdut.rwl14)), v(xdut.rwl15)), v(xdut.rwlb0)), v(xdut.rwlb1)), v(xdut.rwlb2)), v(xdut.rwlb3)), v(xdut.rwlb4)), v(xdut.rwlb5)), v(xdut.rwlb6)), v(xdut.rwlb7)), v(xdut.rwlb8)), v(xdut.rwlb9)), v(xdut.rwlb10)), v(xdut.rwlb11)), v(xdut.rwlb12)), v(xdut.rwlb13)), v(xdut.rwlb14)), v(xdut.rwlb15)), v(xdut.wwl0)), v(xdut.wwl1)), v(xdut.wwl2)), v(xdut.wwl3)), v(xdut.wwl4)), v(xdut.wwl5)), v(xdut.wwl6)), v(xdut.wwl7)), v(xdut.wwl8)), v(xdut.wwl9)), v(xdut.wwl10)), v(xdut.wwl11)), v(xdut.wwl12)), v(xdut.wwl13)), v(xdut.wwl14)), v(xdut.wwl15)) : 0
.meas tran clamp_wordline_volts MAX v(clamp_wordline) FROM=2n
.meas tran clamp_wordline_mv param='clamp_wordline_volts * 1e3'

* asleep in reset: header off, clamps on
.ic v(xdut.hdr_n_seq)={vdd} v(xdut.hdr_b)=0 v(xdut.hdr_n)={vdd}
.ic v(xdut.clamp_seq)={vdd} v(xdut.clamp_b)=0 v(xdut.clamp)={vdd}

.tran 1n 266n uic
.end
