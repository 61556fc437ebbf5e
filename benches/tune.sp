tune: every band at vtune 0.3 and 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* BAND AND VTUNE SEQUENCE
* The tank settles from en in band 0 at 0.3 V, then every band takes 0.3 and
* 1.5 V in a zigzag, each state held for 300 ns. The stress of bands 0 and 7
* across the range is judged by the lin bench.
.include $ROOT/benches/tune_steps.inc

* STRESSED DEVICES
* The stress list, its saved nets and the loop that writes stress.txt are in
* benches/stress.inc, shared with the modes bench.
.save v(xdut.tp) v(xdut.tn) v(vtune_drive) v(band0_drive) v(band1_drive) v(band2_drive)
+ v(vdd)

.control
set wr_singlescale
set wr_vecnames
* The trapezoidal rule lowers the frequency by (2 pi f h)^2 / 12, about
* 0.2% at 10 ps. The post-processing takes it out from the time points.
let tstep = 10e-12

tran $&tstep $&steps_stop 0 $&tstep
let vd = v(xdut.tp) - v(xdut.tn)
let code = (v(band0_drive) + 2 * v(band1_drive) + 4 * v(band2_drive)) / v(vdd)
let state = v(vtune_drive) + 10 * code
wrdata tune.txt vd state

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.include $ROOT/benches/stress.inc
.end
