lin: band 7 down from 1.4 to 0.4 V in 0.2 V steps, then band 0 up
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* The tank settles from en in band 7 at 1.4 V and steps down the range. Band 0
* then takes over at 0.4 V and steps up, 180 ns a step and 300 ns after the
* band change.
.include $ROOT/benches/lin_steps.inc
.include $ROOT/benches/stepped_run.inc
.include $ROOT/benches/stress.inc
.end
