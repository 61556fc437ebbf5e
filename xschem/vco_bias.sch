v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -580 0 0 {name=p1 lab=nbias}
C {devices/ipin.sym} -300 -540 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -500 0 0 {name=p3 lab=vbg}
C {devices/opin.sym} -300 -460 0 0 {name=p4 lab=vlo}
C {devices/opin.sym} -300 -420 0 0 {name=p5 lab=vhi}
C {devices/opin.sym} -300 -380 0 0 {name=p6 lab=vmid}
C {devices/opin.sym} -300 -340 0 0 {name=p7 lab=vsw}
C {devices/iopin.sym} -300 -300 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p9 lab=vss}
T {vbg, vlo and vhi are resistor multiples of one Vgs at the reference density, not a pair replica on a resistor} -300 -800 0 0 0.25 0.25 {}
T {A replica tracks the pair's 0.11 V Vgs spread and the poly's 15% corner, which leaves the 1.10 to 1.20 V window} -300 -770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=M1
L=4
W=17.4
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
C {devices/lab_pin.sym} 120 -630 0 1 {name=lM1t sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 -600 0 0 {name=lM1g sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -570 0 1 {name=lM1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -600 0 1 {name=lM1b sig_type=std_logic lab=vss}
T {50 uA. L 4 um: its flicker noise reaches vbg, vlo and vhi through the multiplier} 190 -620 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 120 -430 0 1 {name=lM2t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=lM2g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -370 0 1 {name=lM2s sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -400 0 1 {name=lM2b sig_type=std_logic lab=vdd}
T {M2 and M3 long and wide, so M3 keeps its current with 0.1 V across it at 1.62 V} 190 -420 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 120 -230 0 1 {name=lM3t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=lM3g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -170 0 1 {name=lM3s sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 120 -200 0 1 {name=lM3b sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=lM4t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=lM4g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 30 0 1 {name=lM4s sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 0 0 1 {name=lM4b sig_type=std_logic lab=vdd}
T {Turns the mirror off while disabled} 190 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M5
L=2
W=22.4
nf=4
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
C {devices/lab_pin.sym} 920 -630 0 1 {name=lM5t sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 880 -600 0 0 {name=lM5g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -570 0 1 {name=lM5s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 920 -600 0 1 {name=lM5b sig_type=std_logic lab=vss}
T {About 65 uA near the zero-temperature-coefficient density, where Vgs moves about 35 mV over the corners against 110 mV for a pair device. 22.4/2 um for low flicker noise} 990 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -450 0 0 {name=R1
L=24.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -480 0 1 {name=lR1p sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 920 -420 0 1 {name=lR1m sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 900 -450 0 0 {name=lR1b sig_type=std_logic lab=vss}
T {top = 1.94 Vgs, about 1.5 V} 1010 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -330 0 0 {name=R2
L=7.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -360 0 1 {name=lR2p sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 920 -300 0 1 {name=lR2m sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 900 -330 0 0 {name=lR2b sig_type=std_logic lab=vss}
T {vbg = 1.49 Vgs, 1.15 V} 1010 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -210 0 0 {name=R3
L=19.7
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -240 0 1 {name=lR3p sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 920 -180 0 1 {name=lR3m sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 900 -210 0 0 {name=lR3b sig_type=std_logic lab=vss}
T {lo = 1.36 Vgs, about 1.05 V} 1010 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -90 0 0 {name=R4
L=55.4
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -120 0 1 {name=lR4p sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -60 0 1 {name=lR4m sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 900 -90 0 0 {name=lR4b sig_type=std_logic lab=vss}
T {27.6 kohm, 28 uA string} 1010 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=lC1t sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 920 130 0 1 {name=lC1b sig_type=std_logic lab=vss}
T {2.9 pF, takes the secondary's common-mode current} 1010 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -450 0 0 {name=R5
L=11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -480 0 1 {name=lR5p sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1500 -420 0 1 {name=lR5m sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=lR5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=lC2t sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=lC2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -450 0 0 {name=R6
L=11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -480 0 1 {name=lR6p sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1700 -420 0 1 {name=lR6m sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=lR6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=lC3t sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=lC3b sig_type=std_logic lab=vss}
T {R5 C2 (10 kohm, 5 pF) and R6 C3 (10 kohm, 20 pF): vlo and vhi feed gates only, so no DC drop. The vhi pole near 0.8 MHz takes about 40% off the string's noise at 1 MHz} 1500 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -600 0 0 {name=R7
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=lR7p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=lR7m sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=lR7b sig_type=std_logic lab=vss}
T {about 10 kohm: vsw sits 0.12 to 0.15 V below vdd at 1.62 V, where the clamp barely conducts} 2390 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=M6
L=1
W=2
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
C {devices/lab_pin.sym} 2320 -430 0 1 {name=lM6t sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=lM6g sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=lM6s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=lM6b sig_type=std_logic lab=vss}
T {Shunt clamp, vsw = 2 Vgs: at most about 1.7 V at 1.98 V} 2390 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -400 0 0 {name=R8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -430 0 1 {name=lR8p sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 2500 -370 0 1 {name=lR8m sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=lR8b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -250 0 0 {name=R9
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -280 0 1 {name=lR9p sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2500 -220 0 1 {name=lR9m sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=lR9b sig_type=std_logic lab=vss}
T {R8 R9 about 90 kohm each: vmid = vsw / 2, alive while en is low} 2590 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=lC4t sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=lC4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -100 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -130 0 1 {name=lC5t sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2500 -70 0 1 {name=lC5b sig_type=std_logic lab=vss}
T {vsw and vmid decoupling, about 1.8 pF each} 2590 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M7
L=0.15
W=40
nf=4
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
C {devices/lab_pin.sym} 920 270 0 1 {name=lM7t sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 880 300 0 0 {name=lM7g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 330 0 1 {name=lM7s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=lM7b sig_type=std_logic lab=vss}
T {Foot switch: the string and M5 float while disabled, so vmid can hold them. About 15 ohm at 93 uA, which lifts vbg by 2 to 3 mV} 990 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=lM8t sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 880 500 0 0 {name=lM8g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 530 0 1 {name=lM8s sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 920 500 0 1 {name=lM8b sig_type=std_logic lab=vbg}
T {Holds vbg, and through the string vlo and vhi, at vmid while en is low, so the pair gates never sit at 0 V against drains at vdd. Body on vbg, the higher side when enabled} 990 480 0 0 0.25 0.25 {}
