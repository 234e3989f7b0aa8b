v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap: MOS capacitor from VDDP to VSS} -260 -200 0 0 0.5 0.5 {}
T {ports in .subckt order} -260 -110 0 0 0.25 0.25 {layer=8}
T {thin oxide for the most fF per um2; 160 um2, about 1.1 pF near VDD} 174 28 0 0 0.2 0.2 {layer=4}
T {L=4: channel RC stays far below an edge} 174 48 0 0 0.2 0.2 {layer=4}
N 120 0 100 0 {lab=VDDP}
N 160 0 260 0 {lab=VSS}
N 160 -30 160 -50 {lab=VSS}
N 160 30 160 50 {lab=VSS}
C {devices/iopin.sym} -240 -40 0 0 {name=p1 lab=VDDP}
C {devices/iopin.sym} -240 0 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MCAP
L=4
W=40
nf=8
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
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 50 0 1 {name=l4 sig_type=std_logic lab=VSS}
