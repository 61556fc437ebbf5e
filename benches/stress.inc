* Gate stress list and its measuring loop, written by benches/stress.py.
* Included after the bench's own .control block: its block runs once the
* transient is done and appends the peak of each pair to stress.txt.
.save v(xdut.gn) v(xdut.tp) v(xdut.tail) v(xdut.gp) v(xdut.tn) v(xdut.xcore.xvar_vgp_lo)
+ v(vtune) v(xdut.xcore.xvar_vgn_lo) v(xdut.xcore.xvar_vgp_hi) v(xdut.xcore.xvar_vgn_hi)
+ v(xdut.xcore.xbank_sw0) v(xdut.xcore.xbank_a0) v(xdut.xcore.xbank_b0) v(band0)
+ v(xdut.xcore.xbank_q0) v(xdut.vmid) v(xdut.xcore.xbank_inv0) v(xdut.vsw)
+ v(xdut.xtail.band0_n) v(xdut.xtail.d0) v(xdut.xcore.xbank_sw1) v(xdut.xcore.xbank_a1)
+ v(xdut.xcore.xbank_b1) v(band1) v(xdut.xcore.xbank_q1) v(xdut.xcore.xbank_inv1)
+ v(xdut.xtail.band1_n) v(xdut.xtail.d1) v(xdut.xcore.xbank_sw2) v(xdut.xcore.xbank_a2)
+ v(xdut.xcore.xbank_b2) v(band2) v(xdut.xcore.xbank_q2) v(xdut.xcore.xbank_inv2)
+ v(xdut.xtail.band2_n) v(xdut.xtail.d2) v(xdut.xtail.ng) v(vdd) v(xdut.xamp.vpk)
+ v(xdut.vbg) v(xdut.xamp.vrep) v(xdut.xamp.vctl) v(outn) v(xdut.xbuffer.src) v(outp)
.control
set stress_labels = ( pair.m1:tp pair.m1:tail pair.m1:0 pair.m2:tn pair.m2:tail pair.m2:0
+ varactor.mlp:vtune varactor.mlp:0 varactor.mln:vtune varactor.mln:0 varactor.mhp:vtune
+ varactor.mhn:vtune bank.ms0:a0 bank.ms0:b0 bank.ms0:0 bank.mqv0:q0 bank.mqv0:vmid
+ bank.mqv0:0 bank.mqn0:q0 bank.mqn0:0 bank.inverter0:inv0 bank.inverter0:vsw
+ bank.inverter0:0 tail.switch0:tail tail.switch0:d0 tail.switch0:0 tail.inverter0:band0_n
+ tail.inverter0:vsw tail.inverter0:0 bank.ms1:a1 bank.ms1:b1 bank.ms1:0 bank.mqv1:q1
+ bank.mqv1:vmid bank.mqv1:0 bank.mqn1:q1 bank.mqn1:0 bank.inverter1:inv1
+ bank.inverter1:vsw bank.inverter1:0 tail.switch1:tail tail.switch1:d1 tail.switch1:0
+ tail.inverter1:band1_n tail.inverter1:vsw tail.inverter1:0 bank.ms2:a2 bank.ms2:b2
+ bank.ms2:0 bank.mqv2:q2 bank.mqv2:vmid bank.mqv2:0 bank.mqn2:q2 bank.mqn2:0
+ bank.inverter2:inv2 bank.inverter2:vsw bank.inverter2:0 tail.switch2:tail
+ tail.switch2:d2 tail.switch2:0 tail.inverter2:band2_n tail.inverter2:vsw
+ tail.inverter2:0 tail.m4:tail tail.m4:0 amplitude.m3:vdd amplitude.m3:vpk amplitude.m3:0
+ amplitude.m4:vdd amplitude.m4:vpk amplitude.m4:0 amplitude.m6:vdd amplitude.m6:vrep
+ amplitude.m6:0 amplitude.m16:tail amplitude.m16:0 buffer.m1:outn buffer.m1:src
+ buffer.m1:0 buffer.m2:outp buffer.m2:src buffer.m2:0 )
set stress_gates = ( xdut.gn xdut.gn xdut.gn xdut.gp xdut.gp xdut.gp
+ xdut.xcore.xvar_vgp_lo xdut.xcore.xvar_vgp_lo xdut.xcore.xvar_vgn_lo
+ xdut.xcore.xvar_vgn_lo xdut.xcore.xvar_vgp_hi xdut.xcore.xvar_vgn_hi
+ xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 band0 band0 band0
+ xdut.xcore.xbank_sw0 xdut.xcore.xbank_sw0 band0 band0 band0 xdut.xtail.band0_n
+ xdut.xtail.band0_n xdut.xtail.band0_n band0 band0 band0 xdut.xcore.xbank_sw1
+ xdut.xcore.xbank_sw1 xdut.xcore.xbank_sw1 band1 band1 band1 xdut.xcore.xbank_sw1
+ xdut.xcore.xbank_sw1 band1 band1 band1 xdut.xtail.band1_n xdut.xtail.band1_n
+ xdut.xtail.band1_n band1 band1 band1 xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2
+ xdut.xcore.xbank_sw2 band2 band2 band2 xdut.xcore.xbank_sw2 xdut.xcore.xbank_sw2 band2
+ band2 band2 xdut.xtail.band2_n xdut.xtail.band2_n xdut.xtail.band2_n band2 band2 band2
+ xdut.xtail.ng xdut.xtail.ng xdut.gp xdut.gp xdut.gp xdut.gn xdut.gn xdut.gn xdut.vbg
+ xdut.vbg xdut.vbg xdut.xamp.vctl xdut.xamp.vctl xdut.gp xdut.gp xdut.gp xdut.gn xdut.gn
+ xdut.gn )
set stress_others = ( xdut.tp xdut.tail 0 xdut.tn xdut.tail 0 vtune 0 vtune 0 vtune vtune
+ xdut.xcore.xbank_a0 xdut.xcore.xbank_b0 0 xdut.xcore.xbank_q0 xdut.vmid 0
+ xdut.xcore.xbank_q0 0 xdut.xcore.xbank_inv0 xdut.vsw 0 xdut.tail xdut.xtail.d0 0
+ xdut.xtail.band0_n xdut.vsw 0 xdut.xcore.xbank_a1 xdut.xcore.xbank_b1 0
+ xdut.xcore.xbank_q1 xdut.vmid 0 xdut.xcore.xbank_q1 0 xdut.xcore.xbank_inv1 xdut.vsw 0
+ xdut.tail xdut.xtail.d1 0 xdut.xtail.band1_n xdut.vsw 0 xdut.xcore.xbank_a2
+ xdut.xcore.xbank_b2 0 xdut.xcore.xbank_q2 xdut.vmid 0 xdut.xcore.xbank_q2 0
+ xdut.xcore.xbank_inv2 xdut.vsw 0 xdut.tail xdut.xtail.d2 0 xdut.xtail.band2_n xdut.vsw 0
+ xdut.tail 0 vdd xdut.xamp.vpk 0 vdd xdut.xamp.vpk 0 vdd xdut.xamp.vrep 0 xdut.tail 0
+ outn xdut.xbuffer.src 0 outp xdut.xbuffer.src 0 )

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
.endc
