* redtankvco top level
.subckt redtankvco vdd vss ibias en vtune band0 band1 band2 outp outn nbias

* TANK
xcore tp tn gp gn tail vtune vlo vhi vmid vsw band0 band1 band2 vss vco_core
xxfmr p1 p2 vdd s1 s2 sct vss xfmr rsheet={rm5}
* The secondary's centre tap, the pair's gate capacitance and the tail make a
* Colpitts loop near 19 GHz in common mode. About 100 ohm in the centre-tap
* feed damps it (the tank started with 10 ohm to 1 kohm at tt and ff_cold),
* and the differential mode sees a virtual ground there.
xrct sct vbg vss sky130_fd_pr__res_high_po_5p73 L=0.6 mult=1 m=1
xleads tp tn gp gn p1 p2 s1 s2 tail vss core_leads rsheet={rm5}

* BIAS
xtail ibias en band0 band1 band2 tail nbias vsw vdd vss vco_tail
xamp gp gn vbg nbias en tail vdd vss vco_amplitude
xbias nbias en vbg vlo vhi vmid vsw vdd vss vco_bias

* OUTPUT
xbuffer gp gn outp outn nbias vdd vss vco_buffer
.ends

* Estimated leads from the core to the transformer ports: 50 um of 20 um met5 on
* each drain line and 50 um of 10 um on each gate line, with their resistance,
* because the core's extraction gives capacitance only. The capacitances go once
* vco_core is drawn and extracted; the resistances stay.
.subckt core_leads tp tn gp gn p1 p2 s1 s2 tail vss rsheet=0.0285
.model lead_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* DRAIN LEADS
rtp tp p1 lead_met5 r={2.5 * rsheet}
rtn tn p2 lead_met5 r={2.5 * rsheet}
ctp tp vss 12f
ctn tn vss 12f
ctpn tp tn 3f

* GATE LEADS
rgp gp s1 lead_met5 r={5 * rsheet}
rgn gn s2 lead_met5 r={5 * rsheet}
cgp gp vss 8f
cgn gn vss 8f

* TAIL
ctail tail vss 10f
.ends
