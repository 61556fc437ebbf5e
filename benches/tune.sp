tune: every band at vtune 0.3 and 1.5 V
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
foreach band 0 1 2 3 4 5 6 7
  foreach vt 0.3 1.5
    let bit0 = $band - 2 * floor($band / 2)
    let bit1 = floor($band / 2) - 2 * floor($band / 4)
    let bit2 = floor($band / 4)
    alterparam band0_v = $&bit0
    alterparam band1_v = $&bit1
    alterparam band2_v = $&bit2
    alterparam vtune_v = $vt
    reset
    tran 10p 100n 0 10p
    wrdata tune_b{$band}_v{$vt}.txt v(xdut.tp) v(xdut.tn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(vtune) v(xdut.xcore.xvar.vgp) v(xdut.xcore.xvar.vgn) v(xdut.xcore.xbank.a0) v(xdut.xcore.xbank.b0) v(xdut.xcore.xbank.sw0) v(xdut.xcore.xbank.a1) v(xdut.xcore.xbank.b1) v(xdut.xcore.xbank.sw1) v(xdut.xcore.xbank.a2) v(xdut.xcore.xbank.b2) v(xdut.xcore.xbank.sw2) v(outp) v(outn) v(xdut.xbuffer.src)
    destroy all
  end
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
