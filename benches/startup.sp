startup: band 0 from en at vtune 0.3 and 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bands.inc

.param vtune_v=0.3
vtune vtune_drive 0 {vtune_v}

.save v(xdut.tp) v(xdut.tn) v(en)

.control
set wr_singlescale
set wr_vecnames
foreach vt 0.3 1.5
  alterparam vtune_v = $vt
  reset
  tran 10p 2.5u 0 10p
  let vd = v(xdut.tp) - v(xdut.tn)
  wrdata startup_v{$vt}.txt vd v(en)
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
