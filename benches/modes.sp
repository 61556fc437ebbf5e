modes: en off and on, then band 0 to 4, 7 and back to 0 while running, vtune 0.9 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* SEQUENCE
* en rises at 20 ns, falls at 1.2 us and rises again at 1.6 us. The band code
* goes from 0 to 4 at 2.8 us, to 7 at 3.2 us and back to 0 at 3.6 us. The step
* from 4 to 7 turns switches 0 and 1 off while switch 2 is already off, so the
* charge that vmid gives them reaches an off switch's channel.
.param en_off_at=1.2u en_on_at=1.6u
.csparam modes_stop=4.2e-6
vtune vtune_drive 0 0.9
vband0 band0_drive 0 pwl(0 0 3.2u 0 3.201u {vdd} 3.6u {vdd} 3.601u 0)
vband1 band1_drive 0 pwl(0 0 3.2u 0 3.201u {vdd} 3.6u {vdd} 3.601u 0)
vband2 band2_drive 0 pwl(0 0 2.8u 0 2.801u {vdd} 3.6u {vdd} 3.601u 0)

* Net names inside the drawn core are the extracted ones (xbank_a0 for xbank.a0).
.save v(xdut.tp) v(xdut.tn) v(xdut.vmid) v(en) v(band0_drive) v(band1_drive)
+ v(band2_drive) v(vdd) v(xdut.xcore.xbank_sw0) v(xdut.xcore.xbank_sw1)
+ v(xdut.xcore.xbank_sw2) v(xdut.xcore.xbank_a0) v(xdut.xcore.xbank_a1)
+ v(xdut.xcore.xbank_a2) v(xdut.xcore.xbank_b0) v(xdut.xcore.xbank_b1)
+ v(xdut.xcore.xbank_b2)

.control
set wr_singlescale
set wr_vecnames
tran 10p $&modes_stop 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let vmid = v(xdut.vmid)
let bit0 = v(band0_drive) / v(vdd)
let bit1 = v(band1_drive) / v(vdd)
let bit2 = v(band2_drive) / v(vdd)
let band = bit0 + 2 * bit1 + 4 * bit2
let sw0 = v(xdut.xcore.xbank_sw0)
let sw1 = v(xdut.xcore.xbank_sw1)
let sw2 = v(xdut.xcore.xbank_sw2)
let a0 = v(xdut.xcore.xbank_a0)
let a1 = v(xdut.xcore.xbank_a1)
let a2 = v(xdut.xcore.xbank_a2)
let b0 = v(xdut.xcore.xbank_b0)
let b1 = v(xdut.xcore.xbank_b1)
let b2 = v(xdut.xcore.xbank_b2)
wrdata modes.txt vd vmid v(en) band bit0 bit1 bit2 sw0 sw1 sw2 a0 a1 a2 b0 b1 b2

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
