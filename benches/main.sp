main: the whole circuit clocking the two-latch divider, band 0 at 0.3 V, then band 7 at 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* BAND AND VTUNE
.include $ROOT/benches/main_steps.inc

.save v(xdut.tp) v(xdut.tn) v(q2p) v(q2n) i(vsupply) v(vtune_drive) v(band2_drive) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 10p $&main_stop 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let vq = v(q2p) - v(q2n)
let state = v(vtune_drive) + 70 * v(band2_drive) / v(vdd)
wrdata main.txt vd vq i(vsupply) state

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
