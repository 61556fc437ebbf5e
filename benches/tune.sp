tune: every band at vtune 0.3 and 1.5 V
.include $ROOT/spice/redtankvco.spice
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/benches/fixture.inc

* BAND AND VTUNE SEQUENCE
* The tank settles from en in band 0 at 0.3 V, then every band takes 0.3 and
* 1.5 V in a zigzag, each state held for 300 ns. The stress of bands 0 and 7
* across the range is judged by the lin bench.
.include $ROOT/benches/tune_steps.inc

* STRESSED DEVICES
* Every 1.8 V device that sees the tank swing or its ripple, each gate against
* its drain, source and body; 0 is vss. The lists are read in step. Nets
* inside the drawn core carry the extracted names (xbank_a0 for xbank.a0).
.save v(xdut.tp) v(xdut.tn) v(vtune_drive) v(band0_drive) v(band1_drive) v(band2_drive)
+ v(vtune) v(band0) v(band1) v(band2) v(outn)
+ v(outp) v(vdd) v(xdut.gn) v(xdut.gp) v(xdut.tail) v(xdut.vbg) v(xdut.vmid) v(xdut.vsw)
+ v(xdut.xamp.vctl) v(xdut.xamp.vpk) v(xdut.xamp.vrep) v(xdut.xbuffer.src)
+ v(xdut.xcore.xbank_a0) v(xdut.xcore.xbank_a1) v(xdut.xcore.xbank_a2)
+ v(xdut.xcore.xbank_b0) v(xdut.xcore.xbank_b1) v(xdut.xcore.xbank_b2)
+ v(xdut.xcore.xbank_inv0) v(xdut.xcore.xbank_inv1) v(xdut.xcore.xbank_inv2)
+ v(xdut.xcore.xbank_q0) v(xdut.xcore.xbank_q1) v(xdut.xcore.xbank_q2)
+ v(xdut.xcore.xbank_sw0) v(xdut.xcore.xbank_sw1) v(xdut.xcore.xbank_sw2)
+ v(xdut.xcore.xvar_vgn_hi) v(xdut.xcore.xvar_vgn_lo) v(xdut.xcore.xvar_vgp_hi)
+ v(xdut.xcore.xvar_vgp_lo) v(xdut.xtail.band0_n) v(xdut.xtail.band1_n)
+ v(xdut.xtail.band2_n) v(xdut.xtail.d0) v(xdut.xtail.d1) v(xdut.xtail.d2)
+ v(xdut.xtail.ng)

.control
set wr_singlescale
set wr_vecnames
* The trapezoidal rule lowers the frequency by (2 pi f h)^2 / 12, about
* 0.2% at 10 ps. The post-processing takes it out from the time points.
let tstep = 10e-12

