startup: band 0 from en, and from the operating point for the final amplitude
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

.save v(xdut.tp) v(xdut.tn) v(en)

.control
set wr_singlescale
set wr_vecnames
foreach vt 0.3 1.5
  alterparam vtune_v = $vt

  * settled amplitude, grown from the operating point with en high
  alterparam en_start = 1
  reset
  tran 10p 100n 0 10p
  wrdata startup_ref_v{$vt}.txt v(xdut.tp) v(xdut.tn) v(en)
  destroy all

  * the same from en
  alterparam en_start = 0
  reset
  tran 10p 2.5u 0 10p
  wrdata startup_v{$vt}.txt v(xdut.tp) v(xdut.tn) v(en)
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
