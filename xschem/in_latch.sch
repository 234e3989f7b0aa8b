v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_latch: transparent while CK low, Q follows D; holds while CK high} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {clock inv, min} 174 28 0 0 0.2 0.2 {layer=4}
T {clock inv, min} 174 188 0 0 0.2 0.2 {layer=4}
T {input TG, on CK low, passes DB} 614 28 0 0 0.2 0.2 {layer=4}
T {input TG, on CK low} 614 188 0 0 0.2 0.2 {layer=4}
T {inv N->Q, 2:1 P:N} 1054 28 0 0 0.2 0.2 {layer=4}
T {inv N->Q} 1054 188 0 0 0.2 0.2 {layer=4}
T {inv Q->QB, 2:1 P:N} 1494 28 0 0 0.2 0.2 {layer=4}
T {inv Q->QB} 1494 188 0 0 0.2 0.2 {layer=4}
T {feedback TG, on CK high} 1934 28 0 0 0.2 0.2 {layer=4}
T {feedback TG, on CK high} 1934 188 0 0 0.2 0.2 {layer=4}
T {D lands on gates only: with VDDP off in sleep, a pin held high} 174 308 0 0 0.2 0.2 {layer=4}
T {would forward-bias the TG's n-well junction and back-power VDDP} 174 328 0 0 0.2 0.2 {layer=4}
T {input inv, min: it loads only the pin and drives one TG} 174 348 0 0 0.2 0.2 {layer=4}
T {input inv, min} 174 588 0 0 0.2 0.2 {layer=4}
N 120 400 100 400 {lab=D}
N 160 400 260 400 {lab=VDDP}
N 160 370 160 350 {lab=VDDP}
N 160 430 160 480 {lab=DB}
N 160 480 160 530 {lab=DB}
N 120 560 100 560 {lab=D}
N 160 560 260 560 {lab=VSS}
N 160 590 160 610 {lab=VSS}
N 120 0 100 0 {lab=CK}
N 160 0 260 0 {lab=VDDP}
N 160 -30 160 -50 {lab=VDDP}
N 160 30 160 80 {lab=CKB}
N 160 80 160 130 {lab=CKB}
N 120 160 100 160 {lab=CK}
N 160 160 260 160 {lab=VSS}
N 160 190 160 210 {lab=VSS}
N 560 0 540 0 {lab=CK}
N 600 0 700 0 {lab=VDDP}
N 600 -30 600 -50 {lab=DB}
N 600 30 600 50 {lab=N}
N 560 160 540 160 {lab=CKB}
N 600 160 700 160 {lab=VSS}
N 600 130 600 110 {lab=DB}
N 600 190 600 210 {lab=N}
N 1000 0 980 0 {lab=N}
N 1040 0 1140 0 {lab=VDDP}
N 1040 -30 1040 -50 {lab=VDDP}
N 1040 30 1040 80 {lab=Q}
N 1040 80 1040 130 {lab=Q}
N 1000 160 980 160 {lab=N}
N 1040 160 1140 160 {lab=VSS}
N 1040 190 1040 210 {lab=VSS}
N 1440 0 1420 0 {lab=Q}
N 1480 0 1580 0 {lab=VDDP}
N 1480 -30 1480 -50 {lab=VDDP}
N 1480 30 1480 80 {lab=QB}
N 1480 80 1480 130 {lab=QB}
N 1440 160 1420 160 {lab=Q}
N 1480 160 1580 160 {lab=VSS}
N 1480 190 1480 210 {lab=VSS}
N 1880 0 1860 0 {lab=CKB}
N 1920 0 2020 0 {lab=VDDP}
N 1920 -30 1920 -50 {lab=QB}
N 1920 30 1920 50 {lab=N}
N 1880 160 1860 160 {lab=CK}
N 1920 160 2020 160 {lab=VSS}
N 1920 130 1920 110 {lab=QB}
N 1920 190 1920 210 {lab=N}
C {devices/ipin.sym} -160 -40 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -160 0 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -240 40 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -240 80 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -240 120 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -240 160 0 0 {name=p6 lab=VSS}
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
C {devices/lab_pin.sym} 160 80 0 1 {name=l4 sig_type=std_logic lab=CKB}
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
C {devices/lab_pin.sym} 160 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MPT1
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
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 700 0 0 1 {name=l9 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l10 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 600 50 0 1 {name=l11 sig_type=std_logic lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=MNT1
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
C {devices/lab_pin.sym} 540 160 0 0 {name=l12 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 700 160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 110 0 1 {name=l14 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 600 210 0 1 {name=l15 sig_type=std_logic lab=N}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPQ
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
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l17 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l18 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l19 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 980 160 0 0 {name=l20 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1140 160 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MPQB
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
C {devices/lab_pin.sym} 1420 0 0 0 {name=l23 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l24 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l25 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1480 80 0 1 {name=l26 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MNQB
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
C {devices/lab_pin.sym} 1420 160 0 0 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 210 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPT2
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
C {devices/lab_pin.sym} 1860 0 0 0 {name=l30 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l31 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l32 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l33 sig_type=std_logic lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MNT2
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
C {devices/lab_pin.sym} 1860 160 0 0 {name=l34 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l36 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l37 sig_type=std_logic lab=N}
C {sky130_fd_pr/pfet_01v8.sym} 140 400 0 0 {name=MPIN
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
C {devices/lab_pin.sym} 100 400 0 0 {name=l38 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 260 400 0 1 {name=l39 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 350 0 1 {name=l40 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 480 0 1 {name=l41 sig_type=std_logic lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 140 560 0 0 {name=MNIN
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
C {devices/lab_pin.sym} 100 560 0 0 {name=l42 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 260 560 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 610 0 1 {name=l44 sig_type=std_logic lab=VSS}