* STRESS LIST
set stress_labels = ( pair.m1:tp pair.m1:tail pair.m1:0 pair.m2:tn pair.m2:tail
+ pair.m2:0 varactor.mlp:vtune varactor.mlp:0 varactor.mln:vtune varactor.mln:0
+ varactor.mhp:vtune varactor.mhn:vtune bank.ms0:a0 bank.ms0:b0 bank.ms0:0 bank.mqp0:q0
+ bank.mqp0:vmid bank.mqn0:q0 bank.mqn0:0 bank.inverter0:inv0 bank.inverter0:vsw
+ bank.inverter0:0 tail.switch0:tail tail.switch0:d0 tail.switch0:0
+ tail.inverter0:band0_n tail.inverter0:vsw tail.inverter0:0 bank.ms1:a1 bank.ms1:b1
+ bank.ms1:0 bank.mqp1:q1 bank.mqp1:vmid bank.mqn1:q1 bank.mqn1:0 bank.inverter1:inv1
+ bank.inverter1:vsw bank.inverter1:0 tail.switch1:tail tail.switch1:d1 tail.switch1:0
+ tail.inverter1:band1_n tail.inverter1:vsw tail.inverter1:0 bank.ms2:a2 bank.ms2:b2
+ bank.ms2:0 bank.mqp2:q2 bank.mqp2:vmid bank.mqn2:q2 bank.mqn2:0 bank.inverter2:inv2
+ bank.inverter2:vsw bank.inverter2:0 tail.switch2:tail tail.switch2:d2 tail.switch2:0
+ tail.inverter2:band2_n tail.inverter2:vsw tail.inverter2:0 tail.m4:tail tail.m4:0
+ amplitude.m3:vdd amplitude.m3:vpk amplitude.m3:0 amplitude.m4:vdd amplitude.m4:vpk
+ amplitude.m4:0 amplitude.m6:vdd amplitude.m6:vrep amplitude.m6:0 amplitude.m16:tail
+ amplitude.m16:0 buffer.m1:outn buffer.m1:src buffer.m1:0 buffer.m2:outp buffer.m2:src
+ buffer.m2:0 )
set stress_gates = ( xdut.gn xdut.gn xdut.gn xdut.gp xdut.gp xdut.gp
+ xdut.xcore.xvar_vgp_lo xdut.xcore.xvar_vgp_lo xdut.xcore.xvar_vgn_lo
+ xdut.xcore.xvar_vgn_lo xdut.xcore.xvar_vgp_hi xdut.xcore.xvar_vgn_hi
+ xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0
+ xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 band0 band0 band0
+ xdut.xtail.band0_n xdut.xtail.band0_n xdut.xtail.band0_n band0 band0 band0
+ xdut.xcore.xbank_sw1 xdut.xcore.xbank_sw1 xdut.xcore.xbank_sw1 xdut.xcore.xbank_sw1
+ xdut.xcore.xbank_sw1 xdut.xcore.xbank_sw1 xdut.xcore.xbank_sw1 band1 band1 band1
+ xdut.xtail.band1_n xdut.xtail.band1_n xdut.xtail.band1_n band1 band1 band1
+ xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2
+ xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2 band2 band2 band2
+ xdut.xtail.band2_n xdut.xtail.band2_n xdut.xtail.band2_n band2 band2 band2
+ xdut.xtail.ng xdut.xtail.ng xdut.gp xdut.gp xdut.gp xdut.gn xdut.gn xdut.gn xdut.vbg
+ xdut.vbg xdut.vbg xdut.xamp.vctl xdut.xamp.vctl xdut.gp xdut.gp xdut.gp xdut.gn
+ xdut.gn xdut.gn )
set stress_others = ( xdut.tp xdut.tail 0 xdut.tn xdut.tail 0 vtune 0 vtune 0 vtune
+ vtune xdut.xcore.xbank_a0 xdut.xcore.xbank_b0 0 xdut.xcore.xbank_q0 xdut.vmid
+ xdut.xcore.xbank_q0 0 xdut.xcore.xbank_inv0 xdut.vsw 0 xdut.tail xdut.xtail.d0 0
+ xdut.xtail.band0_n xdut.vsw 0 xdut.xcore.xbank_a1 xdut.xcore.xbank_b1 0
+ xdut.xcore.xbank_q1 xdut.vmid xdut.xcore.xbank_q1 0 xdut.xcore.xbank_inv1 xdut.vsw 0
+ xdut.tail xdut.xtail.d1 0 xdut.xtail.band1_n xdut.vsw 0 xdut.xcore.xbank_a2
+ xdut.xcore.xbank_b2 0 xdut.xcore.xbank_q2 xdut.vmid xdut.xcore.xbank_q2 0
+ xdut.xcore.xbank_inv2 xdut.vsw 0 xdut.tail xdut.xtail.d2 0 xdut.xtail.band2_n
+ xdut.vsw 0 xdut.tail 0 vdd xdut.xamp.vpk 0 vdd xdut.xamp.vpk 0 vdd xdut.xamp.vrep 0
+ xdut.tail 0 outn xdut.xbuffer.src 0 outp xdut.xbuffer.src 0 )

tran $&tstep $&steps_stop 0 $&tstep
let vd = v(xdut.tp) - v(xdut.tn)
let code = (v(band0_drive) + 2 * v(band1_drive) + 4 * v(band2_drive)) / v(vdd)
let state = v(vtune_drive) + 10 * code
wrdata tune.txt vd state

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
  echo "$label $&peak" >> stress.txt
  let index = index + 1
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
