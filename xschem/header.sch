v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: power switch VDD -> VDDP, on while HDR_N low} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {hvt: 0.5 nA off at ff_hot for the whole 1000 um} 174 28 0 0 0.2 0.2 {layer=4}
T {1000 um: hvt gives only 1.2 uA/um at ss_cold, and VDDP must recharge within a few ns of a wake} 174 48 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=HDR_N}
N 160 0 260 0 {lab=VDD}
N 160 -30 160 -50 {lab=VDD}
N 160 30 160 50 {lab=VDDP}
C {devices/iopin.sym} -240 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 0 0 0 {name=p2 lab=VDDP}
C {devices/ipin.sym} -160 40 0 0 {name=p3 lab=HDR_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 0 0 0 {name=MHDR
L=0.15
W=1000
nf=200
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=HDR_N}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 50 0 1 {name=l4 sig_type=std_logic lab=VDDP}
