tank: differential impedance and idle noise of the tank, bands 0 and 7 at vtune 0.3 and 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.param vtune_v=0.3 band_v=0 itail_ma=7

* SUPPLIES AND BIAS
* Ideal vbg, vlo, vhi, vmid and vsw stand in for the bias cell, and the tail
* is an ideal current: this is a block bench for sizing the tank.
vsupply vdd 0 {vdd}
vbg vbg_drive 0 1.15
rbg vbg_drive vbg 1k
vlo vlo_drive 0 1.05
rlo vlo_drive vlo 1k
vhi vhi_drive 0 1.5
rhi vhi_drive vhi 1k
vmid vmid_drive 0 0.8
rmid vmid_drive vmid 1k
vsw vsw_drive 0 1.6
rsw vsw_drive vsw 1k
itail tail 0 {itail_ma * 1m}

* PIN DRIVERS
vband band_drive 0 {band_v * vdd}
rband0 band_drive band0 1k
rband1 band_drive band1 1k
rband2 band_drive band2 1k
vtune vtune_drive 0 {vtune_v}
rtune vtune_drive vtune 1k
ctune vtune 0 10p

* TANK
xcore tp tn gp gn tail vtune vlo vhi vmid vsw band0 band1 band2 0 vco_core
xxfmr p1 p2 vdd s1 s2 vbg 0 xfmr rsheet={rm5}
xleads tp tn gp gn p1 p2 s1 s2 tail 0 core_leads rsheet={rm5}

* 1 A into tp and out of tn, so v(tp) - v(tn) reads as the impedance
iprobe tn tp dc 0 ac 1

.save v(tp) v(tn)

.control
set num_threads=1
foreach tail_ma 7 0
  foreach band_high 0 1
    foreach vt 0.3 1.5
      alterparam itail_ma = $tail_ma
      alterparam band_v = $band_high
      alterparam vtune_v = $vt
      reset
      ac lin 2001 1g 5g
      let z = v(tp) - v(tn)
      let z_imag = imag(z)
      let z_real = real(z)
      meas ac fres when z_imag = 0 fall = 1 > /dev/null
      meas ac rp find z_real at = fres > /dev/null
      let fres_ghz = fres / 1e9
      let band = 7 * $band_high
      echo "* band $&band, vtune $vt V, tail $tail_ma mA"
      if $tail_ma = 0
        echo "fres_off_ghz = $&fres_ghz"
        echo "rp_off_ohm = $&rp"

        * noise current of the idle tank at its resonance, for the benches' seed
        let fstop = fres * 1.001
        * reset forgets this save, and without it .save leaves noise nothing to keep
        save onoise_spectrum inoise_spectrum onoise_total inoise_total
        noise v(tp, tn) iprobe lin 2 $&fres $&fstop
        * noise leaves its integrated plot current; the spectrum is the one before
        setplot previous
        let noise_pa = inoise_spectrum[0] * 1e12
        echo "tank_noise_pa_rthz = $&noise_pa"
      else
        echo "fres_ghz = $&fres_ghz"
        echo "rp_ohm = $&rp"
      end
      destroy all
    end
  end
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
