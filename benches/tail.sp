tail: the mirror gate from en with the tank running, band 0 at vtune 0.3 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bands.inc

vtune vtune_drive 0 0.3

.save v(xdut.tp) v(xdut.tn) v(en) v(xdut.xtail.ng)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1u 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let tailgate = v(xdut.xtail.ng)
wrdata tail_b0.txt vd v(en) tailgate

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
