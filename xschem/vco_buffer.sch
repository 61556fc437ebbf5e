v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -520 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -500 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -480 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -460 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p7 lab=vss}
T {Resistor-loaded CML buffer on the secondary. RCM lowers both outputs to suit the latch clock pair.} -400 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -520 0 0 {name=RCM
L=1.28
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -550 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -490 0 1 {name=l2 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RCM about 145 ohm drops 0.28 V at 2 mA. The latch tail and clock pair then both keep} 400 -560 0 0 0.3 0.3 {}
T {at least 0.12 V over their saturation voltage at 1.62 V, ss, -40 C} 400 -535 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 -400 0 0 {name=RP
L=1.81
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -430 0 1 {name=l4 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 -400 0 0 {name=RN
L=1.81
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l8 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l9 sig_type=std_logic lab=vss}
T {RP, RN about 175 ohm for a 0.35 V single-ended swing, enough to steer the latch clock pair} 500 -420 0 0 0.3 0.3 {}
T {5.73 um wide so that the end resistance is a small part of the total} 500 -395 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -260 0 0 {name=M1
L=0.15
W=60
nf=12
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
C {devices/lab_pin.sym} 120 -290 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l12 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -260 0 0 {name=M2
L=0.15
W=60
nf=12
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
C {devices/lab_pin.sym} 420 -290 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l16 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l17 sig_type=std_logic lab=vss}
T {M1, M2 LVT 60/0.15 in 5 um fingers. With the inputs at vbg the tail node sits at 0.35 V} 500 -290 0 0 0.3 0.3 {}
T {at ss, -40 C (0.26 V with standard devices). Input load about 47 fF differential} 500 -265 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -120 0 0 {name=MT
L=0.5
W=160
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
C {devices/lab_pin.sym} 270 -150 0 1 {name=l18 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 230 -120 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 -90 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l21 sig_type=std_logic lab=vss}
T {MT 160/0.5 takes 2 mA from nbias at 12.5 uA/um} 350 -130 0 0 0.3 0.3 {}
