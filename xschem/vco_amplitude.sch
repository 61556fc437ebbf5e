v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=gn}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=vbg}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=tail}
C {devices/iopin.sym} -300 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p8 lab=vss}
T {The loop holds a(vpk - vrep) at a fraction of vbg set by poly and MIM ratios, so the held amplitude follows neither the poly corner nor ibias} -300 -860 0 0 0.25 0.25 {}
T {Every resistor in the detector and reference paths has a capacitor across it in the same ratio: the dividers stay flat in frequency and their noise is filtered above 0.1 MHz} -300 -830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -470 0 0 {name=M2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 120 -500 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 80 -470 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Minimum inverter} 190 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M3
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M4
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 120 30 0 1 {name=l15 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 120 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Peak detector, small to load the secondary lightly} 190 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l17 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Hold, 1 pF} 390 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -100 0 0 {name=R1
L=15
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l19 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {Sink, about 14 kohm: 40 uA keeps the follower's own thermal noise near 4 nV/rtHz} 590 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -300 0 0 {name=R2
L=165
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l22 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l23 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -100 0 0 {name=R3
L=770
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l25 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 100 0 0 {name=R8
L=770
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l28 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 700 130 0 1 {name=l29 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 680 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {vdet = 0.7 vpk + 0.15 vbg: the vbg share lifts the amplifier's inputs so its outputs reach the boost gate at ss_hot} 790 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l31 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l32 sig_type=std_logic lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C6 model=cap_mim_m3_1 W=34.7 L=34.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l33 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C10 model=cap_mim_m3_1 W=34.7 L=34.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l35 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 900 130 0 1 {name=l36 sig_type=std_logic lab=vdet}
T {Each capacitor in proportion to its resistor's conductance, 9 units of 25 um square across R2, so every RC is 1.7 us} 990 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M6
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 300 0 0 {name=l38 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 120 330 0 1 {name=l39 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 120 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 500 0 0 {name=M7
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 470 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 500 0 0 {name=l42 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 120 530 0 1 {name=l43 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 120 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Replica of the detector at rest, same devices and sink} 190 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l45 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 300 430 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 400 0 0 {name=R4
L=15
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l47 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 500 430 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 400 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=R5
L=165
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 270 0 1 {name=l50 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 700 330 0 1 {name=l51 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 500 0 0 {name=R6
L=2222
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 470 0 1 {name=l53 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 530 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 500 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 700 0 0 {name=R7
L=466
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 670 0 1 {name=l56 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 700 730 0 1 {name=l57 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 700 0 0 {name=l58 sig_type=std_logic lab=vss}
T {vref = 0.7 vrep + 0.248 vbg: the loop holds vpk - vrep at 0.140 vbg, a ratio of poly resistors and of MIM areas. Set on the drawn core, whose primary swing is highest in bands 6 and 7 at low vtune} 790 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l59 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 900 330 0 1 {name=l60 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C8 model=cap_mim_m3_1 W=20.4 L=20.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=l61 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 530 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C9 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l63 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 900 730 0 1 {name=l64 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M19
L=2
W=40
nf=2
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
C {devices/lab_pin.sym} 120 770 0 1 {name=l65 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 80 800 0 0 {name=l66 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 120 830 0 1 {name=l67 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 120 800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M20
L=2
W=40
nf=2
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l69 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 280 800 0 0 {name=l70 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 320 830 0 1 {name=l71 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 320 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M21
L=0.5
W=1.6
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
C {devices/lab_pin.sym} 220 970 0 1 {name=l73 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=M22
L=2
W=8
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
C {devices/lab_pin.sym} 120 620 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 650 0 0 {name=l78 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 120 680 0 1 {name=l79 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 120 650 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=M23
L=2
W=8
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
C {devices/lab_pin.sym} 320 620 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 650 0 0 {name=l82 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 320 680 0 1 {name=l83 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 320 650 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Unity buffer for vbg, 20 uA. The bias cell holds vbg only weakly while en is low, so R7 must not load it; off with nbias while disabled} 390 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=M17
L=0.5
W=3.2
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
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l88 sig_type=std_logic lab=vss}
T {40 uA from nbias} 1390 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=M18
L=1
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
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l90 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l91 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=M11
L=1
W=24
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
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l94 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l95 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {120 uA tail, no degeneration: the pair's thermal noise sets the floor} 1390 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=M9
L=1
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l97 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l98 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l99 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l100 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -150 0 0 {name=M10
L=1
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l101 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l102 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l103 sig_type=std_logic lab=vmir}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l104 sig_type=std_logic lab=sa}
T {Error amplifier, wide for gm/I near weak inversion: about 13 nV/rtHz at 1 MHz with the detector and reference} 1390 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 150 0 0 {name=M13
L=8
W=12.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l105 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l106 sig_type=std_logic lab=vmir}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 150 0 0 {name=M14
L=8
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l109 sig_type=std_logic lab=vmir}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l110 sig_type=std_logic lab=vmir}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Long and narrow so the load adds little noise. M13 5% wider, so vctl falls while vbg is still rising} 1390 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l113 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l114 sig_type=std_logic lab=vss}
T {Integrator, 36 pF of MIM (20 of 30 x 30 um) and the boost gate: scaled with the amplifier gm, and for 20% overshoot at most with the boost at tt} 2190 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M15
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
C {devices/lab_pin.sym} 2120 170 0 1 {name=l115 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l116 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l118 sig_type=std_logic lab=vss}
T {Holds the integrator discharged while disabled} 2190 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=M16
L=0.5
W=900
nf=150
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
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l120 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l122 sig_type=std_logic lab=vss}
T {Boost leg, up to 11 mA at ss_hot with 0.2 V of drain} 2590 -120 0 0 0.25 0.25 {}
