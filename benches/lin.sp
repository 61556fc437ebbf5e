lin: bands 0 and 7 from 0.4 to 1.4 V in 0.2 V steps
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bands.inc

* VTUNE STEPS
* The tank settles from en at 0.4 V, then vtune steps up, each level held for
* one point time. A 0.2 V step settles to 0.01% in frequency within 110 ns at
* every corner (runs/ci, tune).
.param settle=1100n point=140n
vtune vtune_drive 0 pwl(0 0.4 {settle} 0.4 {settle+1n} 0.6
+ {settle+point} 0.6 {settle+point+1n} 0.8 {settle+2*point} 0.8 {settle+2*point+1n} 1.0
+ {settle+3*point} 1.0 {settle+3*point+1n} 1.2 {settle+4*point} 1.2 {settle+4*point+1n} 1.4)

.save v(xdut.tp) v(xdut.tn) v(vtune_drive)

.control
set wr_singlescale
set wr_vecnames
let tstep = 10e-12
let tstop = 1100e-9 + 5 * 140e-9
foreach band 0 7
  let bit = floor($band / 4)
  alterparam band0_v = $&bit
  alterparam band1_v = $&bit
  alterparam band2_v = $&bit
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(xdut.tp) - v(xdut.tn)
  wrdata lin_b{$band}.txt vd v(vtune_drive)
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
