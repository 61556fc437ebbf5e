v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two inversion-mode slices a side, each AC-coupled by MIM and fed its own bias through poly} -380 -300 0 0 0.4 0.4 {}
T {Lower slice: body on vss, source and drain on vtune, gate near vlo 1.05 V. C-V is monotonic and the body effect moves its step down} -380 -260 0 0 0.3 0.3 {}
T {Upper slice: body, source and drain on vtune in an isolated p-well (deep n-well in layout), gate near vhi 1.5 V} -380 -235 0 0 0.3 0.3 {}
T {MLP MLN 95/0.5 um and MHP MHN 125/1 um set the split between the slices. The upper slice's 1 um length halves its overlap capacitance for its area, so its capacitance keeps falling up to vtune 1.4 V} -380 -210 0 0 0.3 0.3 {}
T {MIMs about five times each slice's largest capacitance, so most of the drain swing reaches the gates} -380 -185 0 0 0.3 0.3 {}
T {Bias resistors about 6.9 kohm (lower, L 6 um) and 4.0 kohm (upper, L 3 um): the shorter upper ones halve their thermal noise at the upper gates} -380 -160 0 0 0.3 0.3 {}
T {CBLP to CBHN: estimated met3 bottom plate of each MIM to substrate (12.4 aF/um2, 41 aF/um of edge); the drawn core has the real plates, so its LVS netlist leaves these out} -380 -135 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CLP model=cap_mim_m3_1 W=16.4 L=16.4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lCLPt sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 0 30 0 0 {name=lCLPb sig_type=std_logic lab=vgp_lo}
C {devices/capa.sym} 100 0 0 0 {name=CBLP value="'4 * (12.4e-18 * 16.4 * 16.4 + 41e-18 * 4 * 16.4)'" m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lCBLPp sig_type=std_logic lab=vgp_lo}
C {devices/lab_pin.sym} 100 30 0 0 {name=lCBLPm sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CLN model=cap_mim_m3_1 W=16.4 L=16.4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lCLNt sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 300 30 0 0 {name=lCLNb sig_type=std_logic lab=vgn_lo}
C {devices/capa.sym} 400 0 0 0 {name=CBLN value="'4 * (12.4e-18 * 16.4 * 16.4 + 41e-18 * 4 * 16.4)'" m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lCBLNp sig_type=std_logic lab=vgn_lo}
C {devices/lab_pin.sym} 400 30 0 0 {name=lCBLNm sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RLP L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=lRLPp sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 0 230 0 0 {name=lRLPm sig_type=std_logic lab=vgp_lo}
C {devices/lab_pin.sym} -20 200 0 0 {name=lRLPb sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=RLN L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=lRLNp sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 300 230 0 0 {name=lRLNm sig_type=std_logic lab=vgn_lo}
C {devices/lab_pin.sym} 280 200 0 0 {name=lRLNb sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MLP
L=0.5
W=95
nf=19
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
C {devices/lab_pin.sym} 20 370 0 0 {name=lMLPd sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMLPg sig_type=std_logic lab=vgp_lo}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMLPs sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMLPb sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MLN
L=0.5
W=95
nf=19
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
C {devices/lab_pin.sym} 320 370 0 0 {name=lMLNd sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 400 0 0 {name=lMLNg sig_type=std_logic lab=vgn_lo}
C {devices/lab_pin.sym} 320 430 0 0 {name=lMLNs sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 400 0 0 {name=lMLNb sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CHP model=cap_mim_m3_1 W=26.8 L=26.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lCHPt sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 600 30 0 0 {name=lCHPb sig_type=std_logic lab=vgp_hi}
C {devices/capa.sym} 700 0 0 0 {name=CBHP value="'4 * (12.4e-18 * 26.8 * 26.8 + 41e-18 * 4 * 26.8)'" m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lCBHPp sig_type=std_logic lab=vgp_hi}
C {devices/lab_pin.sym} 700 30 0 0 {name=lCBHPm sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CHN model=cap_mim_m3_1 W=26.8 L=26.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=lCHNt sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 900 30 0 0 {name=lCHNb sig_type=std_logic lab=vgn_hi}
C {devices/capa.sym} 1000 0 0 0 {name=CBHN value="'4 * (12.4e-18 * 26.8 * 26.8 + 41e-18 * 4 * 26.8)'" m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=lCBHNp sig_type=std_logic lab=vgn_hi}
C {devices/lab_pin.sym} 1000 30 0 0 {name=lCBHNm sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=RHP L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=lRHPp sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 600 230 0 0 {name=lRHPm sig_type=std_logic lab=vgp_hi}
C {devices/lab_pin.sym} 580 200 0 0 {name=lRHPb sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=RHN L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=lRHNp sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 900 230 0 0 {name=lRHNm sig_type=std_logic lab=vgn_hi}
C {devices/lab_pin.sym} 880 200 0 0 {name=lRHNb sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MHP
L=1
W=125
nf=25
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
C {devices/lab_pin.sym} 620 370 0 0 {name=lMHPd sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 580 400 0 0 {name=lMHPg sig_type=std_logic lab=vgp_hi}
C {devices/lab_pin.sym} 620 430 0 0 {name=lMHPs sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 620 400 0 0 {name=lMHPb sig_type=std_logic lab=vtune}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MHN
L=1
W=125
nf=25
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
C {devices/lab_pin.sym} 920 370 0 0 {name=lMHNd sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 880 400 0 0 {name=lMHNg sig_type=std_logic lab=vgn_hi}
C {devices/lab_pin.sym} 920 430 0 0 {name=lMHNs sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 920 400 0 0 {name=lMHNb sig_type=std_logic lab=vtune}
C {devices/iopin.sym} -380 -60 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -380 -40 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -380 -20 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -380 0 0 0 {name=p4 lab=vlo}
C {devices/iopin.sym} -380 20 0 0 {name=p5 lab=vhi}
C {devices/iopin.sym} -380 40 0 0 {name=p6 lab=vss}
