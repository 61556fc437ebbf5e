main: the whole circuit clocking the two-latch divider
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

.save v(xdut.tp) v(xdut.tn) v(q2p) v(q2n) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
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
  tran 10p 130n 0 10p
  wrdata main_b{$band}_v{$vt}.txt v(xdut.tp) v(xdut.tn) v(q2p) v(q2n) i(vsupply)
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
