v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary MIM bank. Band code 0 switches every pair in, which gives the lowest band} -380 -300 0 0 0.4 0.4 {}
T {Unit MIM 13.5 um square a side: LSB near 0.47 of the varactor swing} -380 -270 0 0 0.3 0.3 {}
T {Switch 60 um a unit at L 0.15 um: Q of the switched LSB near 50} -380 -250 0 0 0.3 0.3 {}
T {Inverters run from vsw (about 1.54 V) to keep the switch gates below vdd, since an on channel dips about 0.15 V below ground with the swing} -380 -230 0 0 0.3 0.3 {}
T {CD0 to CD2 hold the switch gates against the ripple coupled through the switch's own capacitance} -380 -210 0 0 0.3 0.3 {}
T {RG0 to RG2 keep that ripple off the inverters, whose gates sit at the band pins (vdd)} -380 -190 0 0 0.3 0.3 {}
T {MQV and MQN put the off channel at vmid and the on channel at vss through RA and RB, so vmid carries no DC load} -380 -170 0 0 0.3 0.3 {}
T {CPA, CPB, CPF: estimated met3 bottom plate to substrate (12.4 aF/um2, 41 aF/um of edge); the drawn core has the real plates, so its LVS netlist leaves these out} -380 -150 0 0 0.3 0.3 {}
T {CF1 and CF2: fixed part of the tank, sized with the drawn core's wiring, bottom plates on opposite ends to keep the tank symmetric} -380 -130 0 0 0.3 0.3 {}
T {MQV is an nfet on the band pin: a pfet on sw has only vmid of gate drive, which left it in weak inversion at ff_cold and the off channel below ground for microseconds} -380 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMP0t sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP0g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMP0s sig_type=std_logic lab=inv0}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMP0b sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN0
L=0.15
W=4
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
C {devices/lab_pin.sym} 20 120 0 0 {name=lMN0t sig_type=std_logic lab=inv0}
C {devices/lab_pin.sym} -20 150 0 0 {name=lMN0g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 180 0 0 {name=lMN0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=lMN0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 0 0 0 {name=RG0 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 0 0 {name=lRG0p sig_type=std_logic lab=inv0}
C {devices/lab_pin.sym} 150 30 0 0 {name=lRG0m sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 130 0 0 0 {name=lRG0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 150 0 0 {name=CD0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 120 0 0 {name=lCD0t sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 150 180 0 0 {name=lCD0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CA0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=lCA0t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 0 330 0 0 {name=lCA0b sig_type=std_logic lab=a0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CB0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=lCB0t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 100 330 0 0 {name=lCB0b sig_type=std_logic lab=b0}
C {devices/capa.sym} 200 300 0 0 {name=CPA0 value="'1 * (12.4e-18 * 13.5 * 13.5 + 41e-18 * 2 * (13.5 + 13.5))'" m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=lCPA0p sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 200 330 0 0 {name=lCPA0m sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 300 0 0 {name=CPB0 value="'1 * (12.4e-18 * 13.5 * 13.5 + 41e-18 * 2 * (13.5 + 13.5))'" m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=lCPB0p sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 300 330 0 0 {name=lCPB0m sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MS0
L=0.15
W=60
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
C {devices/lab_pin.sym} 20 420 0 0 {name=lMS0t sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 450 0 0 {name=lMS0g sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 20 480 0 0 {name=lMS0s sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 450 0 0 {name=lMS0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MQV0
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 570 0 0 {name=lMQV0t sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMQV0g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 630 0 0 {name=lMQV0s sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 20 600 0 0 {name=lMQV0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MQN0
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 720 0 0 {name=lMQN0t sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} -20 750 0 0 {name=lMQN0g sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 20 780 0 0 {name=lMQN0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=lMQN0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RA0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=lRA0p sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 0 930 0 0 {name=lRA0m sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} -20 900 0 0 {name=lRA0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 900 0 0 {name=RB0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 870 0 0 {name=lRB0p sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 100 930 0 0 {name=lRB0m sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 80 900 0 0 {name=lRB0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=lMP1t sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMP1g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 420 30 0 0 {name=lMP1s sig_type=std_logic lab=inv1}
C {devices/lab_pin.sym} 420 0 0 0 {name=lMP1b sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN1
L=0.15
W=4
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
C {devices/lab_pin.sym} 420 120 0 0 {name=lMN1t sig_type=std_logic lab=inv1}
C {devices/lab_pin.sym} 380 150 0 0 {name=lMN1g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 420 180 0 0 {name=lMN1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=lMN1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 0 0 0 {name=RG1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 -30 0 0 {name=lRG1p sig_type=std_logic lab=inv1}
C {devices/lab_pin.sym} 550 30 0 0 {name=lRG1m sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 530 0 0 0 {name=lRG1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 150 0 0 {name=CD1 model=cap_mim_m3_1 W=16 L=16 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 550 120 0 0 {name=lCD1t sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 550 180 0 0 {name=lCD1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CA1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=lCA1t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 400 330 0 0 {name=lCA1b sig_type=std_logic lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CB1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=lCB1t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 500 330 0 0 {name=lCB1b sig_type=std_logic lab=b1}
C {devices/capa.sym} 600 300 0 0 {name=CPA1 value="'2 * (12.4e-18 * 13.5 * 13.5 + 41e-18 * 2 * (13.5 + 13.5))'" m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=lCPA1p sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 600 330 0 0 {name=lCPA1m sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 300 0 0 {name=CPB1 value="'2 * (12.4e-18 * 13.5 * 13.5 + 41e-18 * 2 * (13.5 + 13.5))'" m=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=lCPB1p sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 700 330 0 0 {name=lCPB1m sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MS1
L=0.15
W=120
nf=16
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
C {devices/lab_pin.sym} 420 420 0 0 {name=lMS1t sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 380 450 0 0 {name=lMS1g sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 420 480 0 0 {name=lMS1s sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 450 0 0 {name=lMS1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MQV1
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 570 0 0 {name=lMQV1t sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMQV1g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 420 630 0 0 {name=lMQV1s sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 420 600 0 0 {name=lMQV1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MQN1
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 720 0 0 {name=lMQN1t sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 380 750 0 0 {name=lMQN1g sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 420 780 0 0 {name=lMQN1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=lMQN1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=RA1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=lRA1p sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 400 930 0 0 {name=lRA1m sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 380 900 0 0 {name=lRA1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 900 0 0 {name=RB1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=lRB1p sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 500 930 0 0 {name=lRB1m sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 480 900 0 0 {name=lRB1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=lMP2t sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMP2g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 820 30 0 0 {name=lMP2s sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 820 0 0 0 {name=lMP2b sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN2
L=0.15
W=4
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
C {devices/lab_pin.sym} 820 120 0 0 {name=lMN2t sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 780 150 0 0 {name=lMN2g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 820 180 0 0 {name=lMN2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=lMN2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 0 0 0 {name=RG2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 -30 0 0 {name=lRG2p sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 950 30 0 0 {name=lRG2m sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 930 0 0 0 {name=lRG2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 150 0 0 {name=CD2 model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 950 120 0 0 {name=lCD2t sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 950 180 0 0 {name=lCD2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CA2 model=cap_mim_m3_1 W=13.5 L=13.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=lCA2t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 800 330 0 0 {name=lCA2b sig_type=std_logic lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CB2 model=cap_mim_m3_1 W=13.5 L=13.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=lCB2t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 900 330 0 0 {name=lCB2b sig_type=std_logic lab=b2}
C {devices/capa.sym} 1000 300 0 0 {name=CPA2 value="'4 * (12.4e-18 * 13.5 * 13.5 + 41e-18 * 2 * (13.5 + 13.5))'" m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=lCPA2p sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1000 330 0 0 {name=lCPA2m sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 300 0 0 {name=CPB2 value="'4 * (12.4e-18 * 13.5 * 13.5 + 41e-18 * 2 * (13.5 + 13.5))'" m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=lCPB2p sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1100 330 0 0 {name=lCPB2m sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MS2
L=0.15
W=240
nf=32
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
C {devices/lab_pin.sym} 820 420 0 0 {name=lMS2t sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 780 450 0 0 {name=lMS2g sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 820 480 0 0 {name=lMS2s sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 820 450 0 0 {name=lMS2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MQV2
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 570 0 0 {name=lMQV2t sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMQV2g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 820 630 0 0 {name=lMQV2s sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 600 0 0 {name=lMQV2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MQN2
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 720 0 0 {name=lMQN2t sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 780 750 0 0 {name=lMQN2g sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 820 780 0 0 {name=lMQN2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 750 0 0 {name=lMQN2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 900 0 0 {name=RA2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=lRA2p sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 800 930 0 0 {name=lRA2m sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 780 900 0 0 {name=lRA2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 900 0 0 {name=RB2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=lRB2p sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 900 930 0 0 {name=lRB2m sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 880 900 0 0 {name=lRB2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CF1 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=lCF1t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1300 330 0 0 {name=lCF1b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CF2 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=lCF2t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1400 330 0 0 {name=lCF2b sig_type=std_logic lab=tp}
C {devices/capa.sym} 1500 300 0 0 {name=CPF1 value="'1 * (12.4e-18 * 17.3 * 17.3 + 41e-18 * 2 * (17.3 + 17.3))'" m=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=lCPF1p sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1500 330 0 0 {name=lCPF1m sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 300 0 0 {name=CPF2 value="'1 * (12.4e-18 * 17.3 * 17.3 + 41e-18 * 2 * (17.3 + 17.3))'" m=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=lCPF2p sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1600 330 0 0 {name=lCPF2m sig_type=std_logic lab=vss}
C {devices/iopin.sym} -380 -80 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -380 -60 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -380 -40 0 0 {name=p3 lab=band0}
C {devices/iopin.sym} -380 -20 0 0 {name=p4 lab=band1}
C {devices/iopin.sym} -380 0 0 0 {name=p5 lab=band2}
C {devices/iopin.sym} -380 20 0 0 {name=p6 lab=vmid}
C {devices/iopin.sym} -380 40 0 0 {name=p7 lab=vsw}
C {devices/iopin.sym} -380 60 0 0 {name=p8 lab=vss}
