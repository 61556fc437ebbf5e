cmode: common mode of the pair's gates and drains in the main bench's run, for the 19 GHz loop
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* BAND AND VTUNE
.include $ROOT/benches/main_steps.inc

.save v(xdut.tp) v(xdut.tn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.vbg)

.control
set wr_singlescale
set wr_vecnames
tran 10p $&main_stop 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let gate_cm = (v(xdut.gp) + v(xdut.gn)) / 2
let drain_cm = (v(xdut.tp) + v(xdut.tn)) / 2
let tail = v(xdut.tail)
let vbg = v(xdut.vbg)
wrdata cmode.txt vd gate_cm drain_cm tail vbg

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
