* redtankvco top level
.subckt redtankvco vdd vss ibias en vtune band0 band1 band2 outp outn nbias

* TANK
xcore tp tn gp gn tail vtune vvar vmid band0 band1 band2 vdd vss vco_core
xxfmr tp tn vdd gp gn vbg vss xfmr
xwires tp tn gp gn tail vss core_wires

* BIAS
xtail ibias en band0 band1 band2 tail nbias vdd vss vco_tail
xbias nbias en vbg vvar vmid vdd vss vco_bias

* OUTPUT
xbuffer gp gn outp outn nbias vdd vss vco_buffer
.ends

* Estimated wiring between the core and the transformer ports, about 100 um of
* 10 um top metal on each tank line. Removed once vco_core is drawn and extracted.
.subckt core_wires tp tn gp gn tail vss
ctp tp vss 25f
ctn tn vss 25f
ctpn tp tn 5f
cgp gp vss 15f
cgn gn vss 15f
ctail tail vss 10f
.ends
