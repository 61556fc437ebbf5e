lin: bands 0 and 7 from 0.4 to 1.4 V in 0.2 V steps
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

.save v(xdut.tp) v(xdut.tn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(vtune)
+ v(xdut.xcore.xvar.vgp) v(xdut.xcore.xvar.vgn)
+ v(xdut.xcore.xbank.a0) v(xdut.xcore.xbank.b0) v(xdut.xcore.xbank.sw0)
+ v(xdut.xcore.xbank.a1) v(xdut.xcore.xbank.b1) v(xdut.xcore.xbank.sw1)
+ v(xdut.xcore.xbank.a2) v(xdut.xcore.xbank.b2) v(xdut.xcore.xbank.sw2)
+ v(outp) v(outn) v(xdut.xbuffer.src)

.control
set wr_singlescale
set wr_vecnames
foreach band 0 7
  foreach vt 0.4 0.6 0.8 1.0 1.2 1.4
    let bit = floor($band / 4)
    alterparam band0_v = $&bit
    alterparam band1_v = $&bit
    alterparam band2_v = $&bit
    alterparam vtune_v = $vt
    reset
    tran 10p 100n 0 10p
    wrdata lin_b{$band}_v{$vt}.txt v(xdut.tp) v(xdut.tn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(vtune) v(xdut.xcore.xvar.vgp) v(xdut.xcore.xvar.vgn) v(xdut.xcore.xbank.a0) v(xdut.xcore.xbank.b0) v(xdut.xcore.xbank.sw0) v(xdut.xcore.xbank.a1) v(xdut.xcore.xbank.b1) v(xdut.xcore.xbank.sw1) v(xdut.xcore.xbank.a2) v(xdut.xcore.xbank.b2) v(xdut.xcore.xbank.sw2) v(outp) v(outn) v(xdut.xbuffer.src)
    destroy all
  end
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
