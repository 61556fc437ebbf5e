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
T {vbg, vlo, vhi, vmid and vsw are fixed fractions of one regulated rail, vreg, which a bandgap core holds against supply, process and temperature} -300 -900 0 0 0.3 0.3 {}
T {vreg is 1.55 V so that the pass device still regulates at 1.62 V. Each output reaches its pin through a long RC, which is bypassed for 0.6 to 1.0 us after en rises. With en low the cell draws under 1 uA} -300 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 -100 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
T {Q1 : Q2 = 1 : 8, 10 uA each. Q2 placed around Q1} 190 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 500 -100 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l4 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 -300 0 0 {name=RA1
L=70
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l7 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l8 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {RA1 = RA2, about 33 kohm. Sets the PTAT share so that vreg, not ref, has zero temperature coefficient} 190 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -300 0 0 {name=RA2
L=70
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l10 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l11 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -200 0 0 {name=R1
L=10.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l14 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {5.4 kohm: VT ln 8 / R1 = 10 uA a leg at 27 C} 590 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M1
L=1
W=10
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l16 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 880 100 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l19 sig_type=std_logic lab=vss}
T {Tail from nbias. It sits in triode at 85 C, where the pair's gates are at 0.65 V, so its width sets the loop's speed at 1.62 V. W 10 um settles vbg within 1 mV by 0.8 us at ss and 85 C. It also raises vbg at ss and -40 C by 24 mV over tt through the mirror's Vds difference} 990 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M2
L=4
W=80
nf=8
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l21 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l22 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {lvt pair, because its gates sit at VBE (0.55 to 0.85 V over temperature). 80/4 um: the rail multiplies its offset by about 14, so the area holds vbg within about 25 mV at 3 sigma} 990 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=M3
L=4
W=80
nf=8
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
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l24 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l26 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M4
L=2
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
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l29 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l30 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {Wide mirror: low Vsg leaves the pair its drain headroom at 1.62 V and -40 C. 80/2 um for its share of the offset} 1390 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M5
L=2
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l33 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 -530 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {Holds the pass device off while en is low} 990 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=M7
L=0.35
W=360
nf=36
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
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l42 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {Pass device, 360/0.35 um. At 1.62 V it works in triode with 70 mV across it, and its width keeps the loop gain near 25 dB there} 1790 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l44 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l45 sig_type=std_logic lab=cz}
T {Miller capacitor, 1.25 pF, with RZ. While the bypass is closed the rail carries about 110 pF of filter capacitors, which pulled the output pole under the unity-gain frequency. RZ, about 50 kohm, puts a zero on it. Margin 68 to 111 deg at the four corners with the bypass open and 70 to 93 deg with it closed, 47 deg at 1.98 V with high poly} 1790 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M17
L=1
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
C {devices/lab_pin.sym} 1320 270 0 1 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l47 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l48 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l49 sig_type=std_logic lab=vss}
T {Start-up. The core also rests at zero current, so M17 pulls the pass gate down until ref passes one threshold. M26 and M18's gate on enb hold it idle while en is low, where it would otherwise oscillate against M6} 1390 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=M18
L=8
W=0.42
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
C {devices/lab_pin.sym} 1320 470 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l51 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l52 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {About 1.4 uA} 1390 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=M19
L=0.5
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
C {devices/lab_pin.sym} 1320 670 0 1 {name=l54 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l55 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -500 0 0 {name=RU
L=18.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=l61 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2300 -470 0 1 {name=l62 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l63 sig_type=std_logic lab=vss}
T {vreg = 1.42 ref at 27 C. RU is 0.5 um shorter than the zero-TC length because the wider tail's offset raised the rail about 10 mV} 2390 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -300 0 0 {name=RY
L=87
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l64 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l65 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l67 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l68 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Feet of both chains, open while en is low} 2390 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -700 0 0 {name=RO1
L=1.87
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -730 0 1 {name=l71 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2900 -670 0 1 {name=l72 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 2880 -700 0 0 {name=l73 sig_type=std_logic lab=vss}
T {Taps at 1.47, 1.14 and 1.04 V of the 1.54 V rail, 90 uA. vhi sits 15 mV under 1.5 V because vbg's offset at 1.62 V and -40 C and its mismatch together reach 1.55 V at vhi} 2990 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -600 0 0 {name=RO2
L=14.73
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -630 0 1 {name=l74 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 2900 -570 0 1 {name=l75 sig_type=std_logic lab=bgt}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -500 0 0 {name=RO3
L=3.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -530 0 1 {name=l77 sig_type=std_logic lab=bgt}
C {devices/lab_pin.sym} 2900 -470 0 1 {name=l78 sig_type=std_logic lab=lot}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -400 0 0 {name=RO4
L=10.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -430 0 1 {name=l80 sig_type=std_logic lab=lot}
C {devices/lab_pin.sym} 2900 -370 0 1 {name=l81 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -300 0 0 {name=RO5
L=36.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -330 0 1 {name=l83 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2900 -270 0 1 {name=l84 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l86 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l87 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 -700 0 0 {name=RFH
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 -730 0 1 {name=l90 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3500 -670 0 1 {name=l91 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 3480 -700 0 0 {name=l92 sig_type=std_logic lab=vss}
T {500 kohm and 60 pF: about 0.3 uV/rtHz of rail noise at 1 MHz is under 2 nV/rtHz at vhi. C3 is large because a vtune step moves vhi by about 2% of the step, which then decays over 30 us} 3590 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -550 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -580 0 1 {name=l93 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 3500 -520 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -700 0 0 {name=M8
L=0.15
W=20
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
C {devices/lab_pin.sym} 3920 -730 0 1 {name=l95 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3880 -700 0 0 {name=l96 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 3920 -670 0 1 {name=l97 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 3920 -700 0 1 {name=l98 sig_type=std_logic lab=hit}
T {Bypass switches. PMOS with the body on the tap, so no body effect at 1.05 V} 3990 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 -350 0 0 {name=RFB
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 -380 0 1 {name=l99 sig_type=std_logic lab=bgt}
C {devices/lab_pin.sym} 3500 -320 0 1 {name=l100 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 3480 -350 0 0 {name=l101 sig_type=std_logic lab=vss}
T {300 kohm and 5 pF. vbg feeds only gates} 3590 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -200 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -230 0 1 {name=l102 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 3500 -170 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -350 0 0 {name=M10
L=0.15
W=20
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
C {devices/lab_pin.sym} 3920 -380 0 1 {name=l104 sig_type=std_logic lab=bgt}
C {devices/lab_pin.sym} 3880 -350 0 0 {name=l105 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 3920 -320 0 1 {name=l106 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 3920 -350 0 1 {name=l107 sig_type=std_logic lab=bgt}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 0 0 0 {name=RFL
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l108 sig_type=std_logic lab=lot}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l109 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l110 sig_type=std_logic lab=vss}
T {200 kohm and 5 pF} 3590 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 150 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 120 0 1 {name=l111 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 3500 180 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M9
L=0.15
W=20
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
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l113 sig_type=std_logic lab=lot}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l114 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l115 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l116 sig_type=std_logic lab=lot}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 350 0 0 {name=RFM
L=21
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 320 0 1 {name=l117 sig_type=std_logic lab=midt}
C {devices/lab_pin.sym} 3500 380 0 1 {name=l118 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3480 350 0 0 {name=l119 sig_type=std_logic lab=vss}
T {22 kohm and 40 pF on its own chain, not bypassed. A band change draws 3 to 4 pC from vmid into the off channels, so C5 holds the dip under 0.1 V at ff_cold while the filter keeps the rail's noise at vmid near 25 nV/rtHz. At enable vmid relaxes from its off level instead of following the tap while the rail starts} 3590 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 500 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 470 0 1 {name=l120 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3500 530 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 700 0 0 {name=RS
L=9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 670 0 1 {name=l122 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 3500 730 0 1 {name=l123 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l124 sig_type=std_logic lab=vss}
T {10 kohm and 40 pF. A band change draws about 4 pC from vsw into the switch gates and their decoupling, so C4 holds the dip near 0.1 V and RS restores it within 0.5 us} 3590 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 850 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 820 0 1 {name=l125 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 3500 880 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 700 0 0 {name=M20
L=0.15
W=20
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
C {devices/lab_pin.sym} 3920 670 0 1 {name=l127 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 3880 700 0 0 {name=l128 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 3920 730 0 1 {name=l129 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 3920 700 0 1 {name=l130 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -500 0 0 {name=M11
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
C {devices/lab_pin.sym} 4720 -530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4680 -500 0 0 {name=l132 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4720 -470 0 1 {name=l133 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 4720 -500 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {The bypass closes for 0.5 to 1.0 us after en rises, until vreg and the taps have settled. The filters then keep their charge} 4790 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -300 0 0 {name=M12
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
C {devices/lab_pin.sym} 4720 -330 0 1 {name=l135 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 4680 -300 0 0 {name=l136 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4720 -270 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4720 -300 0 1 {name=l138 sig_type=std_logic lab=vss}
T {Discharges C6 through RT once en is high. An RC against the NAND's threshold does not track vdd, where a current from nbias did (0.63 to 1.24 us)} 4790 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -500 0 0 {name=M13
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
C {devices/lab_pin.sym} 5120 -530 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5080 -500 0 0 {name=l142 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 5120 -470 0 1 {name=l143 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 5120 -500 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {NAND of en and slow: the bypass is open while en is low, so the filters keep their charge through short off times} 5190 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -700 0 0 {name=M24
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
C {devices/lab_pin.sym} 5120 -730 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5080 -700 0 0 {name=l146 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5120 -670 0 1 {name=l147 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 5120 -700 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -300 0 0 {name=M14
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
C {devices/lab_pin.sym} 5120 -330 0 1 {name=l149 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l150 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 5120 -270 0 1 {name=l151 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -100 0 0 {name=M25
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
C {devices/lab_pin.sym} 5120 -130 0 1 {name=l153 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 5080 -100 0 0 {name=l154 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5120 -70 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 -100 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -200 0 0 {name=RZ
L=104.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l401 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l402 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l403 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M26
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
C {devices/lab_pin.sym} 1720 270 0 1 {name=l404 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l405 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l406 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M27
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
C {devices/lab_pin.sym} 1720 470 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l409 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l410 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M28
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
C {devices/lab_pin.sym} 1720 670 0 1 {name=l412 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l413 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l414 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l415 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=M29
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
C {devices/lab_pin.sym} 2320 270 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l417 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l418 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 500 0 0 {name=RK
L=2000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 470 0 1 {name=l420 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2300 530 0 1 {name=l421 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l422 sig_type=std_logic lab=vss}
T {Holds vreg, and with it every output, near one VBE (0.50 to 0.77 V) while en is low, so no pair gate sees more than about 1.5 V against its drain. RK is about 2 Mohm and the core's PNPs take its 0.4 to 0.7 uA} 2390 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 100 0 0 {name=RB1
L=37
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 70 0 1 {name=l423 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l424 sig_type=std_logic lab=midt}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l425 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 200 0 0 {name=RB2
L=70
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 170 0 1 {name=l426 sig_type=std_logic lab=midt}
C {devices/lab_pin.sym} 2900 230 0 1 {name=l427 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l428 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=M31
L=0.15
W=5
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
C {devices/lab_pin.sym} 2920 370 0 1 {name=l429 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l430 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l431 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l432 sig_type=std_logic lab=vss}
T {vmid has a chain of its own, about 50 kohm and 30 uA, and sits near 1.0 V, so that an off bank switch keeps its channel ends above ground under band 7's swing at ff_cold (about 0.72 V at each end). After en it relaxes from the off level through RFM, and on the main chain that current pulled vbg and vlo by about 4 mV while the bypass was released} 2990 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 300 0 0 {name=M36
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
C {devices/lab_pin.sym} 4320 270 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4280 300 0 0 {name=l434 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 4320 330 0 1 {name=l435 sig_type=std_logic lab=bypn}
C {devices/lab_pin.sym} 4320 300 0 1 {name=l436 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4300 500 0 0 {name=M37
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
C {devices/lab_pin.sym} 4320 470 0 1 {name=l437 sig_type=std_logic lab=bypn}
C {devices/lab_pin.sym} 4280 500 0 0 {name=l438 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 4320 530 0 1 {name=l439 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 500 0 1 {name=l440 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 700 0 0 {name=M38
L=0.15
W=10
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
C {devices/lab_pin.sym} 4320 670 0 1 {name=l441 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 4280 700 0 0 {name=l442 sig_type=std_logic lab=bypn}
C {devices/lab_pin.sym} 4320 730 0 1 {name=l443 sig_type=std_logic lab=bgt}
C {devices/lab_pin.sym} 4320 700 0 1 {name=l444 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 900 0 0 {name=M39
L=0.15
W=10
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
C {devices/lab_pin.sym} 4320 870 0 1 {name=l445 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 4280 900 0 0 {name=l446 sig_type=std_logic lab=bypn}
C {devices/lab_pin.sym} 4320 930 0 1 {name=l447 sig_type=std_logic lab=lot}
C {devices/lab_pin.sym} 4320 900 0 1 {name=l448 sig_type=std_logic lab=vss}
T {NMOS halves beside M9 and M10. At 1.62 V and -40 C the PMOS alone left vlo 20 mV short at release, and the NMOS charge partly cancels the PMOS charge as the bypass opens} 4390 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -100 0 0 {name=C6
L=10
W=26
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
C {devices/lab_pin.sym} 4720 -130 0 1 {name=l449 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4680 -100 0 0 {name=l450 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 4720 -70 0 1 {name=l451 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4720 -100 0 1 {name=l452 sig_type=std_logic lab=vss}
T {MOS capacitor, about 2 pF, so that the timer does not add the MIM corner to the resistor's} 4790 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 -300 0 0 {name=RT
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4500 -330 0 1 {name=l453 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 4500 -270 0 1 {name=l454 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l455 sig_type=std_logic lab=vss}
T {About 500 kohm} 4390 -380 0 0 0.25 0.25 {}
