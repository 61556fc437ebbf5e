modes: en off and on, then the band search's steps 0, 4, 3, 4, 7 and 0 while running, vtune 0.9 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* SEQUENCE
* en rises at 20 ns, falls at 1.2 us and rises again at 1.6 us. Each band is
* then held 1.1 us or more before the next step: 0 to 4 at 2.8 us, 4 to 3 at
* 3.9 us, 3 to 4 at 5.0 us (the carry step, switches 0 and 1 open while 2
* closes), 4 to 7 at 6.1 us and 7 to 0 at 7.2 us (all three switches close).
* Band 7's swing steps down across vtune 1.0 V at ff_cold (1.01 V at 0.9 V
* and 0.83 V at 1.1 V in tune, runs/modes/checks), so 0.9 V is the side of
* the middle of the range with the larger swing.
.param en_off_at=1.2u en_on_at=1.6u
.param to4=2.8u to3=3.9u back4=5.0u to7=6.1u to0=7.2u edge=1n
.csparam modes_stop=7.8e-6
vtune vtune_drive 0 0.9
vband0 band0_drive 0 pwl(0 0 {to3} 0 {to3+edge} {vdd} {back4} {vdd} {back4+edge} 0
+ {to7} 0 {to7+edge} {vdd} {to0} {vdd} {to0+edge} 0)
vband1 band1_drive 0 pwl(0 0 {to3} 0 {to3+edge} {vdd} {back4} {vdd} {back4+edge} 0
+ {to7} 0 {to7+edge} {vdd} {to0} {vdd} {to0+edge} 0)
vband2 band2_drive 0 pwl(0 0 {to4} 0 {to4+edge} {vdd} {to3} {vdd} {to3+edge} 0
+ {back4} 0 {back4+edge} {vdd} {to0} {vdd} {to0+edge} 0)

* Net names inside the drawn core are the extracted ones (xbank_a0 for
* xbank.a0). benches/stress.inc saves the stressed nets.
.save v(en) v(band0_drive) v(band1_drive) v(band2_drive)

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
.include $ROOT/benches/stress.inc
.end
