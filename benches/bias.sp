* vco_bias outputs, supply current, vmid load and vbg step, band 0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 ibias 100u
rshunt ibias 0 1meg

* CONTROLS
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_src en 1k
vb0 band0_src 0 0
vb1 band1_src 0 0
vb2 band2_src 0 0
rb0 band0_src band0 1k
rb1 band1_src band1 1k
rb2 band2_src band2 1k

* BIAS CELLS
xtail ibias en band0 band1 band2 tail nbias vdd 0 vco_tail
xbias nbias en vbg vvar vmid vdd 0 vco_bias

* STAND-IN CORE
* Two pair devices with their gates on vbg and drains on vdd, which do not oscillate.
* vcore measures the tail current.
vcore vdd core 0
xpairp core vbg tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xpairn core vbg tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* LOADS
* The bank's largest DC load on vmid at 2 us, then a 10 uA step out of vbg at 3 us.
ivmid vmid 0 pwl(0 0 2u 0 2.001u 100u)
ivbg vbg 0 pwl(0 0 3u 0 3.001u 10u)

.control
set num_threads=1
save v(vbg) v(vvar) v(vmid) v(tail) v(xtail.d0) v(xtail.d1) v(xtail.d2) i(vdd) i(vcore)
tran 0.5n 4u 0 1n

* DISABLED
meas tran idd_off avg i(vdd) from=30n to=45n
let ioff_ua = -idd_off * 1e6
print ioff_ua

* ENABLED
meas tran vbg_v avg v(vbg) from=1.9u to=2u
meas tran vvar_v avg v(vvar) from=1.9u to=2u
meas tran vmid_v avg v(vmid) from=1.9u to=2u
meas tran tail_v avg v(tail) from=1.9u to=2u
meas tran idd avg i(vdd) from=1.9u to=2u
meas tran icore avg i(vcore) from=1.9u to=2u
* The 100 uA reference is counted with the supply current of both cells.
let ibias_total_ma = (100u - idd - icore) * 1e3
print vbg_v vvar_v vmid_v tail_v ibias_total_ma

* BAND LEGS
* Drain of the widest band leg and the drop across its switch
meas tran leg_vds_v avg v(xtail.d2) from=1.9u to=2u
let switch_drop_mv = (tail_v - leg_vds_v) * 1e3
print leg_vds_v switch_drop_mv

* VMID UNDER LOAD
meas tran vmid_load_v avg v(vmid) from=2.9u to=3u
print vmid_load_v

* VBG STEP
* vbg is held by the multiplier's loop. The undershoot below the final value, as a share
* of the final shift, stands for the loop's damping (about 23% at 45 degrees of margin).
meas tran vbg_step_min min v(vbg) from=3u to=4u
meas tran vbg_step_end avg v(vbg) from=3.9u to=4u
let vbg_shift_mv = (vbg_v - vbg_step_end) * 1e3
let vbg_overshoot_pct = (vbg_step_end - vbg_step_min) / (vbg_v - vbg_step_end) * 100
print vbg_shift_mv vbg_overshoot_pct

shell sh $ROOT/benches/cpu_time.sh $$
.endc

.end
