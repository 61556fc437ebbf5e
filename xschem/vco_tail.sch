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
T {Legs and reference diode are long for low flicker noise: 0.8 nA/rtHz at 1 MHz on the legs came almost all from the old 8/0.5 um diode} -300 -830 0 0 0.25 0.25 {}
T {nbias keeps the 8/0.5 um diode at 100 uA that the buffer, latches and bias cell were sized for, fed by a copy of the long diode's current} -300 -800 0 0 0.25 0.25 {}
T {Legs are 11% wider than the reference density gives, because their drains sit near 0.3 V} -300 -770 0 0 0.25 0.25 {}
T {Band legs are switched at the drain to keep one gate node and one settling time for every band} -300 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=M1
L=4
W=51.2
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
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Reference diode, 205 um2. Narrower than the legs' density by 20%, which the legs' shorter L gives back} 190 -620 0 0 0.25 0.25 {}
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
L=1.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l10 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {About 2 kohm: the legs' own 11 pF now sets most of the gate RC, and a larger R adds its noise at 1 MHz} 210 -220 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M22
L=4
W=51.2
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
C {devices/lab_pin.sym} 120 370 0 1 {name=l18 sig_type=std_logic lab=pcopy}
C {devices/lab_pin.sym} 80 400 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 430 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l21 sig_type=std_logic lab=vss}
T {Copy of the reference current for nbias} 190 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M20
L=1
W=96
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
C {devices/lab_pin.sym} 120 570 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l23 sig_type=std_logic lab=pcopy}
C {devices/lab_pin.sym} 120 630 0 1 {name=l24 sig_type=std_logic lab=pcopy}
C {devices/lab_pin.sym} 120 600 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M21
L=1
W=96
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l27 sig_type=std_logic lab=pcopy}
C {devices/lab_pin.sym} 320 630 0 1 {name=l28 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 320 600 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M19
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l30 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 280 800 0 0 {name=l31 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 320 830 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l33 sig_type=std_logic lab=vss}
T {nbias diode, 100 uA at 12.5 uA/um as before} 390 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 800 0 0 {name=R2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 770 0 1 {name=l34 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 500 830 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 480 800 0 0 {name=l36 sig_type=std_logic lab=vss}
T {5 kohm, keeps buffer and latch kick-back off the reference} 590 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M4
L=1.5
W=242
nf=36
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
C {devices/lab_pin.sym} 920 -630 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l38 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Fixed leg, 0.93 mA, so the boost keeps about 0.9 mA of control in band 0 at ff_cold} 990 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M5
L=1.5
W=54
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l41 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l42 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Band LSB leg, 0.21 mA} 990 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M6
L=1.5
W=108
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l45 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l46 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {0.42 mA} 990 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7
L=1.5
W=216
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 920 170 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 200 0 0 {name=l54 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 920 230 0 1 {name=l55 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 920 200 0 1 {name=l56 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 400 0 0 {name=l58 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 920 430 0 1 {name=l59 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 400 0 1 {name=l60 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 920 570 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 920 630 0 1 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 600 0 1 {name=l64 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l67 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l68 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l69 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1680 -470 0 0 {name=l70 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l72 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l73 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l74 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l75 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l76 sig_type=std_logic lab=vsw}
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
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l77 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l78 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -240 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l81 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 2100 -210 0 1 {name=l82 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l83 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l84 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l85 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l86 sig_type=std_logic lab=vsw}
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
C {devices/lab_pin.sym} 1720 100 0 1 {name=l87 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l88 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 60 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l91 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l92 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1720 270 0 1 {name=l93 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l94 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l95 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l96 sig_type=std_logic lab=vsw}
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
C {devices/lab_pin.sym} 1720 400 0 1 {name=l97 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l98 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 360 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l101 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l102 sig_type=std_logic lab=vss}
