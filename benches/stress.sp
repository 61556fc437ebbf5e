stress: band 7 at vtune 1.0 V from en, every stressed gate over the whole record
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* One state, where the pair's gate to drain peaks mid-tune at ff_cold: the
* tank grows from en, the loop settles, and the record ends 1.2 us after en.
vtune vtune_drive 0 1.0
vband0 band0_drive 0 {vdd}
vband1 band1_drive 0 {vdd}
vband2 band2_drive 0 {vdd}

.control
tran 10p 1.22u 0 10p
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.include $ROOT/benches/stress.inc
.end
