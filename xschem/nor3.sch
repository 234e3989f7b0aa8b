v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor3: Y = not(A or B or C), A nearest the output} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {series P, 3x min: its rise is not timed} 174 28 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=C}
N 160 0 260 0 {lab=VDDP}
N 160 -30 160 -50 {lab=VDDP}
N 160 30 160 50 {lab=MID_P2}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MPC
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
C {devices/lab_pin.sym} 100 0 0 0 {name=lMPCg sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 260 0 0 1 {name=lMPCb sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 -50 0 1 {name=lMPCt sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 50 0 1 {name=lMPCs sig_type=std_logic lab=MID_P2}
T {series P, 3x min: its rise is not timed} 614 28 0 0 0.2 0.2 {layer=4}
N 560 0 540 0 {lab=B}
N 600 0 700 0 {lab=VDDP}
N 600 -30 600 -50 {lab=MID_P2}
N 600 30 600 50 {lab=MID_P1}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MPB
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
C {devices/lab_pin.sym} 540 0 0 0 {name=lMPBg sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 0 0 1 {name=lMPBb sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 -50 0 1 {name=lMPBt sig_type=std_logic lab=MID_P2}
C {devices/lab_pin.sym} 600 50 0 1 {name=lMPBs sig_type=std_logic lab=MID_P1}
T {series P, 3x min: its rise is not timed} 1054 28 0 0 0.2 0.2 {layer=4}
N 1000 0 980 0 {lab=A}
N 1040 0 1140 0 {lab=VDDP}
N 1040 -30 1040 -50 {lab=MID_P1}
N 1040 30 1040 50 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPA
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
C {devices/lab_pin.sym} 980 0 0 0 {name=lMPAg sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1140 0 0 1 {name=lMPAb sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=lMPAt sig_type=std_logic lab=MID_P1}
C {devices/lab_pin.sym} 1040 50 0 1 {name=lMPAs sig_type=std_logic lab=Y}
T {parallel N, 2x min: the timed fall} 174 228 0 0 0.2 0.2 {layer=4}
N 120 200 100 200 {lab=A}
N 160 200 260 200 {lab=VSS}
N 160 170 160 150 {lab=Y}
N 160 230 160 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=MNA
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
C {devices/lab_pin.sym} 100 200 0 0 {name=lMNAg sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 200 0 1 {name=lMNAb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 150 0 1 {name=lMNAt sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 160 250 0 1 {name=lMNAs sig_type=std_logic lab=VSS}
T {parallel N, 2x min: the timed fall} 614 228 0 0 0.2 0.2 {layer=4}
N 560 200 540 200 {lab=B}
N 600 200 700 200 {lab=VSS}
N 600 170 600 150 {lab=Y}
N 600 230 600 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=MNB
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
C {devices/lab_pin.sym} 540 200 0 0 {name=lMNBg sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 200 0 1 {name=lMNBb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 150 0 1 {name=lMNBt sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 600 250 0 1 {name=lMNBs sig_type=std_logic lab=VSS}
T {parallel N, 2x min: the timed fall} 1054 228 0 0 0.2 0.2 {layer=4}
N 1000 200 980 200 {lab=C}
N 1040 200 1140 200 {lab=VSS}
N 1040 170 1040 150 {lab=Y}
N 1040 230 1040 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=MNC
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
C {devices/lab_pin.sym} 980 200 0 0 {name=lMNCg sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1140 200 0 1 {name=lMNCb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 150 0 1 {name=lMNCt sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1040 250 0 1 {name=lMNCs sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -160 -40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -160 40 0 0 {name=p3 lab=C}
C {devices/opin.sym} -240 80 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -240 120 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -240 160 0 0 {name=p6 lab=VSS}
