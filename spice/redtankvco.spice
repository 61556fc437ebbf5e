* redtankvco top level
.subckt redtankvco vdd vss ibias en vtune band0 band1 band2 outp outn nbias

* TANK
* tp, tn, gp and gn are the pair's own drains and gates. The core's pads are
* the _port nets, behind the trunks and gate rails of core_ports.
xcore tp tn gp gn tail vtune vlo vhi vmid vsw band0 band1 band2 vss vco_core
xports tp tn gp gn tp_port tn_port gp_port gn_port core_ports rsheet={rm5} rsheet1={rm1}
xxfmr p1 p2 vdd s1 s2 sct vss xfmr rsheet={rm5}
* The secondary's centre tap, the pair's gate capacitance and the tail make a
* Colpitts loop near 19 GHz in common mode. About 100 ohm in the centre-tap
* feed damps it (the tank started with 10 ohm to 1 kohm at tt and ff_cold),
* and the differential mode sees a virtual ground there.
xrct sct vbg_tap vss sky130_fd_pr__res_high_po_5p73 L=0.6 mult=1 m=1
xroute vbg_tap vbg tap_route rsheet={rm5}
xleads tp_port tn_port gp_port gn_port p1 p2 s1 s2 tail vss core_leads rsheet={rm5}

* BIAS
xtail ibias en band0 band1 band2 tail nbias vsw vdd vss vco_tail
xamp gp_port gn_port vbg nbias en tail vdd vss vco_amplitude
xbias nbias en vbg vlo vhi vmid vsw vdd vss vco_bias

* OUTPUT
xbuffer gp_port gn_port outp outn nbias vdd vss vco_buffer
.ends

* Estimated leads from the core to the transformer ports: 50 um of 20 um met5 on
* each drain line and 50 um of 10 um on each gate line, with their resistance
* and inductance, because the core's extraction gives capacitance only. The
* capacitances go once vco_core is drawn and extracted; R and L stay. L and M
* are Grover's for lines with centres 30 um (drains) and 20 um (gates) apart,
* printed by python3 -m redtankvco.trunk wires (runs/trunk).
.subckt core_leads tp tn gp gn p1 p2 s1 s2 tail vss rsheet=0.0285
.model lead_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* DRAIN LEADS
rtp tp tp_lead lead_met5 r={2.5 * rsheet}
rtn tn tn_lead lead_met5 r={2.5 * rsheet}
ltp tp_lead p1 20.48p
ltn tn_lead p2 20.48p
ktpn ltp ltn 0.3925                $ 2 (L - M) = 24.9 pH differential
ctp tp vss 12f
ctn tn vss 12f
ctpn tp tn 3f

* GATE LEADS
rgp gp gp_lead lead_met5 r={5 * rsheet}
rgn gn gn_lead lead_met5 r={5 * rsheet}
lgp gp_lead s1 26.84p
lgn gn_lead s2 26.84p
kgpn lgp lgn 0.3761                $ 2 (L - M) = 33.5 pH differential
cgp gp vss 8f
cgn gn vss 8f

* TAIL
ctail tail vss 10f
.ends

* Tank trunks and gate rails of the drawn core, which its capacitance-only
* extraction leaves as single nodes. Each trunk is a series L and R at its pad,
* L_eff / a_port^2 and R_eff / a_port^2 with L_eff = sum L_k a_k^2 and
* R_eff = sum R_k a_k^2 over the trunk's sections, a_k the share of the whole
* tank capacitance fed through section k and a_port the core's share (python3
* -m redtankvco.trunk bench at tt, runs/trunk). L_k is Grover's loop inductance
* of the 8 um met5 trunks 20 um apart (0.877 nH/mm), less where a block's plate
* widens the met5 or the pair's met4 drain bars run under it. The lumped element
* is within 0.003% of a ladder of the sections in frequency.
.subckt core_ports tp tn gp gn tp_port tn_port gp_port gn_port rsheet=0.0285 rsheet1=0.125
.model trunk_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30
.model rail_met1 r tc1=3.179e-3 tc2=3.094e-7 tnom=30

* TRUNKS
* L is band 7's at 1.5 V (L_eff 0.0424 nH, a_port 0.913), which sets f_high.
* Band 0's at 0.3 V is 61.9 pH (L_eff 0.0552 nH, a_port 0.945), so band 0 runs
* 0.32% above its own estimate, the safe side for f_low. R is band 0's, the
* larger (band 7: 5.89 squares a side), for the lower Rp.
ltp tp tp_trunk 25.45p
ltn tn tn_trunk 25.45p
rtp tp_trunk tp_port trunk_met5 r={6.81 * rsheet}
rtn tn_trunk tn_port trunk_met5 r={6.81 * rsheet}

* GATE RAILS
* Each device's met1 and met2 rail, 57.91 by 0.47 um along the row and fed
* from its north end through a 3 um riser, takes a third of its resistance
* with the gates spread along it: 23.73 squares of met1.
rgp gp gp_port rail_met1 r={23.73 * rsheet1}
rgn gn gn_port rail_met1 r={23.73 * rsheet1}
.ends

* Route from the bias cell's vbg round the transformer to the secondary's
* centre tap, not drawn yet: taken as 450 um of 5 um met5 (90 squares, about
* 0.49 nH by Grover, runs/trunk).
.subckt tap_route a b rsheet=0.0285
.model route_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30
rroute a route route_met5 r={90 * rsheet}
lroute route b 492p
.ends
