bias: vco_bias outputs with en low and high, settling after en, filter release, kicks on vmid and vsw, noise at 1 MHz

* SUPPLY AND ENABLE
vdd vdd 0 {vdd} ac 1
ven en_drive 0 dc {vdd} pwl(0 0 1u 0 1.0001u {vdd})
ren en_drive en 1k

* REFERENCE
* A diode of the tail's reference size on 100 uA stands in for vco_tail's nbias
* pin. Like the tail cell it carries no current while en is low. The dc values
* give the enabled operating point for the noise run.
iref 0 nbias dc 100u pwl(0 0 1u 0 1.001u 100u)
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

xbias nbias en vbg vlo vhi vmid vsw vdd 0 vco_bias

* KICKS
* Every output feeds gates only. A band change draws charge from vmid (the off
* channels) and vsw (the switch gates): 0.5 pC from vmid at 5 us and 1 pC from
* vsw at 6 us, each in 10 ns.
ivmid vmid 0 pwl(0 0 5u 0 5.001u 50u 5.01u 50u 5.011u 0)
ivsw vsw 0 pwl(0 0 6u 0 6.001u 100u 6.01u 100u 6.011u 0)

.control
set num_threads=1
save v(vbg) v(vlo) v(vhi) v(vmid) v(vsw) i(vdd) v(xbias.byp) v(xbias.bgt) v(xbias.lot) v(xbias.hit) v(xbias.vreg) v(vdd)
tran 1n 8u 0 2n

* EN LOW
meas tran idd_off avg i(vdd) from=0.8u to=0.95u
meas tran vmid_off_v avg v(vmid) from=0.8u to=0.95u
meas tran vsw_off_v avg v(vsw) from=0.8u to=0.95u
meas tran vbg_off_v avg v(vbg) from=0.8u to=0.95u
meas tran vlo_off_v avg v(vlo) from=0.8u to=0.95u
meas tran vhi_off_v avg v(vhi) from=0.8u to=0.95u
meas tran vdd_off avg v(vdd) from=0.8u to=0.95u
let idd_off_ua = -idd_off * 1e6
let pair_gate_drain_off_v = vdd_off - vbg_off_v
print idd_off_ua vmid_off_v vsw_off_v vbg_off_v vlo_off_v vhi_off_v pair_gate_drain_off_v

* EN HIGH
meas tran vbg_v avg v(vbg) from=4.8u to=4.9u
meas tran vlo_v avg v(vlo) from=4.8u to=4.9u
meas tran vhi_v avg v(vhi) from=4.8u to=4.9u
meas tran vmid_v avg v(vmid) from=4.8u to=4.9u
meas tran vsw_v avg v(vsw) from=4.8u to=4.9u
meas tran idd avg i(vdd) from=4.8u to=4.9u
let idd_ua = -idd * 1e6
print vbg_v vlo_v vhi_v vmid_v vsw_v idd_ua

* SETTLING FROM EN
* Time from en to within 1% of the final value, and the error left 1 us after
* en, when the benches of the whole circuit take their first window
let vbg_level = 0.99 * vbg_v
let vlo_level = 0.99 * vlo_v
let vhi_level = 0.99 * vhi_v
meas tran vbg_in when v(vbg) = $&vbg_level cross=last
meas tran vlo_in when v(vlo) = $&vlo_level cross=last
meas tran vhi_in when v(vhi) = $&vhi_level cross=last
let vbg_settle_us = (vbg_in - 1u) * 1e6
let vlo_settle_us = (vlo_in - 1u) * 1e6
let vhi_settle_us = (vhi_in - 1u) * 1e6
print vbg_settle_us vlo_settle_us vhi_settle_us
meas tran vbg_early avg v(vbg) from=1.95u to=2u
meas tran vlo_early avg v(vlo) from=1.95u to=2u
meas tran vhi_early avg v(vhi) from=1.95u to=2u
let vbg_error_mv = (vbg_early - vbg_v) * 1e3
let vlo_error_mv = (vlo_early - vlo_v) * 1e3
let vhi_error_mv = (vhi_early - vhi_v) * 1e3
print vbg_error_mv vlo_error_mv vhi_error_mv

* FILTER RELEASE
* The bypass is released when byp rises through half the supply. Each filter
* settles towards its tap, so the residue is taken against the tap's final
* value, 20 ns after byp has risen to 95% of the supply.
meas tran vdd_level avg v(vdd) from=4.8u to=4.9u
let byp_half = 0.5 * vdd_level
let byp_high = 0.95 * vdd_level
meas tran byp_rise when v(xbias.byp) = $&byp_half td=1.01u rise=1
meas tran byp_off when v(xbias.byp) = $&byp_high td=1.01u rise=1
let release_us = (byp_rise - 1u) * 1e6
let residue_time = byp_off + 20n
meas tran vbg_release find v(vbg) at=$&residue_time
meas tran vlo_release find v(vlo) at=$&residue_time
meas tran vhi_release find v(vhi) at=$&residue_time
meas tran bgt_final avg v(xbias.bgt) from=4.8u to=4.9u
meas tran lot_final avg v(xbias.lot) from=4.8u to=4.9u
meas tran hit_final avg v(xbias.hit) from=4.8u to=4.9u
let vbg_residue_mv = (vbg_release - bgt_final) * 1e3
let vlo_residue_mv = (vlo_release - lot_final) * 1e3
let vhi_residue_mv = (vhi_release - hit_final) * 1e3
print release_us vbg_residue_mv vlo_residue_mv vhi_residue_mv

* RAIL PEAK AFTER EN
meas tran vreg_peak_v max v(xbias.vreg) from=1u to=4.9u
meas tran vsw_peak_v max v(vsw) from=1u to=4.9u
print vreg_peak_v vsw_peak_v

* KICKED
meas tran vmid_kick_v min v(vmid) from=5u to=5.9u
meas tran vsw_kick_v min v(vsw) from=6u to=7.9u
meas tran vmid_end_v avg v(vmid) from=5.8u to=5.9u
meas tran vsw_end_v avg v(vsw) from=7.8u to=7.9u
print vmid_kick_v vmid_end_v vsw_kick_v vsw_end_v

* NOISE AT 1 MHZ
* Output noise of each bias that reaches the tank, enabled, for the phase-noise
* budget. The stand-in diode's noise is included, as the tail's reference would be.
destroy all
foreach output vlo vhi vbg vmid vsw
  save onoise_spectrum inoise_spectrum onoise_total inoise_total
  noise v($output) vdd lin 2 1meg 1.001meg
  setplot previous
  let density = onoise_spectrum[0] * 1e9
  echo "* $output"
  echo "noise_nv_rthz = $&density"
  destroy all
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
