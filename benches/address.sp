* Address map: a distinct word in every address, written up and read down
* Written by benches/macro_bench.py; edit the generator, not this file.

.include $ROOT/spice/core.spice
.include $ROOT/spice/clock_gate.spice
.include $ROOT/spice/predecoder.spice
.include $ROOT/spice/copy_loads.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/awaro.spice

vdd vdd 0 {vdd}

* clock, 15 ns high phase
vclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)
rclk clk_source clk 1k

* inputs through 1 kOhm, 1 ns ramps
vrst_n rst_n_source 0 PWL(0 0 14.5n 0 15.5n {vdd})
rrst_n rst_n_source rst_n 1k
vsleep sleep_source 0 PWL(0 0)
rsleep sleep_source sleep 1k
vcen cen_source 0 PWL(0 {vdd} 64.5n {vdd} 65.5n 0 1664.5n 0 1665.5n {vdd})
rcen cen_source cen 1k
vwen wen_source 0 PWL(0 {vdd} 64.5n {vdd} 65.5n 0 864.5n 0 865.5n {vdd})
rwen wen_source wen 1k
va0 a0_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 364.5n {vdd} 365.5n 0 414.5n 0 415.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd} 564.5n {vdd} 565.5n 0 614.5n 0 615.5n {vdd} 664.5n {vdd} 665.5n 0 714.5n 0 715.5n {vdd} 764.5n {vdd} 765.5n 0 814.5n 0 815.5n {vdd} 914.5n {vdd} 915.5n 0 964.5n 0 965.5n {vdd} 1014.5n {vdd} 1015.5n 0 1064.5n 0 1065.5n {vdd} 1114.5n {vdd} 1115.5n 0 1164.5n 0 1165.5n {vdd} 1214.5n {vdd} 1215.5n 0 1264.5n 0 1265.5n {vdd} 1314.5n {vdd} 1315.5n 0 1364.5n 0 1365.5n {vdd} 1414.5n {vdd} 1415.5n 0 1464.5n 0 1465.5n {vdd} 1514.5n {vdd} 1515.5n 0 1564.5n 0 1565.5n {vdd} 1614.5n {vdd} 1615.5n 0)
ra0 a0_source a0 1k
va1 a1_source 0 PWL(0 0 164.5n 0 165.5n {vdd} 264.5n {vdd} 265.5n 0 364.5n 0 365.5n {vdd} 464.5n {vdd} 465.5n 0 564.5n 0 565.5n {vdd} 664.5n {vdd} 665.5n 0 764.5n 0 765.5n {vdd} 964.5n {vdd} 965.5n 0 1064.5n 0 1065.5n {vdd} 1164.5n {vdd} 1165.5n 0 1264.5n 0 1265.5n {vdd} 1364.5n {vdd} 1365.5n 0 1464.5n 0 1465.5n {vdd} 1564.5n {vdd} 1565.5n 0)
ra1 a1_source a1 1k
va2 a2_source 0 PWL(0 0 264.5n 0 265.5n {vdd} 464.5n {vdd} 465.5n 0 664.5n 0 665.5n {vdd} 1064.5n {vdd} 1065.5n 0 1264.5n 0 1265.5n {vdd} 1464.5n {vdd} 1465.5n 0)
ra2 a2_source a2 1k
va3 a3_source 0 PWL(0 0 464.5n 0 465.5n {vdd} 1264.5n {vdd} 1265.5n 0)
ra3 a3_source a3 1k
vd0 d0_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 364.5n {vdd} 365.5n 0 414.5n 0 415.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd} 564.5n {vdd} 565.5n 0 614.5n 0 615.5n {vdd} 664.5n {vdd} 665.5n 0 714.5n 0 715.5n {vdd} 764.5n {vdd} 765.5n 0 814.5n 0 815.5n {vdd})
rd0 d0_source d0 1k
vd1 d1_source 0 PWL(0 0 164.5n 0 165.5n {vdd} 264.5n {vdd} 265.5n 0 364.5n 0 365.5n {vdd} 464.5n {vdd} 465.5n 0 564.5n 0 565.5n {vdd} 664.5n {vdd} 665.5n 0 764.5n 0 765.5n {vdd})
rd1 d1_source d1 1k
vd2 d2_source 0 PWL(0 0 264.5n 0 265.5n {vdd} 464.5n {vdd} 465.5n 0 664.5n 0 665.5n {vdd})
rd2 d2_source d2 1k
vd3 d3_source 0 PWL(0 0 464.5n 0 465.5n {vdd})
rd3 d3_source d3 1k
vd4 d4_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 114.5n {vdd} 115.5n 0 164.5n 0 165.5n {vdd} 214.5n {vdd} 215.5n 0 264.5n 0 265.5n {vdd} 314.5n {vdd} 315.5n 0 364.5n 0 365.5n {vdd} 414.5n {vdd} 415.5n 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0 564.5n 0 565.5n {vdd} 614.5n {vdd} 615.5n 0 664.5n 0 665.5n {vdd} 714.5n {vdd} 715.5n 0 764.5n 0 765.5n {vdd} 814.5n {vdd} 815.5n 0)
rd4 d4_source d4 1k
vd5 d5_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 164.5n {vdd} 165.5n 0 264.5n 0 265.5n {vdd} 364.5n {vdd} 365.5n 0 464.5n 0 465.5n {vdd} 564.5n {vdd} 565.5n 0 664.5n 0 665.5n {vdd} 764.5n {vdd} 765.5n 0)
rd5 d5_source d5 1k
vd6 d6_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 264.5n {vdd} 265.5n 0 464.5n 0 465.5n {vdd} 664.5n {vdd} 665.5n 0)
rd6 d6_source d6 1k
vd7 d7_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 464.5n {vdd} 465.5n 0)
rd7 d7_source d7 1k
vd8 d8_source 0 PWL(0 0 114.5n 0 115.5n {vdd} 164.5n {vdd} 165.5n 0 214.5n 0 215.5n {vdd} 264.5n {vdd} 265.5n 0 314.5n 0 315.5n {vdd} 364.5n {vdd} 365.5n 0 414.5n 0 415.5n {vdd} 464.5n {vdd} 465.5n 0 514.5n 0 515.5n {vdd} 564.5n {vdd} 565.5n 0 614.5n 0 615.5n {vdd} 664.5n {vdd} 665.5n 0 714.5n 0 715.5n {vdd} 764.5n {vdd} 765.5n 0 814.5n 0 815.5n {vdd})
rd8 d8_source d8 1k
vd9 d9_source 0 PWL(0 0 164.5n 0 165.5n {vdd} 264.5n {vdd} 265.5n 0 364.5n 0 365.5n {vdd} 464.5n {vdd} 465.5n 0 564.5n 0 565.5n {vdd} 664.5n {vdd} 665.5n 0 764.5n 0 765.5n {vdd})
rd9 d9_source d9 1k
vd10 d10_source 0 PWL(0 0 264.5n 0 265.5n {vdd} 464.5n {vdd} 465.5n 0 664.5n 0 665.5n {vdd})
rd10 d10_source d10 1k
vd11 d11_source 0 PWL(0 0 464.5n 0 465.5n {vdd})
rd11 d11_source d11 1k
vd12 d12_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 114.5n {vdd} 115.5n 0 164.5n 0 165.5n {vdd} 214.5n {vdd} 215.5n 0 264.5n 0 265.5n {vdd} 314.5n {vdd} 315.5n 0 364.5n 0 365.5n {vdd} 414.5n {vdd} 415.5n 0 464.5n 0 465.5n {vdd} 514.5n {vdd} 515.5n 0 564.5n 0 565.5n {vdd} 614.5n {vdd} 615.5n 0 664.5n 0 665.5n {vdd} 714.5n {vdd} 715.5n 0 764.5n 0 765.5n {vdd} 814.5n {vdd} 815.5n 0)
rd12 d12_source d12 1k
vd13 d13_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 164.5n {vdd} 165.5n 0 264.5n 0 265.5n {vdd} 364.5n {vdd} 365.5n 0 464.5n 0 465.5n {vdd} 564.5n {vdd} 565.5n 0 664.5n 0 665.5n {vdd} 764.5n {vdd} 765.5n 0)
rd13 d13_source d13 1k
vd14 d14_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 264.5n {vdd} 265.5n 0 464.5n 0 465.5n {vdd} 664.5n {vdd} 665.5n 0)
rd14 d14_source d14 1k
vd15 d15_source 0 PWL(0 0 64.5n 0 65.5n {vdd} 464.5n {vdd} 465.5n 0)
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

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* Q sampled 5 ns after the rise that follows each read
.meas tran r0_q0 FIND v(q0) AT=965n
.meas tran r0_q1 FIND v(q1) AT=965n
.meas tran r0_q2 FIND v(q2) AT=965n
.meas tran r0_q3 FIND v(q3) AT=965n
.meas tran r0_q4 FIND v(q4) AT=965n
.meas tran r0_q5 FIND v(q5) AT=965n
.meas tran r0_q6 FIND v(q6) AT=965n
.meas tran r0_q7 FIND v(q7) AT=965n
.meas tran r0_q8 FIND v(q8) AT=965n
.meas tran r0_q9 FIND v(q9) AT=965n
.meas tran r0_q10 FIND v(q10) AT=965n
.meas tran r0_q11 FIND v(q11) AT=965n
.meas tran r0_q12 FIND v(q12) AT=965n
.meas tran r0_q13 FIND v(q13) AT=965n
.meas tran r0_q14 FIND v(q14) AT=965n
.meas tran r0_q15 FIND v(q15) AT=965n
.meas tran r1_q0 FIND v(q0) AT=1015n
.meas tran r1_q1 FIND v(q1) AT=1015n
.meas tran r1_q2 FIND v(q2) AT=1015n
.meas tran r1_q3 FIND v(q3) AT=1015n
.meas tran r1_q4 FIND v(q4) AT=1015n
.meas tran r1_q5 FIND v(q5) AT=1015n
.meas tran r1_q6 FIND v(q6) AT=1015n
.meas tran r1_q7 FIND v(q7) AT=1015n
.meas tran r1_q8 FIND v(q8) AT=1015n
.meas tran r1_q9 FIND v(q9) AT=1015n
.meas tran r1_q10 FIND v(q10) AT=1015n
.meas tran r1_q11 FIND v(q11) AT=1015n
.meas tran r1_q12 FIND v(q12) AT=1015n
.meas tran r1_q13 FIND v(q13) AT=1015n
.meas tran r1_q14 FIND v(q14) AT=1015n
.meas tran r1_q15 FIND v(q15) AT=1015n
.meas tran r2_q0 FIND v(q0) AT=1065n
.meas tran r2_q1 FIND v(q1) AT=1065n
.meas tran r2_q2 FIND v(q2) AT=1065n
.meas tran r2_q3 FIND v(q3) AT=1065n
.meas tran r2_q4 FIND v(q4) AT=1065n
.meas tran r2_q5 FIND v(q5) AT=1065n
.meas tran r2_q6 FIND v(q6) AT=1065n
.meas tran r2_q7 FIND v(q7) AT=1065n
.meas tran r2_q8 FIND v(q8) AT=1065n
.meas tran r2_q9 FIND v(q9) AT=1065n
.meas tran r2_q10 FIND v(q10) AT=1065n
.meas tran r2_q11 FIND v(q11) AT=1065n
.meas tran r2_q12 FIND v(q12) AT=1065n
.meas tran r2_q13 FIND v(q13) AT=1065n
.meas tran r2_q14 FIND v(q14) AT=1065n
.meas tran r2_q15 FIND v(q15) AT=1065n
.meas tran r3_q0 FIND v(q0) AT=1115n
.meas tran r3_q1 FIND v(q1) AT=1115n
.meas tran r3_q2 FIND v(q2) AT=1115n
.meas tran r3_q3 FIND v(q3) AT=1115n
.meas tran r3_q4 FIND v(q4) AT=1115n
.meas tran r3_q5 FIND v(q5) AT=1115n
.meas tran r3_q6 FIND v(q6) AT=1115n
.meas tran r3_q7 FIND v(q7) AT=1115n
.meas tran r3_q8 FIND v(q8) AT=1115n
.meas tran r3_q9 FIND v(q9) AT=1115n
.meas tran r3_q10 FIND v(q10) AT=1115n
.meas tran r3_q11 FIND v(q11) AT=1115n
.meas tran r3_q12 FIND v(q12) AT=1115n
.meas tran r3_q13 FIND v(q13) AT=1115n
.meas tran r3_q14 FIND v(q14) AT=1115n
.meas tran r3_q15 FIND v(q15) AT=1115n
.meas tran r4_q0 FIND v(q0) AT=1165n
.meas tran r4_q1 FIND v(q1) AT=1165n
.meas tran r4_q2 FIND v(q2) AT=1165n
.meas tran r4_q3 FIND v(q3) AT=1165n
.meas tran r4_q4 FIND v(q4) AT=1165n
.meas tran r4_q5 FIND v(q5) AT=1165n
.meas tran r4_q6 FIND v(q6) AT=1165n
.meas tran r4_q7 FIND v(q7) AT=1165n
.meas tran r4_q8 FIND v(q8) AT=1165n
.meas tran r4_q9 FIND v(q9) AT=1165n
.meas tran r4_q10 FIND v(q10) AT=1165n
.meas tran r4_q11 FIND v(q11) AT=1165n
.meas tran r4_q12 FIND v(q12) AT=1165n
.meas tran r4_q13 FIND v(q13) AT=1165n
.meas tran r4_q14 FIND v(q14) AT=1165n
.meas tran r4_q15 FIND v(q15) AT=1165n
.meas tran r5_q0 FIND v(q0) AT=1215n
.meas tran r5_q1 FIND v(q1) AT=1215n
.meas tran r5_q2 FIND v(q2) AT=1215n
.meas tran r5_q3 FIND v(q3) AT=1215n
.meas tran r5_q4 FIND v(q4) AT=1215n
.meas tran r5_q5 FIND v(q5) AT=1215n
.meas tran r5_q6 FIND v(q6) AT=1215n
.meas tran r5_q7 FIND v(q7) AT=1215n
.meas tran r5_q8 FIND v(q8) AT=1215n
.meas tran r5_q9 FIND v(q9) AT=1215n
.meas tran r5_q10 FIND v(q10) AT=1215n
.meas tran r5_q11 FIND v(q11) AT=1215n
.meas tran r5_q12 FIND v(q12) AT=1215n
.meas tran r5_q13 FIND v(q13) AT=1215n
.meas tran r5_q14 FIND v(q14) AT=1215n
.meas tran r5_q15 FIND v(q15) AT=1215n
.meas tran r6_q0 FIND v(q0) AT=1265n
.meas tran r6_q1 FIND v(q1) AT=1265n
.meas tran r6_q2 FIND v(q2) AT=1265n
.meas tran r6_q3 FIND v(q3) AT=1265n
.meas tran r6_q4 FIND v(q4) AT=1265n
.meas tran r6_q5 FIND v(q5) AT=1265n
.meas tran r6_q6 FIND v(q6) AT=1265n
.meas tran r6_q7 FIND v(q7) AT=1265n
.meas tran r6_q8 FIND v(q8) AT=1265n
.meas tran r6_q9 FIND v(q9) AT=1265n
.meas tran r6_q10 FIND v(q10) AT=1265n
.meas tran r6_q11 FIND v(q11) AT=1265n
.meas tran r6_q12 FIND v(q12) AT=1265n
.meas tran r6_q13 FIND v(q13) AT=1265n
.meas tran r6_q14 FIND v(q14) AT=1265n
.meas tran r6_q15 FIND v(q15) AT=1265n
.meas tran r7_q0 FIND v(q0) AT=1315n
.meas tran r7_q1 FIND v(q1) AT=1315n
.meas tran r7_q2 FIND v(q2) AT=1315n
.meas tran r7_q3 FIND v(q3) AT=1315n
.meas tran r7_q4 FIND v(q4) AT=1315n
.meas tran r7_q5 FIND v(q5) AT=1315n
.meas tran r7_q6 FIND v(q6) AT=1315n
.meas tran r7_q7 FIND v(q7) AT=1315n
.meas tran r7_q8 FIND v(q8) AT=1315n
.meas tran r7_q9 FIND v(q9) AT=1315n
.meas tran r7_q10 FIND v(q10) AT=1315n
.meas tran r7_q11 FIND v(q11) AT=1315n
.meas tran r7_q12 FIND v(q12) AT=1315n
.meas tran r7_q13 FIND v(q13) AT=1315n
.meas tran r7_q14 FIND v(q14) AT=1315n
.meas tran r7_q15 FIND v(q15) AT=1315n
.meas tran r8_q0 FIND v(q0) AT=1365n
.meas tran r8_q1 FIND v(q1) AT=1365n
.meas tran r8_q2 FIND v(q2) AT=1365n
.meas tran r8_q3 FIND v(q3) AT=1365n
.meas tran r8_q4 FIND v(q4) AT=1365n
.meas tran r8_q5 FIND v(q5) AT=1365n
.meas tran r8_q6 FIND v(q6) AT=1365n
.meas tran r8_q7 FIND v(q7) AT=1365n
.meas tran r8_q8 FIND v(q8) AT=1365n
.meas tran r8_q9 FIND v(q9) AT=1365n
.meas tran r8_q10 FIND v(q10) AT=1365n
.meas tran r8_q11 FIND v(q11) AT=1365n
.meas tran r8_q12 FIND v(q12) AT=1365n
.meas tran r8_q13 FIND v(q13) AT=1365n
.meas tran r8_q14 FIND v(q14) AT=1365n
.meas tran r8_q15 FIND v(q15) AT=1365n
.meas tran r9_q0 FIND v(q0) AT=1415n
.meas tran r9_q1 FIND v(q1) AT=1415n
.meas tran r9_q2 FIND v(q2) AT=1415n
.meas tran r9_q3 FIND v(q3) AT=1415n
.meas tran r9_q4 FIND v(q4) AT=1415n
.meas tran r9_q5 FIND v(q5) AT=1415n
.meas tran r9_q6 FIND v(q6) AT=1415n
.meas tran r9_q7 FIND v(q7) AT=1415n
.meas tran r9_q8 FIND v(q8) AT=1415n
.meas tran r9_q9 FIND v(q9) AT=1415n
.meas tran r9_q10 FIND v(q10) AT=1415n
.meas tran r9_q11 FIND v(q11) AT=1415n
.meas tran r9_q12 FIND v(q12) AT=1415n
.meas tran r9_q13 FIND v(q13) AT=1415n
.meas tran r9_q14 FIND v(q14) AT=1415n
.meas tran r9_q15 FIND v(q15) AT=1415n
.meas tran r10_q0 FIND v(q0) AT=1465n
.meas tran r10_q1 FIND v(q1) AT=1465n
.meas tran r10_q2 FIND v(q2) AT=1465n
.meas tran r10_q3 FIND v(q3) AT=1465n
.meas tran r10_q4 FIND v(q4) AT=1465n
.meas tran r10_q5 FIND v(q5) AT=1465n
.meas tran r10_q6 FIND v(q6) AT=1465n
.meas tran r10_q7 FIND v(q7) AT=1465n
.meas tran r10_q8 FIND v(q8) AT=1465n
.meas tran r10_q9 FIND v(q9) AT=1465n
.meas tran r10_q10 FIND v(q10) AT=1465n
.meas tran r10_q11 FIND v(q11) AT=1465n
.meas tran r10_q12 FIND v(q12) AT=1465n
.meas tran r10_q13 FIND v(q13) AT=1465n
.meas tran r10_q14 FIND v(q14) AT=1465n
.meas tran r10_q15 FIND v(q15) AT=1465n
.meas tran r11_q0 FIND v(q0) AT=1515n
.meas tran r11_q1 FIND v(q1) AT=1515n
.meas tran r11_q2 FIND v(q2) AT=1515n
.meas tran r11_q3 FIND v(q3) AT=1515n
.meas tran r11_q4 FIND v(q4) AT=1515n
.meas tran r11_q5 FIND v(q5) AT=1515n
.meas tran r11_q6 FIND v(q6) AT=1515n
.meas tran r11_q7 FIND v(q7) AT=1515n
.meas tran r11_q8 FIND v(q8) AT=1515n
.meas tran r11_q9 FIND v(q9) AT=1515n
.meas tran r11_q10 FIND v(q10) AT=1515n
.meas tran r11_q11 FIND v(q11) AT=1515n
.meas tran r11_q12 FIND v(q12) AT=1515n
.meas tran r11_q13 FIND v(q13) AT=1515n
.meas tran r11_q14 FIND v(q14) AT=1515n
.meas tran r11_q15 FIND v(q15) AT=1515n
.meas tran r12_q0 FIND v(q0) AT=1565n
.meas tran r12_q1 FIND v(q1) AT=1565n
.meas tran r12_q2 FIND v(q2) AT=1565n
.meas tran r12_q3 FIND v(q3) AT=1565n
.meas tran r12_q4 FIND v(q4) AT=1565n
.meas tran r12_q5 FIND v(q5) AT=1565n
.meas tran r12_q6 FIND v(q6) AT=1565n
.meas tran r12_q7 FIND v(q7) AT=1565n
.meas tran r12_q8 FIND v(q8) AT=1565n
.meas tran r12_q9 FIND v(q9) AT=1565n
.meas tran r12_q10 FIND v(q10) AT=1565n
.meas tran r12_q11 FIND v(q11) AT=1565n
.meas tran r12_q12 FIND v(q12) AT=1565n
.meas tran r12_q13 FIND v(q13) AT=1565n
.meas tran r12_q14 FIND v(q14) AT=1565n
.meas tran r12_q15 FIND v(q15) AT=1565n
.meas tran r13_q0 FIND v(q0) AT=1615n
.meas tran r13_q1 FIND v(q1) AT=1615n
.meas tran r13_q2 FIND v(q2) AT=1615n
.meas tran r13_q3 FIND v(q3) AT=1615n
.meas tran r13_q4 FIND v(q4) AT=1615n
.meas tran r13_q5 FIND v(q5) AT=1615n
.meas tran r13_q6 FIND v(q6) AT=1615n
.meas tran r13_q7 FIND v(q7) AT=1615n
.meas tran r13_q8 FIND v(q8) AT=1615n
.meas tran r13_q9 FIND v(q9) AT=1615n
.meas tran r13_q10 FIND v(q10) AT=1615n
.meas tran r13_q11 FIND v(q11) AT=1615n
.meas tran r13_q12 FIND v(q12) AT=1615n
.meas tran r13_q13 FIND v(q13) AT=1615n
.meas tran r13_q14 FIND v(q14) AT=1615n
.meas tran r13_q15 FIND v(q15) AT=1615n
.meas tran r14_q0 FIND v(q0) AT=1665n
.meas tran r14_q1 FIND v(q1) AT=1665n
.meas tran r14_q2 FIND v(q2) AT=1665n
.meas tran r14_q3 FIND v(q3) AT=1665n
.meas tran r14_q4 FIND v(q4) AT=1665n
.meas tran r14_q5 FIND v(q5) AT=1665n
.meas tran r14_q6 FIND v(q6) AT=1665n
.meas tran r14_q7 FIND v(q7) AT=1665n
.meas tran r14_q8 FIND v(q8) AT=1665n
.meas tran r14_q9 FIND v(q9) AT=1665n
.meas tran r14_q10 FIND v(q10) AT=1665n
.meas tran r14_q11 FIND v(q11) AT=1665n
.meas tran r14_q12 FIND v(q12) AT=1665n
.meas tran r14_q13 FIND v(q13) AT=1665n
.meas tran r14_q14 FIND v(q14) AT=1665n
.meas tran r14_q15 FIND v(q15) AT=1665n
.meas tran r15_q0 FIND v(q0) AT=1715n
.meas tran r15_q1 FIND v(q1) AT=1715n
.meas tran r15_q2 FIND v(q2) AT=1715n
.meas tran r15_q3 FIND v(q3) AT=1715n
.meas tran r15_q4 FIND v(q4) AT=1715n
.meas tran r15_q5 FIND v(q5) AT=1715n
.meas tran r15_q6 FIND v(q6) AT=1715n
.meas tran r15_q7 FIND v(q7) AT=1715n
.meas tran r15_q8 FIND v(q8) AT=1715n
.meas tran r15_q9 FIND v(q9) AT=1715n
.meas tran r15_q10 FIND v(q10) AT=1715n
.meas tran r15_q11 FIND v(q11) AT=1715n
.meas tran r15_q12 FIND v(q12) AT=1715n
.meas tran r15_q13 FIND v(q13) AT=1715n
.meas tran r15_q14 FIND v(q14) AT=1715n
.meas tran r15_q15 FIND v(q15) AT=1715n
.meas tran correct_bits_part0 param='(r0_q0 > vdd/2 ? 1 : 0) + (r0_q1 > vdd/2 ? 1 : 0) + (r0_q2 > vdd/2 ? 1 : 0) + (r0_q3 > vdd/2 ? 1 : 0) + (r0_q4 < vdd/2 ? 1 : 0) + (r0_q5 < vdd/2 ? 1 : 0) + (r0_q6 < vdd/2 ? 1 : 0) + (r0_q7 < vdd/2 ? 1 : 0) + (r0_q8 > vdd/2 ? 1 : 0) + (r0_q9 > vdd/2 ? 1 : 0) + (r0_q10 > vdd/2 ? 1 : 0) + (r0_q11 > vdd/2 ? 1 : 0) + (r0_q12 < vdd/2 ? 1 : 0) + (r0_q13 < vdd/2 ? 1 : 0) + (r0_q14 < vdd/2 ? 1 : 0) + (r0_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part1 param='(r1_q0 < vdd/2 ? 1 : 0) + (r1_q1 > vdd/2 ? 1 : 0) + (r1_q2 > vdd/2 ? 1 : 0) + (r1_q3 > vdd/2 ? 1 : 0) + (r1_q4 > vdd/2 ? 1 : 0) + (r1_q5 < vdd/2 ? 1 : 0) + (r1_q6 < vdd/2 ? 1 : 0) + (r1_q7 < vdd/2 ? 1 : 0) + (r1_q8 < vdd/2 ? 1 : 0) + (r1_q9 > vdd/2 ? 1 : 0) + (r1_q10 > vdd/2 ? 1 : 0) + (r1_q11 > vdd/2 ? 1 : 0) + (r1_q12 > vdd/2 ? 1 : 0) + (r1_q13 < vdd/2 ? 1 : 0) + (r1_q14 < vdd/2 ? 1 : 0) + (r1_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part2 param='(r2_q0 > vdd/2 ? 1 : 0) + (r2_q1 < vdd/2 ? 1 : 0) + (r2_q2 > vdd/2 ? 1 : 0) + (r2_q3 > vdd/2 ? 1 : 0) + (r2_q4 < vdd/2 ? 1 : 0) + (r2_q5 > vdd/2 ? 1 : 0) + (r2_q6 < vdd/2 ? 1 : 0) + (r2_q7 < vdd/2 ? 1 : 0) + (r2_q8 > vdd/2 ? 1 : 0) + (r2_q9 < vdd/2 ? 1 : 0) + (r2_q10 > vdd/2 ? 1 : 0) + (r2_q11 > vdd/2 ? 1 : 0) + (r2_q12 < vdd/2 ? 1 : 0) + (r2_q13 > vdd/2 ? 1 : 0) + (r2_q14 < vdd/2 ? 1 : 0) + (r2_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part3 param='(r3_q0 < vdd/2 ? 1 : 0) + (r3_q1 < vdd/2 ? 1 : 0) + (r3_q2 > vdd/2 ? 1 : 0) + (r3_q3 > vdd/2 ? 1 : 0) + (r3_q4 > vdd/2 ? 1 : 0) + (r3_q5 > vdd/2 ? 1 : 0) + (r3_q6 < vdd/2 ? 1 : 0) + (r3_q7 < vdd/2 ? 1 : 0) + (r3_q8 < vdd/2 ? 1 : 0) + (r3_q9 < vdd/2 ? 1 : 0) + (r3_q10 > vdd/2 ? 1 : 0) + (r3_q11 > vdd/2 ? 1 : 0) + (r3_q12 > vdd/2 ? 1 : 0) + (r3_q13 > vdd/2 ? 1 : 0) + (r3_q14 < vdd/2 ? 1 : 0) + (r3_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part4 param='(r4_q0 > vdd/2 ? 1 : 0) + (r4_q1 > vdd/2 ? 1 : 0) + (r4_q2 < vdd/2 ? 1 : 0) + (r4_q3 > vdd/2 ? 1 : 0) + (r4_q4 < vdd/2 ? 1 : 0) + (r4_q5 < vdd/2 ? 1 : 0) + (r4_q6 > vdd/2 ? 1 : 0) + (r4_q7 < vdd/2 ? 1 : 0) + (r4_q8 > vdd/2 ? 1 : 0) + (r4_q9 > vdd/2 ? 1 : 0) + (r4_q10 < vdd/2 ? 1 : 0) + (r4_q11 > vdd/2 ? 1 : 0) + (r4_q12 < vdd/2 ? 1 : 0) + (r4_q13 < vdd/2 ? 1 : 0) + (r4_q14 > vdd/2 ? 1 : 0) + (r4_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part5 param='(r5_q0 < vdd/2 ? 1 : 0) + (r5_q1 > vdd/2 ? 1 : 0) + (r5_q2 < vdd/2 ? 1 : 0) + (r5_q3 > vdd/2 ? 1 : 0) + (r5_q4 > vdd/2 ? 1 : 0) + (r5_q5 < vdd/2 ? 1 : 0) + (r5_q6 > vdd/2 ? 1 : 0) + (r5_q7 < vdd/2 ? 1 : 0) + (r5_q8 < vdd/2 ? 1 : 0) + (r5_q9 > vdd/2 ? 1 : 0) + (r5_q10 < vdd/2 ? 1 : 0) + (r5_q11 > vdd/2 ? 1 : 0) + (r5_q12 > vdd/2 ? 1 : 0) + (r5_q13 < vdd/2 ? 1 : 0) + (r5_q14 > vdd/2 ? 1 : 0) + (r5_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part6 param='(r6_q0 > vdd/2 ? 1 : 0) + (r6_q1 < vdd/2 ? 1 : 0) + (r6_q2 < vdd/2 ? 1 : 0) + (r6_q3 > vdd/2 ? 1 : 0) + (r6_q4 < vdd/2 ? 1 : 0) + (r6_q5 > vdd/2 ? 1 : 0) + (r6_q6 > vdd/2 ? 1 : 0) + (r6_q7 < vdd/2 ? 1 : 0) + (r6_q8 > vdd/2 ? 1 : 0) + (r6_q9 < vdd/2 ? 1 : 0) + (r6_q10 < vdd/2 ? 1 : 0) + (r6_q11 > vdd/2 ? 1 : 0) + (r6_q12 < vdd/2 ? 1 : 0) + (r6_q13 > vdd/2 ? 1 : 0) + (r6_q14 > vdd/2 ? 1 : 0) + (r6_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part7 param='(r7_q0 < vdd/2 ? 1 : 0) + (r7_q1 < vdd/2 ? 1 : 0) + (r7_q2 < vdd/2 ? 1 : 0) + (r7_q3 > vdd/2 ? 1 : 0) + (r7_q4 > vdd/2 ? 1 : 0) + (r7_q5 > vdd/2 ? 1 : 0) + (r7_q6 > vdd/2 ? 1 : 0) + (r7_q7 < vdd/2 ? 1 : 0) + (r7_q8 < vdd/2 ? 1 : 0) + (r7_q9 < vdd/2 ? 1 : 0) + (r7_q10 < vdd/2 ? 1 : 0) + (r7_q11 > vdd/2 ? 1 : 0) + (r7_q12 > vdd/2 ? 1 : 0) + (r7_q13 > vdd/2 ? 1 : 0) + (r7_q14 > vdd/2 ? 1 : 0) + (r7_q15 < vdd/2 ? 1 : 0)'
.meas tran correct_bits_part8 param='(r8_q0 > vdd/2 ? 1 : 0) + (r8_q1 > vdd/2 ? 1 : 0) + (r8_q2 > vdd/2 ? 1 : 0) + (r8_q3 < vdd/2 ? 1 : 0) + (r8_q4 < vdd/2 ? 1 : 0) + (r8_q5 < vdd/2 ? 1 : 0) + (r8_q6 < vdd/2 ? 1 : 0) + (r8_q7 > vdd/2 ? 1 : 0) + (r8_q8 > vdd/2 ? 1 : 0) + (r8_q9 > vdd/2 ? 1 : 0) + (r8_q10 > vdd/2 ? 1 : 0) + (r8_q11 < vdd/2 ? 1 : 0) + (r8_q12 < vdd/2 ? 1 : 0) + (r8_q13 < vdd/2 ? 1 : 0) + (r8_q14 < vdd/2 ? 1 : 0) + (r8_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part9 param='(r9_q0 < vdd/2 ? 1 : 0) + (r9_q1 > vdd/2 ? 1 : 0) + (r9_q2 > vdd/2 ? 1 : 0) + (r9_q3 < vdd/2 ? 1 : 0) + (r9_q4 > vdd/2 ? 1 : 0) + (r9_q5 < vdd/2 ? 1 : 0) + (r9_q6 < vdd/2 ? 1 : 0) + (r9_q7 > vdd/2 ? 1 : 0) + (r9_q8 < vdd/2 ? 1 : 0) + (r9_q9 > vdd/2 ? 1 : 0) + (r9_q10 > vdd/2 ? 1 : 0) + (r9_q11 < vdd/2 ? 1 : 0) + (r9_q12 > vdd/2 ? 1 : 0) + (r9_q13 < vdd/2 ? 1 : 0) + (r9_q14 < vdd/2 ? 1 : 0) + (r9_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part10 param='(r10_q0 > vdd/2 ? 1 : 0) + (r10_q1 < vdd/2 ? 1 : 0) + (r10_q2 > vdd/2 ? 1 : 0) + (r10_q3 < vdd/2 ? 1 : 0) + (r10_q4 < vdd/2 ? 1 : 0) + (r10_q5 > vdd/2 ? 1 : 0) + (r10_q6 < vdd/2 ? 1 : 0) + (r10_q7 > vdd/2 ? 1 : 0) + (r10_q8 > vdd/2 ? 1 : 0) + (r10_q9 < vdd/2 ? 1 : 0) + (r10_q10 > vdd/2 ? 1 : 0) + (r10_q11 < vdd/2 ? 1 : 0) + (r10_q12 < vdd/2 ? 1 : 0) + (r10_q13 > vdd/2 ? 1 : 0) + (r10_q14 < vdd/2 ? 1 : 0) + (r10_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part11 param='(r11_q0 < vdd/2 ? 1 : 0) + (r11_q1 < vdd/2 ? 1 : 0) + (r11_q2 > vdd/2 ? 1 : 0) + (r11_q3 < vdd/2 ? 1 : 0) + (r11_q4 > vdd/2 ? 1 : 0) + (r11_q5 > vdd/2 ? 1 : 0) + (r11_q6 < vdd/2 ? 1 : 0) + (r11_q7 > vdd/2 ? 1 : 0) + (r11_q8 < vdd/2 ? 1 : 0) + (r11_q9 < vdd/2 ? 1 : 0) + (r11_q10 > vdd/2 ? 1 : 0) + (r11_q11 < vdd/2 ? 1 : 0) + (r11_q12 > vdd/2 ? 1 : 0) + (r11_q13 > vdd/2 ? 1 : 0) + (r11_q14 < vdd/2 ? 1 : 0) + (r11_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part12 param='(r12_q0 > vdd/2 ? 1 : 0) + (r12_q1 > vdd/2 ? 1 : 0) + (r12_q2 < vdd/2 ? 1 : 0) + (r12_q3 < vdd/2 ? 1 : 0) + (r12_q4 < vdd/2 ? 1 : 0) + (r12_q5 < vdd/2 ? 1 : 0) + (r12_q6 > vdd/2 ? 1 : 0) + (r12_q7 > vdd/2 ? 1 : 0) + (r12_q8 > vdd/2 ? 1 : 0) + (r12_q9 > vdd/2 ? 1 : 0) + (r12_q10 < vdd/2 ? 1 : 0) + (r12_q11 < vdd/2 ? 1 : 0) + (r12_q12 < vdd/2 ? 1 : 0) + (r12_q13 < vdd/2 ? 1 : 0) + (r12_q14 > vdd/2 ? 1 : 0) + (r12_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part13 param='(r13_q0 < vdd/2 ? 1 : 0) + (r13_q1 > vdd/2 ? 1 : 0) + (r13_q2 < vdd/2 ? 1 : 0) + (r13_q3 < vdd/2 ? 1 : 0) + (r13_q4 > vdd/2 ? 1 : 0) + (r13_q5 < vdd/2 ? 1 : 0) + (r13_q6 > vdd/2 ? 1 : 0) + (r13_q7 > vdd/2 ? 1 : 0) + (r13_q8 < vdd/2 ? 1 : 0) + (r13_q9 > vdd/2 ? 1 : 0) + (r13_q10 < vdd/2 ? 1 : 0) + (r13_q11 < vdd/2 ? 1 : 0) + (r13_q12 > vdd/2 ? 1 : 0) + (r13_q13 < vdd/2 ? 1 : 0) + (r13_q14 > vdd/2 ? 1 : 0) + (r13_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part14 param='(r14_q0 > vdd/2 ? 1 : 0) + (r14_q1 < vdd/2 ? 1 : 0) + (r14_q2 < vdd/2 ? 1 : 0) + (r14_q3 < vdd/2 ? 1 : 0) + (r14_q4 < vdd/2 ? 1 : 0) + (r14_q5 > vdd/2 ? 1 : 0) + (r14_q6 > vdd/2 ? 1 : 0) + (r14_q7 > vdd/2 ? 1 : 0) + (r14_q8 > vdd/2 ? 1 : 0) + (r14_q9 < vdd/2 ? 1 : 0) + (r14_q10 < vdd/2 ? 1 : 0) + (r14_q11 < vdd/2 ? 1 : 0) + (r14_q12 < vdd/2 ? 1 : 0) + (r14_q13 > vdd/2 ? 1 : 0) + (r14_q14 > vdd/2 ? 1 : 0) + (r14_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits_part15 param='(r15_q0 < vdd/2 ? 1 : 0) + (r15_q1 < vdd/2 ? 1 : 0) + (r15_q2 < vdd/2 ? 1 : 0) + (r15_q3 < vdd/2 ? 1 : 0) + (r15_q4 > vdd/2 ? 1 : 0) + (r15_q5 > vdd/2 ? 1 : 0) + (r15_q6 > vdd/2 ? 1 : 0) + (r15_q7 > vdd/2 ? 1 : 0) + (r15_q8 < vdd/2 ? 1 : 0) + (r15_q9 < vdd/2 ? 1 : 0) + (r15_q10 < vdd/2 ? 1 : 0) + (r15_q11 < vdd/2 ? 1 : 0) + (r15_q12 > vdd/2 ? 1 : 0) + (r15_q13 > vdd/2 ? 1 : 0) + (r15_q14 > vdd/2 ? 1 : 0) + (r15_q15 > vdd/2 ? 1 : 0)'
.meas tran correct_bits param='correct_bits_part0 + correct_bits_part1 + correct_bits_part2 + correct_bits_part3 + correct_bits_part4 + correct_bits_part5 + correct_bits_part6 + correct_bits_part7 + correct_bits_part8 + correct_bits_part9 + correct_bits_part10 + correct_bits_part11 + correct_bits_part12 + correct_bits_part13 + correct_bits_part14 + correct_bits_part15'

* asleep in reset: access disabled, header off, clamps on
.ic v(xdut.awake_b)={vdd} v(xdut.released_b)={vdd} v(xdut.accepted_b)={vdd} v(xdut.idle)={vdd}
.ic v(xdut.hdr_n_seq)={vdd} v(xdut.hdr_on)=0 v(xdut.hdr_off)={vdd} v(xdut.hdr_b)=0 v(xdut.hdr_n)={vdd}
.ic v(xdut.clamp_seq)={vdd} v(xdut.clamp_b)=0 v(xdut.clamp)={vdd}

.tran 1n 1716n uic
.end
