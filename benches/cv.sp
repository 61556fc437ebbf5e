cv: large-signal C-V of vco_varactor at 2.45 GHz, vtune 0.3 to 1.5 V
.param fdrive=2.45g amp=0.05 vtune_v=0.3 vvar_v=1.44
.csparam period = {1 / fdrive}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vvar vvar_drive 0 {vvar_v}
rvar vvar_drive vvar 1k
vtune vtune_drive 0 {vtune_v}
rtune vtune_drive vtune 1k
ctune vtune 0 10p

* DIFFERENTIAL DRIVE
* The ends are driven about vdd, as the primary centre tap holds them. C is
* taken from the port voltage, so the 1 ohm source resistance drops out.
vp tp_drive 0 sin({vdd} {amp} {fdrive} 0 0 0)
rp tp_drive tp 1
vn tn_drive 0 sin({vdd} {amp} {fdrive} 0 0 180)
rn tn_drive tn 1

xvar tp tn vtune vvar 0 vco_varactor

.save v(tp) v(tn) v(vtune) v(xvar.vgp) v(xvar.vgn) i(vp) i(vn)

.control
set num_threads=1
* The step divides the period, so the linearized window holds whole cycles.
let tstep = period / 200
let tsettle = 5 * period
let tstop = 25 * period
let w = 2 * pi / period
let vgate_max = 0
let c_low = vector(2)
let c_high = vector(2)
let index = 0

foreach amplitude 0.05 0.45
  foreach vt 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
    alterparam amp = $amplitude
    alterparam vtune_v = $vt
    reset
    tran $&tstep $&tstop 0 $&tstep

    * gate stress over the whole run, settling included
    let stress = vecmax(abs(v(xvar.vgp) - v(vtune)))
    let stress_n = vecmax(abs(v(xvar.vgn) - v(vtune)))
    if stress_n > stress
      let stress = stress_n
    end
    if stress > vgate_max
      let vgate_max = stress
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
    echo "* amplitude $amplitude V, vtune $vt V"
    echo "c_ff = $&c_ff"
    if $vt = 0.3
      let c_low[index] = c_ff
    end
    if $vt = 1.5
      let c_high[index] = c_ff
    end
    destroy all
  end
  let index = index + 1
end

let swing_small = c_low[0] - c_high[0]
let swing_large = c_low[1] - c_high[1]
echo "* amplitude 0.05 V"
echo "cswing_ff = $&swing_small"
echo "* amplitude 0.45 V"
echo "cswing_ff = $&swing_large"
echo "vgate_v = $&vgate_max"

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
