v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_reg: C2MOS master-slave flop, Q = SO at CK rise, CKB shared by the data path half} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {CKB is CK inverted once for eight registers and lags CK. Clocked inverters} -260 900 0 0 0.2 0.2 {layer=4}
T {stay correct through the lag: while both phases are low only pull-ups are on,} -260 920 0 0 0.2 0.2 {layer=4}
T {and while both are high only pull-downs, so nothing passes two stages.} -260 940 0 0 0.2 0.2 {layer=4}
T {The pull-up keepers are ratioed and the pull-down keepers clocked, because} -260 960 0 0 0.2 0.2 {layer=4}
T {a stack of two PMOS at 1.1 V could not overpower a plain keeper NMOS.} -260 980 0 0 0.2 0.2 {layer=4}
T {master in, SO pull-up, 2x for the stack} 174 28 0 0 0.2 0.2 {layer=4}
T {master in, SO pull-down, min} 174 188 0 0 0.2 0.2 {layer=4}
T {master in, open while CK low, min} 614 28 0 0 0.2 0.2 {layer=4}
T {master in, open while CKB high, min} 614 188 0 0 0.2 0.2 {layer=4}
T {master inv, min: drives the keeper only} 1054 28 0 0 0.2 0.2 {layer=4}
T {master inv, min} 1054 188 0 0 0.2 0.2 {layer=4}
T {master keeper up, L=0.5, loses to the N stack} 1494 28 0 0 0.2 0.2 {layer=4}
T {master keeper down, on CK high, min} 1494 188 0 0 0.2 0.2 {layer=4}
T {master keeper down, min} 1934 188 0 0 0.2 0.2 {layer=4}
T {slave in, MB pull-up, 3x for CK to Q} 174 468 0 0 0.2 0.2 {layer=4}
T {slave in, MB pull-down, min} 174 628 0 0 0.2 0.2 {layer=4}
T {slave in, open while CKB low, 2x for CK to Q} 614 468 0 0 0.2 0.2 {layer=4}
T {slave in, open while CK high, min} 614 628 0 0 0.2 0.2 {layer=4}
T {slave inv, 2:1 P:N, drives q_iso} 1054 468 0 0 0.2 0.2 {layer=4}
T {slave inv} 1054 628 0 0 0.2 0.2 {layer=4}
T {slave keeper up, L=0.5, loses to the N stack} 1494 468 0 0 0.2 0.2 {layer=4}
T {slave keeper down, on CKB high, min} 1494 628 0 0 0.2 0.2 {layer=4}
T {slave keeper down, min} 1934 628 0 0 0.2 0.2 {layer=4}
T {output inv, min: Q has no load in the macro} 174 908 0 0 0.2 0.2 {layer=4}
T {output inv} 174 1068 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=SO}
N 160 0 260 0 {lab=VDDP}
N 160 -30 160 -50 {lab=VDDP}
N 160 30 160 50 {lab=master_up}
N 120 160 100 160 {lab=SO}
N 160 160 260 160 {lab=VSS}
N 160 130 160 110 {lab=master_down}
N 160 190 160 210 {lab=VSS}
N 560 0 540 0 {lab=CK}
N 600 0 700 0 {lab=VDDP}
N 600 -30 600 -50 {lab=master_up}
N 600 30 600 50 {lab=MB}
N 560 160 540 160 {lab=CKB}
N 600 160 700 160 {lab=VSS}
N 600 130 600 110 {lab=MB}
N 600 190 600 210 {lab=master_down}
N 1000 0 980 0 {lab=MB}
N 1040 0 1140 0 {lab=VDDP}
N 1040 -30 1040 -50 {lab=VDDP}
N 1040 30 1040 50 {lab=M}
N 1000 160 980 160 {lab=MB}
N 1040 160 1140 160 {lab=VSS}
N 1040 130 1040 110 {lab=M}
N 1040 190 1040 210 {lab=VSS}
N 1440 0 1420 0 {lab=M}
N 1480 0 1580 0 {lab=VDDP}
N 1480 -30 1480 -50 {lab=VDDP}
N 1480 30 1480 50 {lab=MB}
N 1440 160 1420 160 {lab=CK}
N 1480 160 1580 160 {lab=VSS}
N 1480 130 1480 110 {lab=MB}
N 1480 190 1480 210 {lab=master_hold}
N 1880 160 1860 160 {lab=M}
N 1920 160 2020 160 {lab=VSS}
N 1920 130 1920 110 {lab=master_hold}
N 1920 190 1920 210 {lab=VSS}
N 120 440 100 440 {lab=MB}
N 160 440 260 440 {lab=VDDP}
N 160 410 160 390 {lab=VDDP}
N 160 470 160 490 {lab=slave_up}
N 120 600 100 600 {lab=MB}
N 160 600 260 600 {lab=VSS}
N 160 570 160 550 {lab=slave_down}
N 160 630 160 650 {lab=VSS}
N 560 440 540 440 {lab=CKB}
N 600 440 700 440 {lab=VDDP}
N 600 410 600 390 {lab=slave_up}
N 600 470 600 490 {lab=S}
N 560 600 540 600 {lab=CK}
N 600 600 700 600 {lab=VSS}
N 600 570 600 550 {lab=S}
N 600 630 600 650 {lab=slave_down}
N 1000 440 980 440 {lab=S}
N 1040 440 1140 440 {lab=VDDP}
N 1040 410 1040 390 {lab=VDDP}
N 1040 470 1040 490 {lab=QB}
N 1000 600 980 600 {lab=S}
N 1040 600 1140 600 {lab=VSS}
N 1040 570 1040 550 {lab=QB}
N 1040 630 1040 650 {lab=VSS}
N 1440 440 1420 440 {lab=QB}
N 1480 440 1580 440 {lab=VDDP}
N 1480 410 1480 390 {lab=VDDP}
N 1480 470 1480 490 {lab=S}
N 1440 600 1420 600 {lab=CKB}
N 1480 600 1580 600 {lab=VSS}
N 1480 570 1480 550 {lab=S}
N 1480 630 1480 650 {lab=slave_hold}
N 1880 600 1860 600 {lab=QB}
N 1920 600 2020 600 {lab=VSS}
N 1920 570 1920 550 {lab=slave_hold}
N 1920 630 1920 650 {lab=VSS}
N 120 880 100 880 {lab=QB}
N 160 880 260 880 {lab=VDDP}
N 160 850 160 830 {lab=VDDP}
N 160 910 160 930 {lab=Q}
N 120 1040 100 1040 {lab=QB}
N 160 1040 260 1040 {lab=VSS}
N 160 1010 160 990 {lab=Q}
N 160 1070 160 1090 {lab=VSS}
C {devices/ipin.sym} -160 -40 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -160 0 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -160 40 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -240 80 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -240 120 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -240 160 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} -240 200 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MPM1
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
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 50 0 1 {name=l4 sig_type=std_logic lab=master_up}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 0 0 {name=MNM1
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
C {devices/lab_pin.sym} 100 160 0 0 {name=l5 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 260 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 110 0 1 {name=l7 sig_type=std_logic lab=master_down}
C {devices/lab_pin.sym} 160 210 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MPM2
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
C {devices/lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 700 0 0 1 {name=l10 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l11 sig_type=std_logic lab=master_up}
C {devices/lab_pin.sym} 600 50 0 1 {name=l12 sig_type=std_logic lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=MNM2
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
C {devices/lab_pin.sym} 600 110 0 1 {name=l15 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 600 210 0 1 {name=l16 sig_type=std_logic lab=master_down}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPMI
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
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l18 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l19 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l20 sig_type=std_logic lab=M}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=MNMI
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
C {devices/lab_pin.sym} 980 160 0 0 {name=l21 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1140 160 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l23 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MPMK
L=0.5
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
C {devices/lab_pin.sym} 1420 0 0 0 {name=l25 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l26 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l27 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l28 sig_type=std_logic lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MNMK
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
C {devices/lab_pin.sym} 1420 160 0 0 {name=l29 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l31 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1480 210 0 1 {name=l32 sig_type=std_logic lab=master_hold}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MNMK2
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
C {devices/lab_pin.sym} 1860 160 0 0 {name=l33 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l35 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 440 0 0 {name=MPS1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 100 440 0 0 {name=l37 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 260 440 0 1 {name=l38 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 390 0 1 {name=l39 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 490 0 1 {name=l40 sig_type=std_logic lab=slave_up}
C {sky130_fd_pr/nfet_01v8.sym} 140 600 0 0 {name=MNS1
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
C {devices/lab_pin.sym} 100 600 0 0 {name=l41 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 260 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 550 0 1 {name=l43 sig_type=std_logic lab=slave_down}
C {devices/lab_pin.sym} 160 650 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 440 0 0 {name=MPS2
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
C {devices/lab_pin.sym} 540 440 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 700 440 0 1 {name=l46 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 390 0 1 {name=l47 sig_type=std_logic lab=slave_up}
C {devices/lab_pin.sym} 600 490 0 1 {name=l48 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=MNS2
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
C {devices/lab_pin.sym} 540 600 0 0 {name=l49 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 700 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 550 0 1 {name=l51 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 600 650 0 1 {name=l52 sig_type=std_logic lab=slave_down}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=MPSI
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
C {devices/lab_pin.sym} 980 440 0 0 {name=l53 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l54 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l55 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l56 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1020 600 0 0 {name=MNSI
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
C {devices/lab_pin.sym} 980 600 0 0 {name=l57 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l59 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1040 650 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 440 0 0 {name=MPSK
L=0.5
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
C {devices/lab_pin.sym} 1420 440 0 0 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l62 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l63 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l64 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MNSK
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
C {devices/lab_pin.sym} 1420 600 0 0 {name=l65 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l67 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 650 0 1 {name=l68 sig_type=std_logic lab=slave_hold}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MNSK2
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
C {devices/lab_pin.sym} 1860 600 0 0 {name=l69 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l71 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 880 0 0 {name=MPQ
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
C {devices/lab_pin.sym} 100 880 0 0 {name=l73 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 260 880 0 1 {name=l74 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 830 0 1 {name=l75 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 930 0 1 {name=l76 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 140 1040 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 100 1040 0 0 {name=l77 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 260 1040 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 990 0 1 {name=l79 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 160 1090 0 1 {name=l80 sig_type=std_logic lab=VSS}
