v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair. Each drain takes its gate from the far end of the secondary.} -200 -260 0 0 0.4 0.4 {}
T {W 330u: 10% wider than the first cut, for a loop gain of 2 at ss_hot with the boost full} -200 140 0 0 0.3 0.3 {}
T {L 0.15u: least gate load on the secondary; 5 um fingers} -200 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=330
nf=66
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=330
nf=66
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -180 -200 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -180 -180 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} -180 -140 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -180 -120 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} -180 -100 0 0 {name=p6 lab=vss}
