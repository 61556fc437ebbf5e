v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inversion-mode varactors in an isolated p-well: body, source and drain on vtune, so C-V follows vvar - vtune alone} -380 -300 0 0 0.4 0.4 {}
T {C1 C2 4 x 30 x 30 um: about 7 pF, six times the varactor's largest capacitance so that most of the drain swing reaches the gate} -380 200 0 0 0.3 0.3 {}
T {R1 R2 about 20 kohm: 0.17 us with the gate node, far above the tank impedance at 2.4 GHz} -380 230 0 0 0.3 0.3 {}
T {M1 M2 315/0.5 um: 0.31 to 0.34 pF differential swing at a 0.45 V drive (cv bench); L 0.5 um keeps overlap small and Q above 100} -380 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lC1t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 0 30 0 0 {name=lC1b sig_type=std_logic lab=vgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lC2t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 300 30 0 0 {name=lC2b sig_type=std_logic lab=vgn}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=lR1p sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 0 230 0 0 {name=lR1m sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -20 200 0 0 {name=lR1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=lR2p sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 300 230 0 0 {name=lR2m sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 280 200 0 0 {name=lR2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1
L=0.5
W=315
nf=63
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
C {devices/lab_pin.sym} 20 370 0 0 {name=lM1d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM1g sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 430 0 0 {name=lM1s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 20 400 0 0 {name=lM1b sig_type=std_logic lab=vtune}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M2
L=0.5
W=315
nf=63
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
C {devices/lab_pin.sym} 320 370 0 0 {name=lM2d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 400 0 0 {name=lM2g sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 320 430 0 0 {name=lM2s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 400 0 0 {name=lM2b sig_type=std_logic lab=vtune}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -380 -180 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -380 -160 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -380 -140 0 0 {name=p4 lab=vvar}
C {devices/iopin.sym} -380 -120 0 0 {name=p5 lab=vss}
