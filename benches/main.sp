main: the whole circuit clocking the two-latch divider, band 0 at 0.3 V and band 7 at 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

.param vtune_v=0.3
vtune vtune_drive 0 {vtune_v}

.save v(xdut.tp) v(xdut.tn) v(q2p) v(q2n) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
let tstep = 10e-12
let tstop = 700e-9
foreach band 0 7
  if $band = 0
    set vt = 0.3
  else
    set vt = 1.5
  end
  let bit = floor($band / 4)
  alterparam band0_v = $&bit
  alterparam band1_v = $&bit
  alterparam band2_v = $&bit
  alterparam vtune_v = $vt
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(xdut.tp) - v(xdut.tn)
  let vq = v(q2p) - v(q2n)
  wrdata main_b{$band}_v{$vt}.txt vd vq i(vsupply)
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
