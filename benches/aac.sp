aac: boost current's response to a 10% step of ibias, band 0 at vtune 0.9 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bands.inc

vtune vtune_drive 0 0.9

.save v(xdut.tp) v(xdut.tn) @m.xdut.xamp.xm16.msky130_fd_pr__nfet_01v8[id] @iref[current]

.control
set wr_singlescale
set wr_vecnames

* The loop settles from en before the step, and the record ends once the boost
* has settled again.
alterparam ibias_step = 0.1
alterparam ibias_step_at = 1.1u
reset
tran 10p 1.8u 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let iboost = @m.xdut.xamp.xm16.msky130_fd_pr__nfet_01v8[id]
let iref = @iref[current]
wrdata aac_b0.txt vd iboost iref

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
