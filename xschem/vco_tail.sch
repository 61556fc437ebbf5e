v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=band2}
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=tail}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -300 -320 0 0 {name=p8 lab=vsw}
C {devices/iopin.sym} -300 -280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=M1
L=0.5
W=8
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
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Reference diode, 100 uA at 12.5 uA/um} 190 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M2
L=0.15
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
C {devices/lab_pin.sym} 120 -430 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Holds the pin low while disabled and sinks the reference} 190 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -200 0 0 {name=R1
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l10 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {9.5 kohm, pole near 3 MHz with C1 and the leg gates} 210 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l12 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 120 30 0 1 {name=l13 sig_type=std_logic lab=vss}
T {2 pF, bottom plate on vss} 210 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3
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
C {devices/lab_pin.sym} 120 170 0 1 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 80 200 0 0 {name=l15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {Clears the leg gates while disabled} 190 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 400 0 0 {name=R2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 430 0 1 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 100 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 kohm, keeps buffer and latch kick-back off the reference} 210 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M4
L=0.5
W=174
nf=58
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
C {devices/lab_pin.sym} 920 -630 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l22 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Fixed leg, 2.0 mA, under what band 7 needs at ff_cold so the boost keeps control} 990 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M5
L=0.5
W=18
nf=6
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l25 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l26 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Band LSB leg, 0.21 mA} 990 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M6
L=0.5
W=36
nf=12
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l29 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.42 mA} 990 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7
L=0.5
W=72
nf=24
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.84 mA} 990 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8
L=0.15
W=16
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
C {devices/lab_pin.sym} 920 170 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Drain switches, scaled with their legs} 990 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M9
L=0.15
W=32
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 920 430 0 1 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M10
L=0.15
W=64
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
C {devices/lab_pin.sym} 920 570 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l46 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 920 630 0 1 {name=l47 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M11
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
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l51 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Minimum inverters, static inputs} 1790 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -470 0 0 {name=M12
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
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1680 -470 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M13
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l57 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l58 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l59 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l60 sig_type=std_logic lab=vsw}
T {Band inverters on the switch rail, about 1.6 V} 1790 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -170 0 0 {name=M14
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
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l61 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l62 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -240 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l65 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 2100 -210 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Holds the switch gate against the tail's 2f0 ripple} 2190 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M15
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l67 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l68 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l69 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l70 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 1700 130 0 0 {name=M16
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
C {devices/lab_pin.sym} 1720 100 0 1 {name=l71 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l72 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 60 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l75 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M17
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
C {devices/lab_pin.sym} 1720 270 0 1 {name=l77 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l78 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l79 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l80 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 1700 430 0 0 {name=M18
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
C {devices/lab_pin.sym} 1720 400 0 1 {name=l81 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l82 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 360 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l85 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Legs are 11% wider than the reference density gives, because their drains sit near 0.3 V} -300 -800 0 0 0.25 0.25 {}
T {Band legs are switched at the drain to keep one gate node and one settling time for every band} -300 -770 0 0 0.25 0.25 {}
