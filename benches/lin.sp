lin: band 0 up from 0.4 to 1.4 V in 0.2 V steps, then band 7 down
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* The tank settles from en in band 0 at 0.4 V and steps up the range. Band 7
* then takes over at 1.4 V and steps down, 180 ns a step and 300 ns after the
* band change.
.include $ROOT/benches/lin_steps.inc
.include $ROOT/benches/stepped_run.inc
.end
