v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=nbias}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=vbg}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=vvar}
C {devices/opin.sym} -300 -440 0 0 {name=p5 lab=vmid}
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=M1
L=0.5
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
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {50 uA at 12.5 uA/um} 190 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M2
L=1
W=40
nf=4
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
C {devices/lab_pin.sym} 120 -370 0 1 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M2 and M3 long and wide, so M3 keeps its current with 0.15 V across it at 1.62 V} 190 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M3
L=1
W=80
nf=8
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
C {devices/lab_pin.sym} 120 -170 0 1 {name=l9 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {100 uA into the multiplier} 190 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 120 30 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Turns the mirror off while disabled} 190 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M5
L=0.5
W=5.6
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
C {devices/lab_pin.sym} 920 -630 0 1 {name=l17 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l18 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {70 uA at 12.5 uA/um, where Vgs moves 25 mV over the corners against 110 mV for a pair device} 990 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -400 0 0 {name=R1
L=18.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l21 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l22 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {9.7 kohm, vvar = 1.735 Vgs, 1.43 V: centres the C-V curve near vtune 0.9 V} 1010 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -250 0 0 {name=R2
L=21.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l24 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l25 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {11.2 kohm, vbg = 1.40 Vgs} 1010 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -100 0 0 {name=R3
L=55.4
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l27 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l29 sig_type=std_logic lab=vss}
T {27.6 kohm, 30 uA string} 1010 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l30 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
T {2.9 pF, takes the secondary's common-mode current} 1010 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l32 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 920 330 0 1 {name=l33 sig_type=std_logic lab=vss}
T {0.8 pF} 1010 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -600 0 0 {name=M6
L=0.35
W=40
nf=4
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
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l35 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l36 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l37 sig_type=std_logic lab=vss}
T {Low-threshold follower, sources up to 0.1 mA to the bank} 1790 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=M7
L=0.5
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l38 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l41 sig_type=std_logic lab=vss}
T {6 uA keeps the follower on} 1790 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -200 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l42 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l43 sig_type=std_logic lab=vss}
T {0.8 pF} 1810 -220 0 0 0.25 0.25 {}
T {vbg is a resistor multiple of one Vgs at the reference density, not a pair replica on a resistor} -300 -800 0 0 0.25 0.25 {}
T {A replica tracks the pair's 0.11 V Vgs spread and the poly's 15% corner, which leaves the 1.10 to 1.20 V window} -300 -770 0 0 0.25 0.25 {}
