modes: en off and on, then band 0 to 7 and back while running, vtune 0.9 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* SEQUENCE
* en rises at 20 ns, falls at 1.2 us and rises again at 1.6 us; the band code
* goes from 0 to 7 at 2.8 us and back at 3.4 us.
.param en_off_at=1.2u en_on_at=1.6u
.csparam modes_stop=4.0e-6
vtune vtune_drive 0 0.9
vband0 band0_drive 0 pwl(0 0 2.8u 0 2.801u {vdd} 3.4u {vdd} 3.401u 0)
vband1 band1_drive 0 pwl(0 0 2.8u 0 2.801u {vdd} 3.4u {vdd} 3.401u 0)
vband2 band2_drive 0 pwl(0 0 2.8u 0 2.801u {vdd} 3.4u {vdd} 3.401u 0)

.save v(xdut.tp) v(xdut.tn) v(xdut.vmid) v(en) v(band2_drive) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 10p $&modes_stop 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let vmid = v(xdut.vmid)
let band = 7 * v(band2_drive) / v(vdd)
wrdata modes.txt vd vmid v(en) band

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
