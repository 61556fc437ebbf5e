tail: the tail mirror from en, loaded by the core, which is not kicked
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* A differential load across the tank holds the core at its operating point,
* since numerical noise alone starts it at ff_cold. It carries no common-mode
* current, so the tail keeps the load it has before the tank starts.
rdamp xdut.tp xdut.tn 20

.save v(en) v(xdut.xtail.ng)

.control
set wr_singlescale
set wr_vecnames

* Without noise the balanced core and divider stay at their operating point,
* so the tank does not start and kick the mirror gate. The noise sources'
* steps are lengthened too, because each step is a breakpoint.
alterparam tank_noise = 0
alterparam divider_noise = 0
alterparam tank_step = 1n
alterparam divider_step = 1n
alterparam en_start = 0
alterparam en_at = 50n
foreach band 0 7
  let bit = floor($band / 4)
  alterparam band0_v = $&bit
  alterparam band1_v = $&bit
  alterparam band2_v = $&bit
  reset
  tran 0.5n 1.5u 0 1n
  let tailgate = v(xdut.xtail.ng)
  wrdata tail_b{$band}.txt v(en) tailgate
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
