v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank core: the drawn block. Pair, varactors and band bank share the drains tp and tn} -380 -300 0 0 0.4 0.4 {}
C {vco_pair.sym} 0 0 0 0 {name=xpair}
C {devices/lab_pin.sym} -80 10 0 0 {name=lxpair_10 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -80 30 0 0 {name=lxpair_30 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} -80 50 0 0 {name=lxpair_50 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -80 70 0 0 {name=lxpair_70 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -80 90 0 0 {name=lxpair_90 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 110 0 0 {name=lxpair_110 sig_type=std_logic lab=vss}
C {vco_varactor.sym} 300 0 0 0 {name=xvar}
C {devices/lab_pin.sym} 220 10 0 0 {name=lxvar_10 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 220 30 0 0 {name=lxvar_30 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 220 50 0 0 {name=lxvar_50 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 220 70 0 0 {name=lxvar_70 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 220 90 0 0 {name=lxvar_90 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 220 110 0 0 {name=lxvar_110 sig_type=std_logic lab=vss}
C {vco_bank.sym} 600 0 0 0 {name=xbank}
C {devices/lab_pin.sym} 520 10 0 0 {name=lxbank_10 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 520 30 0 0 {name=lxbank_30 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 520 50 0 0 {name=lxbank_50 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 520 70 0 0 {name=lxbank_70 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 520 90 0 0 {name=lxbank_90 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 520 110 0 0 {name=lxbank_110 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 520 130 0 0 {name=lxbank_130 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 520 150 0 0 {name=lxbank_150 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -380 -180 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -380 -160 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} -380 -140 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -380 -120 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} -380 -100 0 0 {name=p6 lab=vtune}
C {devices/iopin.sym} -380 -80 0 0 {name=p7 lab=vlo}
C {devices/iopin.sym} -380 -60 0 0 {name=p8 lab=vhi}
C {devices/iopin.sym} -380 -40 0 0 {name=p9 lab=vmid}
C {devices/iopin.sym} -380 -20 0 0 {name=p10 lab=vsw}
C {devices/iopin.sym} -380 0 0 0 {name=p11 lab=band0}
C {devices/iopin.sym} -380 20 0 0 {name=p12 lab=band1}
C {devices/iopin.sym} -380 40 0 0 {name=p13 lab=band2}
C {devices/iopin.sym} -380 60 0 0 {name=p14 lab=vss}
