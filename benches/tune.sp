tune: every band at vtune 0.3 and 1.5 V, bands 0 and 7 across the range for stress
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* VTUNE STEPS
* The tank settles from en at the first level, then vtune steps through the
* rest, each level held for one point time.
.param settle=600n point=90n v0=0.3 v1=1.5 v2=1.5 v3=1.5 v4=1.5 v5=1.5 v6=1.5
vtune vtune_drive 0 pwl(0 {v0} {settle} {v0} {settle+0.1n} {v1}
+ {settle+point} {v1} {settle+point+0.1n} {v2} {settle+2*point} {v2} {settle+2*point+0.1n} {v3}
+ {settle+3*point} {v3} {settle+3*point+0.1n} {v4} {settle+4*point} {v4} {settle+4*point+0.1n} {v5}
+ {settle+5*point} {v5} {settle+5*point+0.1n} {v6})

* STRESSED DEVICES
* Every 1.8 V device that sees the tank swing or its ripple, each gate against
* its drain, source and body; 0 is vss. The lists are read in step.
.save v(xdut.tp) v(xdut.tn) v(vtune_drive) v(vtune) v(outp) v(outn)
+ v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.xbuffer.src)

.control
set wr_singlescale
set wr_vecnames
* The trapezoidal rule lowers the frequency by (2 pi f h)^2 / 12, so 4 ps
* keeps it within 0.05% (runs/timestep).
let tstep = 4e-12

* STRESS LIST
set stress_labels = ( pair.m1:tp pair.m1:tail pair.m1:0 pair.m2:tn pair.m2:tail pair.m2:0
+ buffer.m1:outn buffer.m1:src buffer.m1:0 buffer.m2:outp buffer.m2:src buffer.m2:0 )
set stress_gates = ( xdut.gn xdut.gn xdut.gn xdut.gp xdut.gp xdut.gp
+ xdut.gp xdut.gp xdut.gp xdut.gn xdut.gn xdut.gn )
set stress_others = ( xdut.tp xdut.tail 0 xdut.tn xdut.tail 0
+ outn xdut.xbuffer.src 0 outp xdut.xbuffer.src 0 )
foreach band 0 1 2 3 4 5 6 7
  let bit0 = $band - 2 * floor($band / 2)
  let bit1 = floor($band / 2) - 2 * floor($band / 4)
  let bit2 = floor($band / 4)
  alterparam band0_v = $&bit0
  alterparam band1_v = $&bit1
  alterparam band2_v = $&bit2

  * bands 0 and 7 across the range, where stress peaks mid-tune
  if ($band = 0) | ($band = 7)
    let levels = 7
    alterparam v1 = 0.5
    alterparam v2 = 0.7
    alterparam v3 = 0.9
    alterparam v4 = 1.1
    alterparam v5 = 1.3
  else
    let levels = 2
    alterparam v1 = 1.5
    alterparam v2 = 1.5
    alterparam v3 = 1.5
    alterparam v4 = 1.5
    alterparam v5 = 1.5
  end
  reset
  let tstop = 600e-9 + (levels - 1) * 90e-9
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(xdut.tp) - v(xdut.tn)
  wrdata tune_b{$band}.txt vd v(vtune_drive)

  * largest gate voltage of each device over the whole record
  let index = 1
  while index <= $#stress_labels
    set label = $stress_labels[$&index]
    set gate = $stress_gates[$&index]
    set other = $stress_others[$&index]
    if $other eq 0
      let peak = vecmax(abs(v($gate)))
    else
      let peak = vecmax(abs(v($gate) - v($other)))
    end
    echo "$label $&peak" >> stress_b{$band}.txt
    let index = index + 1
  end
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
