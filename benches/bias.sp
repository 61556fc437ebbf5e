bias: vco_bias outputs with en low and high, vmid and vsw under load, vbg held while disabled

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

* LOADS
* 2 uA out of vmid from 0.5 us (en low) and again from 4 us (en high), 20 uA out
* of vsw from 4.5 us, a 10 uA step out of vbg at 5 us.
ivmid vmid 0 pwl(0 0 0.5u 0 0.501u 2u 0.9u 2u 0.901u 0 4u 0 4.001u 2u)
ivsw vsw 0 pwl(0 0 4.5u 0 4.501u 20u)
ivbg vbg 0 pwl(0 0 5u 0 5.001u 10u)

.control
set num_threads=1
save v(vbg) v(vlo) v(vhi) v(vmid) v(vsw) i(vdd)
tran 1n 6u 0 2n

* EN LOW
meas tran idd_off avg i(vdd) from=0.3u to=0.45u
meas tran vmid_off_v avg v(vmid) from=0.4u to=0.45u
meas tran vmid_off_load_v avg v(vmid) from=0.85u to=0.9u
meas tran vsw_off_v avg v(vsw) from=0.4u to=0.45u
meas tran vbg_off_v avg v(vbg) from=0.4u to=0.45u
meas tran vbg_off_load_v avg v(vbg) from=0.85u to=0.9u
meas tran vbg_off_min_v min v(vbg) from=0 to=1u
meas tran vlo_off_v avg v(vlo) from=0.4u to=0.45u
meas tran vhi_off_v avg v(vhi) from=0.4u to=0.45u
let idd_off_ua = -idd_off * 1e6
print idd_off_ua vmid_off_v vmid_off_load_v vsw_off_v
print vbg_off_v vbg_off_load_v vbg_off_min_v vlo_off_v vhi_off_v

* EN HIGH
meas tran vbg_v avg v(vbg) from=3.9u to=4u
meas tran vlo_v avg v(vlo) from=3.9u to=4u
meas tran vhi_v avg v(vhi) from=3.9u to=4u
meas tran vmid_v avg v(vmid) from=3.9u to=4u
meas tran vsw_v avg v(vsw) from=3.9u to=4u
meas tran idd avg i(vdd) from=3.9u to=4u
let idd_ua = -idd * 1e6
print vbg_v vlo_v vhi_v vmid_v vsw_v idd_ua

* SETTLING FROM EN
* Time from en to vbg, vlo and vhi within 1% of their final values
let vbg_level = 0.99 * vbg_v
let vlo_level = 0.99 * vlo_v
let vhi_level = 0.99 * vhi_v
meas tran vbg_in when v(vbg) = $&vbg_level cross=1
meas tran vlo_in when v(vlo) = $&vlo_level cross=1
meas tran vhi_in when v(vhi) = $&vhi_level cross=1
let vbg_settle_us = (vbg_in - 1u) * 1e6
let vlo_settle_us = (vlo_in - 1u) * 1e6
let vhi_settle_us = (vhi_in - 1u) * 1e6
print vbg_settle_us vlo_settle_us vhi_settle_us

* LOADED
meas tran vmid_load_v avg v(vmid) from=4.4u to=4.5u
meas tran vsw_load_v avg v(vsw) from=4.9u to=5u
meas tran vbg_load_v avg v(vbg) from=5.9u to=6u
print vmid_load_v vsw_load_v vbg_load_v

* NOISE AT 1 MHZ
* Output noise of each bias that reaches the tank, enabled, for the phase-noise
* budget. The stand-in diode's noise is included, as the tail's reference would be.
destroy all
foreach output vlo vhi vbg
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
