core: the whole circuit around the drawn core, band 0 at 0.3 V, then band 7 at 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/spice/xfmr.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/build/netlist/vco_pair.spice
.include $ROOT/build/netlist/vco_varactor.spice
.include $ROOT/build/netlist/vco_bank.spice
.include $ROOT/build/netlist/vco_tail.spice
.include $ROOT/build/netlist/vco_amplitude.spice
.include $ROOT/build/netlist/vco_bias.spice
.include $ROOT/build/netlist/vco_buffer.spice
.include $ROOT/build/netlist/cml_latch.spice
.include $ROOT/benches/fixture.inc

* BAND AND VTUNE
* vco_core is the only listed cell of its configuration, so the deck brings
* the rest of the circuit itself. The run is the main bench's.
.param change=1.1u
* The amplitude loop takes about 1 us to settle after the step from band 0 to
* band 7. With 0.45 us, 11 of 100 mismatch samples at tt were still drifting
* by 2% in band 7 (runs/mismatch).
.csparam main_stop=2.1e-6
vtune vtune_drive 0 pwl(0 0.3 {change} 0.3 {change+1n} 1.5)
vband0 band0_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vband1 band1_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vband2 band2_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})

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
