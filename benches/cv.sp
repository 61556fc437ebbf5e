cv: large-signal C-V of vco_varactor and of each slice at 2.45 GHz, vtune 0.3 to 1.5 V
.include $ROOT/build/netlist/vco_varactor.spice
.param fdrive=2.45g amp=0.5 vtune_v=0.3 vlo_v=1.05 vhi_v=1.5 lo_track=0 hi_track=0
.csparam period = {1 / fdrive}

* SUPPLIES AND BIAS
* Ideal vlo and vhi stand in for vco_bias. A slice is taken out of the sweep by
* holding its gate bias at vtune: with no gate to channel voltage it stays off,
* and its capacitance barely moves, so the sweep shows the other slice's C-V.
vsupply vdd 0 {vdd}
vtune vtune_drive 0 {vtune_v}
rtune vtune_drive vtune 1k
ctune vtune 0 10p
blo vlo_drive 0 v = {lo_track} * v(vtune) + {(1 - lo_track) * vlo_v}
rlo vlo_drive vlo 1k
bhi vhi_drive 0 v = {hi_track} * v(vtune) + {(1 - hi_track) * vhi_v}
rhi vhi_drive vhi 1k

* DIFFERENTIAL DRIVE
* The ends are driven about vdd, as the primary centre tap holds them, at the
* held 1.0 V peak differential. C is taken from the port voltage, so the 1 ohm
* source resistance drops out.
vp tp_drive 0 sin({vdd} {amp} {fdrive} 0 0 0)
rp tp_drive tp 1
vn tn_drive 0 sin({vdd} {amp} {fdrive} 0 0 180)
rn tn_drive tn 1

xvar tp tn vtune vlo vhi 0 vco_varactor

.save v(tp) v(tn) v(vtune) v(xvar.vgp_lo) v(xvar.vgn_lo) v(xvar.vgp_hi) v(xvar.vgn_hi) i(vp) i(vn)

.control
set num_threads=1
* The step divides the period, so the linearized window holds whole cycles.
let tstep = period / 200
let tsettle = 5 * period
let tstop = 25 * period
let w = 2 * pi / period
let vgate_max = 0

* slices in the sweep: 0 both, 1 lower alone, 2 upper alone
foreach slices 0 1 2
    alterparam lo_track = 0
  alterparam hi_track = 0
  if $slices = 1
    alterparam hi_track = 1
  end
  if $slices = 2
    alterparam lo_track = 1
  end
  let c_curve = vector(13)
  let index = 0
  foreach vt 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
    alterparam vtune_v = $vt
    reset
    tran $&tstep $&tstop 0 $&tstep

    * gate stress over the whole run, each gate against vtune and vss, with
    * both slices at their own biases
    let stress = vecmax(abs(v(xvar.vgp_lo) - v(vtune)))
    let stress = max(stress, vecmax(abs(v(xvar.vgn_lo) - v(vtune))))
    let stress = max(stress, vecmax(abs(v(xvar.vgp_lo))))
    let stress = max(stress, vecmax(abs(v(xvar.vgn_lo))))
    let stress = max(stress, vecmax(abs(v(xvar.vgp_hi) - v(vtune))))
    let stress = max(stress, vecmax(abs(v(xvar.vgn_hi) - v(vtune))))
    if $slices = 0
      if stress > vgate_max
        let vgate_max = stress
      end
    end

    * fundamental of port voltage and current over 20 cycles
    * The differential port current is half the difference of the currents
    * into tp and tn, and i(v) flows into the source, hence the signs.
    linearize v(tp) v(tn) i(vp) i(vn)
    let keep = (time ge tsettle - tstep / 2) and (time lt tstop - tstep / 2)
    let vd = v(tp) - v(tn)
    let id = (i(vn) - i(vp)) / 2
    let cosine = cos(w * time)
    let sine = sin(w * time)
    let weights = keep / mean(keep)
    let vc = 2 * mean(vd * cosine * weights)
    let vs = 2 * mean(vd * sine * weights)
    let ic = 2 * mean(id * cosine * weights)
    let is = 2 * mean(id * sine * weights)
    let c_ff = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / w
    echo "* slices $slices, vtune $vt V"
    echo "c_ff = $&c_ff"
    let c_curve[index] = c_ff
    let index = index + 1
    destroy all
  end

  * swing and local slope ratio from 0.4 to 1.4 V in 0.2 V steps
  let cswing_ff = c_curve[0] - c_curve[12]
  let slopes = vector(5)
  let k = 0
  while k < 5
    let slopes[k] = c_curve[2 * k + 1] - c_curve[2 * k + 3]
    let k = k + 1
  end
  let slope_ratio = vecmax(slopes) / vecmin(slopes)
  echo "* slices $slices"
  echo "cswing_ff = $&cswing_ff"
  if vecmin(slopes) > 0
    echo "slope_ratio = $&slope_ratio"
  else
    echo "* a local slope is zero or negative: the C-V is not monotonic"
  end
end

echo "vgate_v = $&vgate_max"

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
