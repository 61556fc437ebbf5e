timestep: frequency of band 0 at 0.3 V and band 7 at 1.5 V against the largest time step
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bands.inc

.param vtune_v=0.3
vtune vtune_drive 0 {vtune_v}

.save v(xdut.tp) v(xdut.tn)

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
  * Only the last 150 ns are kept, at the simulator's own time points.
  foreach step 1 10
    reset
    tran {$step}p 700n 550n {$step}p
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata timestep_b{$band}_{$step}ps.txt vd
    destroy all
  end
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
