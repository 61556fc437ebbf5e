v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -560 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -500 -540 0 0 {name=p2 lab=clkn}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=dp}
C {devices/ipin.sym} -500 -500 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -500 -480 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -500 -460 0 0 {name=p6 lab=qn}
C {devices/ipin.sym} -500 -440 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -500 -420 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -500 -400 0 0 {name=p9 lab=vss}
T {CML D-latch, transparent while clkp is high. The sampling and hold pairs share the loads.} -500 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -640 0 0 {name=RC1
L=1.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -610 0 1 {name=l2 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -640 0 0 {name=RC2
L=1.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -610 0 1 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l6 sig_type=std_logic lab=vss}
T {RC1 and RC2 in parallel, about 80 ohm. The outputs idle 80 mV below vdd, so that their} 400 -660 0 0 0.3 0.3 {}
T {overshoot on clock edges stays under vdd (2.02 V at 1.98 V without them)} 400 -635 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -500 0 0 {name=RP
L=2.26
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l8 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -500 0 0 {name=RN
L=2.26
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l10 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l11 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {RP, RN about 400 ohm for a 0.37 V single-ended swing at 0.92 mA} 500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -360 0 0 {name=MD1
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} -80 -390 0 1 {name=l13 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l14 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -360 0 0 {name=MD2
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 120 -390 0 1 {name=l17 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l18 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l19 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -360 0 0 {name=MH1
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 420 -390 0 1 {name=l21 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l22 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -360 0 0 {name=MH2
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 620 -390 0 1 {name=l25 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l26 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l27 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MD, MH LVT 30/0.15. The low threshold keeps ns and nh high enough for the clock pair} 700 -390 0 0 0.3 0.3 {}
T {at ss, -40 C. Hold loop gain gm R is about 2.5} 700 -365 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -230 0 0 {name=MC1
L=0.15
W=40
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
C {devices/lab_pin.sym} 20 -260 0 1 {name=l29 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l30 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -230 0 0 {name=MC2
L=0.15
W=40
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
C {devices/lab_pin.sym} 520 -260 0 1 {name=l33 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l34 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MC1, MC2 40/0.15 switch 1 mA fully with the buffer's 0.35 V swing} 700 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -100 0 0 {name=MT
L=0.5
W=80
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
C {devices/lab_pin.sym} 270 -130 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MT 80/0.5 takes 1 mA from nbias at 12.5 uA/um} 350 -110 0 0 0.3 0.3 {}
