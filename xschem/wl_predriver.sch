v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_predriver: Y = not A} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {1:1 P:N, fast fall} 174 28 0 0 0.2 0.2 {layer=4}
T {N as two fingers} 174 188 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=A}
N 160 0 260 0 {lab=VDDP}
N 160 -30 160 -50 {lab=VDDP}
N 160 30 160 80 {lab=Y}
N 160 80 160 130 {lab=Y}
N 120 160 100 160 {lab=A}
N 160 160 260 160 {lab=VSS}
N 160 190 160 210 {lab=VSS}
C {devices/ipin.sym} -160 -40 0 0 {name=p1 lab=A}
C {devices/opin.sym} -240 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -240 40 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -240 80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MP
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
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 160 80 0 1 {name=l4 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 0 0 {name=MN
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
C {devices/lab_pin.sym} 100 160 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
