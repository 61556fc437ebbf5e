tune: every band at vtune 0.3 and 1.5 V, bands 0 and 7 across the range for stress
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* BAND AND VTUNE SEQUENCE
* The tank settles from en in band 0 at 0.3 V. Bands 0 and 7 then sweep the
* range and the bands between take 0.3 and 1.5 V, each state held for 230 ns.
.include $ROOT/benches/tune_steps.inc

* STRESSED DEVICES
* The stress list, its saved nets and the loop that writes stress.txt are in
* benches/stress.inc, shared with the modes bench.
.save v(xdut.tp) v(xdut.tn) v(vtune_drive) v(band0_drive) v(band1_drive) v(band2_drive)
+ v(vdd)

.control
set wr_singlescale
set wr_vecnames
* The trapezoidal rule lowers the frequency by (2 pi f h)^2 / 12, so 4 ps
* keeps it within 0.05% (runs/timestep).
let tstep = 4e-12

tran $&tstep $&tune_stop 0 $&tstep
let vd = v(xdut.tp) - v(xdut.tn)
let code = (v(band0_drive) + 2 * v(band1_drive) + 4 * v(band2_drive)) / v(vdd)
let state = v(vtune_drive) + 10 * code
wrdata tune.txt vd state

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.include $ROOT/benches/stress.inc
.end
