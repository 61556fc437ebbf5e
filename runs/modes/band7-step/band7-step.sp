band7-step: band 0 from en, band 7 at 1.2 us, back to band 0 at 2.3 us, vtune 0.9 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.param to7=1.2u to0=2.3u edge=1n
.csparam band7_stop=2.7e-6
vtune vtune_drive 0 0.9
vband0 band0_drive 0 pwl(0 0 {to7} 0 {to7+edge} {vdd} {to0} {vdd} {to0+edge} 0)
vband1 band1_drive 0 pwl(0 0 {to7} 0 {to7+edge} {vdd} {to0} {vdd} {to0+edge} 0)
vband2 band2_drive 0 pwl(0 0 {to7} 0 {to7+edge} {vdd} {to0} {vdd} {to0+edge} 0)
.save v(xdut.tp) v(xdut.tn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.vmid) v(xdut.xamp.vctl) v(xdut.xamp.vpk)
+ v(xdut.xcore.xbank_sw0) v(xdut.xcore.xbank_sw1) v(xdut.xcore.xbank_sw2) v(xdut.xcore.xbank_a0) v(xdut.xcore.xbank_a1)
+ v(xdut.xcore.xbank_a2) v(xdut.xcore.xbank_b0) v(xdut.xcore.xbank_b1) v(xdut.xcore.xbank_b2)
+ v(xdut.xcore.xbank_q0) v(xdut.xcore.xbank_q1) v(xdut.xcore.xbank_q2) v(xdut.vbg) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 10p $&band7_stop 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let gd = v(xdut.gn) - v(xdut.tp)
let gd2 = v(xdut.gp) - v(xdut.tn)
wrdata band7.txt vd gd gd2 v(xdut.tp) v(xdut.tn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.vmid) v(xdut.xamp.vctl) v(xdut.xamp.vpk) v(xdut.xcore.xbank_sw0) v(xdut.xcore.xbank_sw1) v(xdut.xcore.xbank_sw2) v(xdut.xcore.xbank_a0) v(xdut.xcore.xbank_a1) v(xdut.xcore.xbank_a2) v(xdut.xcore.xbank_b0) v(xdut.xcore.xbank_b1) v(xdut.xcore.xbank_b2) v(xdut.xcore.xbank_q0) v(xdut.xcore.xbank_q1) v(xdut.xcore.xbank_q2) v(xdut.vbg) i(vsupply)
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
