timestep: frequency of band 0 at 0.3 V and band 7 at 1.5 V against the largest time step
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bands.inc

.param vtune_v=0.3
vtune vtune_drive 0 {vtune_v}

.save v(xdut.tp) v(xdut.tn)

.control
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
  foreach step 5e-12 10e-12 20e-12
    reset
    tran $step $&tstop 0 $step
    let vd = v(xdut.tp) - v(xdut.tn)
    * 100 whole cycles from 100 ns before the end
    meas tran cycles100 TRIG vd VAL=0 TD=600n RISE=1 TARG vd VAL=0 TD=600n RISE=101
    let f_ghz = 100 / cycles100 / 1e9
    echo "* band $band, vtune $vt V, largest step $step s"
    echo "f_ghz = $&f_ghz"
    destroy all
  end
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
