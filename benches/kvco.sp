kvco: band 7 down from 1.4 to 0.4 V in 0.1 V steps, then band 0 up
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* The lin bench's sequence on a 0.1 V grid, outside CI (make kvco)
.include $ROOT/benches/kvco_steps.inc
.include $ROOT/benches/stepped_run.inc
.include $ROOT/benches/stress.inc
.end
