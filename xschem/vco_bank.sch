v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band code 0 switches every pair in, which gives the lowest band. Off switch nodes sit at vmid (0.9 V) so their grounded gates stand the swing} -380 -300 0 0 0.4 0.4 {}
T {Unit MIM 11.45 x 11.45 um: 0.27 pF a side, 0.135 pF differential, 0.55 of the varactor swing} -380 -270 0 0 0.3 0.3 {}
T {Switch 40 um a unit: about 10 ohm differential, Q near 50 at the LSB; pulldowns 1 um hold the on nodes at 0 V} -380 -250 0 0 0.3 0.3 {}
T {Bias resistors about 55 kohm: 16 uA each from vmid while the bit is on} -380 -230 0 0 0.3 0.3 {}
T {CF fixed part of the tank, centres the bands} -380 -210 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 20 30 0 0 {name=lMP0d sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP0g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMP0s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMP0b sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 20 120 0 0 {name=lMN0d sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} -20 150 0 0 {name=lMN0g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 180 0 0 {name=lMN0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=lMN0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CA0 model=cap_mim_m3_1 W=12.94 L=12.94 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=lCA0t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 0 330 0 0 {name=lCA0b sig_type=std_logic lab=a0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CB0 model=cap_mim_m3_1 W=12.94 L=12.94 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=lCB0t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 100 330 0 0 {name=lCB0b sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MS0
L=0.15
W=51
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
C {devices/lab_pin.sym} 20 420 0 0 {name=lMS0d sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 450 0 0 {name=lMS0g sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 20 480 0 0 {name=lMS0s sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 450 0 0 {name=lMS0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MA0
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
C {devices/lab_pin.sym} 20 570 0 0 {name=lMA0d sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMA0g sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 20 630 0 0 {name=lMA0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=lMA0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MB0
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
C {devices/lab_pin.sym} 120 570 0 0 {name=lMB0d sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 80 600 0 0 {name=lMB0g sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 120 630 0 0 {name=lMB0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 600 0 0 {name=lMB0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=RA0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=lRA0p sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 0 780 0 0 {name=lRA0m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 750 0 0 {name=lRA0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 750 0 0 {name=RB0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 720 0 0 {name=lRB0p sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 100 780 0 0 {name=lRB0m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 80 750 0 0 {name=lRB0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 320 30 0 0 {name=lMP1d sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMP1g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMP1s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMP1b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MN1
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
C {devices/lab_pin.sym} 320 120 0 0 {name=lMN1d sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 280 150 0 0 {name=lMN1g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 320 180 0 0 {name=lMN1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=lMN1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CA1 model=cap_mim_m3_1 W=12.94 L=12.94 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=lCA1t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 300 330 0 0 {name=lCA1b sig_type=std_logic lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CB1 model=cap_mim_m3_1 W=12.94 L=12.94 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=lCB1t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 400 330 0 0 {name=lCB1b sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MS1
L=0.15
W=102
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
C {devices/lab_pin.sym} 320 420 0 0 {name=lMS1d sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 450 0 0 {name=lMS1g sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 320 480 0 0 {name=lMS1s sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 450 0 0 {name=lMS1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MA1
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
C {devices/lab_pin.sym} 320 570 0 0 {name=lMA1d sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 600 0 0 {name=lMA1g sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 320 630 0 0 {name=lMA1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=lMA1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MB1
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
C {devices/lab_pin.sym} 420 570 0 0 {name=lMB1d sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMB1g sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 420 630 0 0 {name=lMB1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=lMB1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 750 0 0 {name=RA1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 720 0 0 {name=lRA1p sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 300 780 0 0 {name=lRA1m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 280 750 0 0 {name=lRA1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 750 0 0 {name=RB1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 720 0 0 {name=lRB1p sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 400 780 0 0 {name=lRB1m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 380 750 0 0 {name=lRB1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 620 30 0 0 {name=lMP2d sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMP2g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMP2s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMP2b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN2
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
C {devices/lab_pin.sym} 620 120 0 0 {name=lMN2d sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 580 150 0 0 {name=lMN2g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 620 180 0 0 {name=lMN2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=lMN2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CA2 model=cap_mim_m3_1 W=12.94 L=12.94 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=lCA2t sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 600 330 0 0 {name=lCA2b sig_type=std_logic lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CB2 model=cap_mim_m3_1 W=12.94 L=12.94 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=lCB2t sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 700 330 0 0 {name=lCB2b sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MS2
L=0.15
W=204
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
C {devices/lab_pin.sym} 620 420 0 0 {name=lMS2d sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 450 0 0 {name=lMS2g sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 620 480 0 0 {name=lMS2s sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 450 0 0 {name=lMS2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MA2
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
C {devices/lab_pin.sym} 620 570 0 0 {name=lMA2d sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMA2g sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 620 630 0 0 {name=lMA2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=lMA2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MB2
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
C {devices/lab_pin.sym} 720 570 0 0 {name=lMB2d sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 600 0 0 {name=lMB2g sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 720 630 0 0 {name=lMB2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=lMB2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 750 0 0 {name=RA2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 720 0 0 {name=lRA2p sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 600 780 0 0 {name=lRA2m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 580 750 0 0 {name=lRA2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 750 0 0 {name=RB2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 720 0 0 {name=lRB2p sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 700 780 0 0 {name=lRB2m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 680 750 0 0 {name=lRB2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CF model=cap_mim_m3_1 W=21.7 L=20 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=lCFt sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 900 330 0 0 {name=lCFb sig_type=std_logic lab=tn}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -380 -180 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -380 -160 0 0 {name=p3 lab=band0}
C {devices/iopin.sym} -380 -140 0 0 {name=p4 lab=band1}
C {devices/iopin.sym} -380 -120 0 0 {name=p5 lab=band2}
C {devices/iopin.sym} -380 -100 0 0 {name=p6 lab=vmid}
C {devices/iopin.sym} -380 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -380 -60 0 0 {name=p8 lab=vss}
