loop: small-signal loop gain of the pair at full boost, band 0 at vtune 0.3 V, loop broken at the gates
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_pair.spice
.include $ROOT/build/netlist/vco_varactor.spice
.include $ROOT/build/netlist/vco_bank.spice

* SUPPLIES AND BIAS
* Ideal sources stand in for the bias cell, and the tail current for the tail
* cell and the boost leg at full current, since this is a sizing bench of the
* pair alone. 14.7 mA is what band 0 needs at ss_hot with met5 high.
vsupply vdd 0 {vdd}
vbg vbg_drive 0 1.15
rbg vbg_drive vbg 1k
vlo vlo_drive 0 1.05
rlo vlo_drive vlo 1k
vhi vhi_drive 0 1.5
rhi vhi_drive vhi 1k
vmid vmid_drive 0 0.9
rmid vmid_drive vmid 1k
vsw vsw_drive 0 1.6
rsw vsw_drive vsw 1k
itail tail 0 14.7m
itail_load tail_load 0 14.7m

* PIN DRIVERS
vband band_drive 0 0
rband0 band_drive band0 1k
rband1 band_drive band1 1k
rband2 band_drive band2 1k
vtune vtune_drive 0 0.3
rtune vtune_drive vtune 1k
ctune vtune 0 10p

* GATE DRIVE
* 1 V differential about vbg
vgp gp_drive 0 1.15 ac 0.5
rgp gp_drive gp 1
vgn gn_drive 0 1.15 ac 0.5 180
rgn gn_drive gn 1

* TANK
* The leads' gate ends are the broken loop's output, loaded by a replica of
* the pair's gates.
xpair tp tn gp gn tail 0 vco_pair
xvar tp tn vtune vlo vhi 0 vco_varactor
xbank tp tn band0 band1 band2 vmid vsw 0 vco_bank
xxfmr p1 p2 vdd s1 s2 vbg 0 xfmr rsheet={rm5}
xleads tp tn sp sn p1 p2 s1 s2 tail 0 core_leads rsheet={rm5}

* GATE LOAD REPLICA
xpair_load vdd vdd sp sn tail_load 0 vco_pair

.save v(sp) v(sn) v(gp) v(gn)

.control
set num_threads=1
ac lin 2001 1g 5g
let gain = (v(sp) - v(sn)) / (v(gp) - v(gn))
let gain_mag = mag(gain)
let gain_imag = imag(gain)
let gain_real = real(gain)

* ZERO PHASE
* The imaginary part also falls through zero where the phase rises through
* 180 degrees, so the crossing must have a positive real part.
meas ac f_zero when gain_imag = 0 fall = 1 > /dev/null
meas ac real_zero find gain_real at = f_zero > /dev/null
meas ac gain_zero find gain_mag at = f_zero > /dev/null
if real_zero le 0
  echo "Error: the loop phase crosses 180 degrees, not 0"
  quit 1
end
let loop_gain = vecmax(gain_mag)
let f_loop_ghz = f_zero / 1e9
echo "loop_gain = $&loop_gain"
echo "f_loop_ghz = $&f_loop_ghz"
echo "loop_gain_at_zero_phase = $&gain_zero"

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
