v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell: 9T cell, 6T latch + decoupled 3T read port} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {M9 ties X to VSS in unselected cells, so M7 leaks the same current whatever Q is:} 60 -160 0 0 0.25 0.25 {layer=8}
T {Leakage equalization as in A 0.2V 16Kb 9T SRAM with Bitline Leakage Equalization and CAM-assisted Write Performance Boosting for Improving Energy Efficiency, Section II} 60 -135 0 0 0.25 0.25 {layer=8}
T {Read: RWL high, RWLB low; RBL discharges through M7-M8 when Q=1.} 60 -110 0 0 0.25 0.25 {layer=8}
T {1.00 um pass gate: write margin from VDDP at fs, 0 C} 174 28 0 0 0.2 0.2 {layer=4}
T {long pull-up, weak vs pass gate for write margin at fs, 0 C} 614 28 0 0 0.2 0.2 {layer=4}
T {min pull-down: read decoupled from latch} 614 188 0 0 0.2 0.2 {layer=4}
T {long pull-up, weak vs pass gate for write margin at fs, 0 C} 1054 28 0 0 0.2 0.2 {layer=4}
T {min pull-down: read decoupled from latch} 1054 188 0 0 0.2 0.2 {layer=4}
T {1.00 um pass gate: write margin from VDDP at fs, 0 C} 1494 28 0 0 0.2 0.2 {layer=4}
T {read access, lvt for read current} 174 468 0 0 0.2 0.2 {layer=4}
T {read driver gated by Q, lvt} 174 628 0 0 0.2 0.2 {layer=4}
T {holds X at VSS when unselected: RBL leak equalized} 614 468 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=WWL}
N 160 0 260 0 {lab=VSS}
N 160 -30 160 -50 {lab=WBL}
N 160 30 160 50 {lab=Q}
N 560 0 540 0 {lab=QB}
N 600 0 700 0 {lab=VDD}
N 600 -30 600 -50 {lab=VDD}
N 600 30 600 80 {lab=Q}
N 600 80 600 130 {lab=Q}
N 560 160 540 160 {lab=QB}
N 600 160 700 160 {lab=VSS}
N 600 190 600 210 {lab=VSS}
N 1000 0 980 0 {lab=Q}
N 1040 0 1140 0 {lab=VDD}
N 1040 -30 1040 -50 {lab=VDD}
N 1040 30 1040 80 {lab=QB}
N 1040 80 1040 130 {lab=QB}
N 1000 160 980 160 {lab=Q}
N 1040 160 1140 160 {lab=VSS}
N 1040 190 1040 210 {lab=VSS}
N 1440 0 1420 0 {lab=WWL}
N 1480 0 1580 0 {lab=VSS}
N 1480 -30 1480 -50 {lab=WBLB}
N 1480 30 1480 50 {lab=QB}
N 120 440 100 440 {lab=RWL}
N 160 440 260 440 {lab=VSS}
N 160 410 160 390 {lab=RBL}
N 160 470 160 520 {lab=X}
N 160 520 160 570 {lab=X}
N 120 600 100 600 {lab=Q}
N 160 600 260 600 {lab=VSS}
N 160 630 160 650 {lab=VSS}
N 560 440 540 440 {lab=RWLB}
N 600 440 700 440 {lab=VSS}
N 600 410 600 390 {lab=X}
N 600 470 600 490 {lab=VSS}
C {devices/ipin.sym} -160 -40 0 0 {name=p1 lab=WWL}
C {devices/ipin.sym} -160 0 0 0 {name=p2 lab=RWL}
C {devices/ipin.sym} -160 40 0 0 {name=p3 lab=RWLB}
C {devices/iopin.sym} -240 80 0 0 {name=p4 lab=WBL}
C {devices/iopin.sym} -240 120 0 0 {name=p5 lab=WBLB}
C {devices/iopin.sym} -240 160 0 0 {name=p6 lab=RBL}
C {devices/iopin.sym} -240 200 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -240 240 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=PGL
L=0.15
W=1.00
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 160 50 0 1 {name=l4 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=PUL
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 700 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 80 0 1 {name=l8 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=PDL
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 160 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 700 160 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 210 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=PUR
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l15 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=PDR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 160 0 0 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1140 160 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=PGR
L=0.15
W=1.00
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l21 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l22 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 440 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 100 440 0 0 {name=l23 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 260 440 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 390 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 160 520 0 1 {name=l26 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 600 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 100 600 0 0 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 260 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 650 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 440 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 440 0 0 {name=l30 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 700 440 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 390 0 1 {name=l32 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l33 sig_type=std_logic lab=VSS}
