v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aon_reg: positive-edge master-slave TG flop with asynchronous reset, Q = D at CK rise, Q low while RST_N is low} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {clock inv CKB, min} 174 28 0 0 0.2 0.2 {layer=4}
T {clock inv CKB, min} 174 188 0 0 0.2 0.2 {layer=4}
T {clock inv CKI, min} 614 28 0 0 0.2 0.2 {layer=4}
T {clock inv CKI, min} 614 188 0 0 0.2 0.2 {layer=4}
T {reset inv RST, min} 1054 28 0 0 0.2 0.2 {layer=4}
T {reset inv RST, min} 1054 188 0 0 0.2 0.2 {layer=4}
T {master TG in, on CK low} 1494 28 0 0 0.2 0.2 {layer=4}
T {master TG in, on CK low} 1494 188 0 0 0.2 0.2 {layer=4}
T {master nand, M} 1934 28 0 0 0.2 0.2 {layer=4}
T {master nand, M, stacked: 2x} 1934 188 0 0 0.2 0.2 {layer=4}
T {master nand, RST_N} 2374 28 0 0 0.2 0.2 {layer=4}
T {master nand, RST_N, stacked: 2x} 2374 188 0 0 0.2 0.2 {layer=4}
T {weak feedback, L=0.3} 174 468 0 0 0.2 0.2 {layer=4}
T {weak feedback, L=0.3} 174 628 0 0 0.2 0.2 {layer=4}
T {master keeper TG, on CK high} 614 468 0 0 0.2 0.2 {layer=4}
T {master keeper TG, on CK high} 614 628 0 0 0.2 0.2 {layer=4}
T {slave TG in, on CK high} 1054 468 0 0 0.2 0.2 {layer=4}
T {slave TG in, on CK high} 1054 628 0 0 0.2 0.2 {layer=4}
T {slave nor, S, stacked: 2x} 1494 468 0 0 0.2 0.2 {layer=4}
T {slave nor, S} 1494 628 0 0 0.2 0.2 {layer=4}
T {slave nor, RST, stacked: 2x} 1934 468 0 0 0.2 0.2 {layer=4}
T {slave nor, RST} 1934 628 0 0 0.2 0.2 {layer=4}
T {weak feedback, L=0.3} 2374 468 0 0 0.2 0.2 {layer=4}
T {weak feedback, L=0.3} 2374 628 0 0 0.2 0.2 {layer=4}
T {slave keeper TG, on CK low} 174 908 0 0 0.2 0.2 {layer=4}
T {slave keeper TG, on CK low} 174 1068 0 0 0.2 0.2 {layer=4}
T {output inv, 2:1 P:N} 614 908 0 0 0.2 0.2 {layer=4}
T {output inv} 614 1068 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=CK}
N 160 0 260 0 {lab=VDDP}
N 160 -30 160 -50 {lab=VDDP}
N 160 30 160 50 {lab=CKB}
N 120 160 100 160 {lab=CK}
N 160 160 260 160 {lab=VSS}
N 160 130 160 110 {lab=CKB}
N 160 190 160 210 {lab=VSS}
N 560 0 540 0 {lab=CKB}
N 600 0 700 0 {lab=VDDP}
N 600 -30 600 -50 {lab=VDDP}
N 600 30 600 50 {lab=CKI}
N 560 160 540 160 {lab=CKB}
N 600 160 700 160 {lab=VSS}
N 600 130 600 110 {lab=CKI}
N 600 190 600 210 {lab=VSS}
N 1000 0 980 0 {lab=RST_N}
N 1040 0 1140 0 {lab=VDDP}
N 1040 -30 1040 -50 {lab=VDDP}
N 1040 30 1040 50 {lab=RST}
N 1000 160 980 160 {lab=RST_N}
N 1040 160 1140 160 {lab=VSS}
N 1040 130 1040 110 {lab=RST}
N 1040 190 1040 210 {lab=VSS}
N 1440 0 1420 0 {lab=CKI}
N 1480 0 1580 0 {lab=VDDP}
N 1480 -30 1480 -50 {lab=D}
N 1480 30 1480 50 {lab=M}
N 1440 160 1420 160 {lab=CKB}
N 1480 160 1580 160 {lab=VSS}
N 1480 130 1480 110 {lab=D}
N 1480 190 1480 210 {lab=M}
N 1880 0 1860 0 {lab=M}
N 1920 0 2020 0 {lab=VDDP}
N 1920 -30 1920 -50 {lab=VDDP}
N 1920 30 1920 50 {lab=MB}
N 1880 160 1860 160 {lab=M}
N 1920 160 2020 160 {lab=VSS}
N 1920 130 1920 110 {lab=MB}
N 1920 190 1920 210 {lab=MN}
N 2320 0 2300 0 {lab=RST_N}
N 2360 0 2460 0 {lab=VDDP}
N 2360 -30 2360 -50 {lab=VDDP}
N 2360 30 2360 50 {lab=MB}
N 2320 160 2300 160 {lab=RST_N}
N 2360 160 2460 160 {lab=VSS}
N 2360 130 2360 110 {lab=MN}
N 2360 190 2360 210 {lab=VSS}
N 120 440 100 440 {lab=MB}
N 160 440 260 440 {lab=VDDP}
N 160 410 160 390 {lab=VDDP}
N 160 470 160 490 {lab=MF}
N 120 600 100 600 {lab=MB}
N 160 600 260 600 {lab=VSS}
N 160 570 160 550 {lab=MF}
N 160 630 160 650 {lab=VSS}
N 560 440 540 440 {lab=CKB}
N 600 440 700 440 {lab=VDDP}
N 600 410 600 390 {lab=MF}
N 600 470 600 490 {lab=M}
N 560 600 540 600 {lab=CKI}
N 600 600 700 600 {lab=VSS}
N 600 570 600 550 {lab=MF}
N 600 630 600 650 {lab=M}
N 1000 440 980 440 {lab=CKB}
N 1040 440 1140 440 {lab=VDDP}
N 1040 410 1040 390 {lab=MB}
N 1040 470 1040 490 {lab=S}
N 1000 600 980 600 {lab=CKI}
N 1040 600 1140 600 {lab=VSS}
N 1040 570 1040 550 {lab=MB}
N 1040 630 1040 650 {lab=S}
N 1440 440 1420 440 {lab=S}
N 1480 440 1580 440 {lab=VDDP}
N 1480 410 1480 390 {lab=VDDP}
N 1480 470 1480 490 {lab=QP}
N 1440 600 1420 600 {lab=S}
N 1480 600 1580 600 {lab=VSS}
N 1480 570 1480 550 {lab=Q}
N 1480 630 1480 650 {lab=VSS}
N 1880 440 1860 440 {lab=RST}
N 1920 440 2020 440 {lab=VDDP}
N 1920 410 1920 390 {lab=QP}
N 1920 470 1920 490 {lab=Q}
N 1880 600 1860 600 {lab=RST}
N 1920 600 2020 600 {lab=VSS}
N 1920 570 1920 550 {lab=Q}
N 1920 630 1920 650 {lab=VSS}
N 2320 440 2300 440 {lab=Q}
N 2360 440 2460 440 {lab=VDDP}
N 2360 410 2360 390 {lab=VDDP}
N 2360 470 2360 490 {lab=SF}
N 2320 600 2300 600 {lab=Q}
N 2360 600 2460 600 {lab=VSS}
N 2360 570 2360 550 {lab=SF}
N 2360 630 2360 650 {lab=VSS}
N 120 880 100 880 {lab=CKI}
N 160 880 260 880 {lab=VDDP}
N 160 850 160 830 {lab=SF}
N 160 910 160 930 {lab=S}
N 120 1040 100 1040 {lab=CKB}
N 160 1040 260 1040 {lab=VSS}
N 160 1010 160 990 {lab=SF}
N 160 1070 160 1090 {lab=S}
N 560 880 540 880 {lab=Q}
N 600 880 700 880 {lab=VDDP}
N 600 850 600 830 {lab=VDDP}
N 600 910 600 930 {lab=QB}
N 560 1040 540 1040 {lab=Q}
N 600 1040 700 1040 {lab=VSS}
N 600 1010 600 990 {lab=QB}
N 600 1070 600 1090 {lab=VSS}
C {devices/ipin.sym} -160 -80 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -160 -40 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=RST_N}
C {devices/opin.sym} -240 40 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -240 80 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -240 120 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} -240 160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MPCKB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 50 0 1 {name=l4 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 0 0 {name=MNCKB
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
C {devices/lab_pin.sym} 100 160 0 0 {name=l5 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 260 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 110 0 1 {name=l7 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 160 210 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MPCKI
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 700 0 0 1 {name=l10 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l11 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 50 0 1 {name=l12 sig_type=std_logic lab=CKI}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=MNCKI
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
C {devices/lab_pin.sym} 540 160 0 0 {name=l13 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 700 160 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 110 0 1 {name=l15 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 600 210 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPRST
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l18 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l19 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l20 sig_type=std_logic lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=MNRST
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
C {devices/lab_pin.sym} 980 160 0 0 {name=l21 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 1140 160 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l23 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MPT1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l25 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l26 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l27 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l28 sig_type=std_logic lab=M}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MNT1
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
C {devices/lab_pin.sym} 1420 160 0 0 {name=l29 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l31 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1480 210 0 1 {name=l32 sig_type=std_logic lab=M}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPM
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1860 0 0 0 {name=l33 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l34 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l35 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l36 sig_type=std_logic lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MNM
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1860 160 0 0 {name=l37 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l39 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l40 sig_type=std_logic lab=MN}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MPMR
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2300 0 0 0 {name=l41 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l42 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 2360 -50 0 1 {name=l43 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 2360 50 0 1 {name=l44 sig_type=std_logic lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 2340 160 0 0 {name=MNMR
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2300 160 0 0 {name=l45 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 110 0 1 {name=l47 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 2360 210 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 440 0 0 {name=MPMF
L=0.3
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
C {devices/lab_pin.sym} 100 440 0 0 {name=l49 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 260 440 0 1 {name=l50 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 390 0 1 {name=l51 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 490 0 1 {name=l52 sig_type=std_logic lab=MF}
C {sky130_fd_pr/nfet_01v8.sym} 140 600 0 0 {name=MNMF
L=0.3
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
C {devices/lab_pin.sym} 100 600 0 0 {name=l53 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 260 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 550 0 1 {name=l55 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 160 650 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 440 0 0 {name=MPT2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 440 0 0 {name=l57 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 700 440 0 1 {name=l58 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 390 0 1 {name=l59 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 600 490 0 1 {name=l60 sig_type=std_logic lab=M}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=MNT2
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
C {devices/lab_pin.sym} 540 600 0 0 {name=l61 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 700 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 550 0 1 {name=l63 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 600 650 0 1 {name=l64 sig_type=std_logic lab=M}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=MPT3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 440 0 0 {name=l65 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l66 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l67 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l68 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 1020 600 0 0 {name=MNT3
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
C {devices/lab_pin.sym} 980 600 0 0 {name=l69 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l71 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1040 650 0 1 {name=l72 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 1460 440 0 0 {name=MPS
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1420 440 0 0 {name=l73 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l74 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l75 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l76 sig_type=std_logic lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MNS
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
C {devices/lab_pin.sym} 1420 600 0 0 {name=l77 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l79 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 650 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 440 0 0 {name=MPSR
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1860 440 0 0 {name=l81 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l82 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l83 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l84 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MNSR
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
C {devices/lab_pin.sym} 1860 600 0 0 {name=l85 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l87 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 440 0 0 {name=MPSF
L=0.3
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
C {devices/lab_pin.sym} 2300 440 0 0 {name=l89 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2460 440 0 1 {name=l90 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 2360 390 0 1 {name=l91 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 2360 490 0 1 {name=l92 sig_type=std_logic lab=SF}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MNSF
L=0.3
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
C {devices/lab_pin.sym} 2300 600 0 0 {name=l93 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 550 0 1 {name=l95 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 2360 650 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 880 0 0 {name=MPT4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 880 0 0 {name=l97 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 260 880 0 1 {name=l98 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 830 0 1 {name=l99 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 160 930 0 1 {name=l100 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 140 1040 0 0 {name=MNT4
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
C {devices/lab_pin.sym} 100 1040 0 0 {name=l101 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 260 1040 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 990 0 1 {name=l103 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 160 1090 0 1 {name=l104 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 580 880 0 0 {name=MPQB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 540 880 0 0 {name=l105 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 700 880 0 1 {name=l106 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 830 0 1 {name=l107 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 930 0 1 {name=l108 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 580 1040 0 0 {name=MNQB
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
C {devices/lab_pin.sym} 540 1040 0 0 {name=l109 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 990 0 1 {name=l111 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 600 1090 0 1 {name=l112 sig_type=std_logic lab=VSS}
