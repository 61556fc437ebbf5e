# trunk

The drawn core's extraction gives capacitance only, so the top level now
carries estimates of what it leaves out: the inductance and resistance of
the two tank trunks, the resistance of the pair's gate rails, the leads'
inductance, and the route from the bias cell's vbg to the secondary's centre
tap. This folder holds the estimate and the runs made with it in place.

## Trunks

`trunk.tt.txt` is the output of
`signoff sim signoff/redtankvco.toml trunk --corner tt --samples 0`, which
runs `python3 -m redtankvco.trunk bench`. The geometry is read from Magic's
layout of vco_core (build/layout/vco_core.mag, made by layout/vco_core.tcl):
each trunk is 8 um of met5 (x -14 to -6 um and 6 to 14 um, centres 20 um
apart) running 258.7 um from the pads, and each block meets it where its
via4 lands. We cut the trunk at the block edges into 15 sections and read
each section's met5 width and spacing at its middle. Where a block's plate
strap widens the met5, the loop inductance per length falls (0.64 to 0.72
nH/mm against 0.877 for the plain trunk), and over the pair the met4 drain
bars run under the trunk for 57 um and take most of the current (0.634
nH/mm). The plain trunk's 0.877 nH/mm is Grover's 2 (L - M) of the whole
trunk (0.2340 and 0.1206 nH) over its length. Grover's formulas on a
section alone leave out its mutuals with the rest of its line, which for
sections shorter than the 20 um spacing is most of it. The record prints
those figures too.

The blocks' capacitances come from an AC run of the extracted core in the
tank bench's setting (ideal biases, 7 mA tail), with every element on tp or
tn moved to a port of its block and fed through a 0 V source. The whole
tank's capacitance is half the slope of its susceptance at resonance, seen
across tp and tn. Parasitics between tp, tn, vss and the bias rails are
spread along the whole trunk.

| | band 0, vtune 0.3 V | band 7, vtune 1.5 V |
|---|---|---|
| tank resonance without the trunks | 2.1411 GHz | 2.7839 GHz |
| whole tank, primary-referred | 3.705 pF | 2.213 pF |
| core through the trunks (a_port) | 3.501 pF (0.945) | 2.021 pF (0.913) |
| pair, cf, bank 2, 1, 0 | 0.084, 1.318, 0.783, 0.391, 0.196 pF | 0.125, 1.318, 0.114, 0.059, 0.031 pF |
| varactor lower, upper; trunk wiring | 0.161, 0.461; 0.108 pF | 0.067, 0.199; 0.108 pF |
| L_eff, sum of L_k a_k^2 | 0.0552 nH | 0.0424 nH |
| R_eff, sum of R_k a_k^2 (rm5 typical, differential) | 0.346 ohm | 0.279 ohm |
| at the pads, L_eff / a_port^2 | 61.9 pH | 50.9 pH |
| at the pads, R_eff / a_port^2, met5 squares a side | 6.81 | 5.89 |
| ladder of the sections, frequency shift | -1.809% | -1.412% |
| lumped element against the ladder | +0.003% | +0.002% |
| every section's L (0.179 nH) lumped at the pads instead | -5.0% | -4.7% |

The ladder is solved exactly (4 pieces per um, each block spread over its
span) with the tank outside the core taken as an inductor and a capacitor
resonating at the measured frequency. Its added loss agrees with the lumped
R within 0.5%.

## Values carried in the top level

| Element | Per side | Source |
|---|---|---|
| trunk L (core_ports) | 25.45 pH | band 7's 50.9 pH differential |
| trunk R (core_ports) | 6.81 met5 squares (0.194 ohm at tt) | band 0's, the larger |
| gate rail R (core_ports) | 23.73 met1 squares (2.94 ohm at tt) | 57.91 by 0.47 um met1 and met2, a third for the gates along it, plus a 3 um riser |
| drain lead L (core_leads) | 20.48 pH, K 0.3925 | 50 by 20 um met5, centres 30 um apart |
| gate lead L (core_leads) | 26.84 pH, K 0.3761 | 50 by 10 um met5, centres 20 um apart |
| centre-tap route (tap_route) | 0.492 nH, 90 met5 squares (2.56 ohm at tt) | taken as 450 um of 5 um met5, not drawn |

Band 7's L sets f_high exactly. In band 0 it leaves the tank 0.32% above
band 0's own estimate, the safe side for f_low (at most 2.277 GHz). The lead
lengths and spacings and the route are assumptions of a plausible drawing,
printed by `python3 -m redtankvco.trunk wires`.

## Tune with the estimates

`tune.CORNER.txt` is each run's printed figures
(`signoff sim signoff/redtankvco.toml tune --corner CORNER --samples 0`).
The figures before are those of runs/ci-drawn.

| Corner | f_low_ghz before, after | f_high_ghz before, after | overlap_pct min before, after | amp_v after | vgate_v before, after | CPU s |
|---|---|---|---|---|---|---|
| tt | 2.15804, 2.10477 | 2.76872, 2.70063 | 40.01, 37.13 | 0.908 to 1.314 | 1.907, 1.920 | 1225 |
| ss_cold | 2.06450, 2.01456 | 2.66160, **2.59843** | 38.80, 34.17 | 0.765 to 1.062 | 1.775, 1.823 | 1214 |
| ss_hot | 2.06502, 2.00976 | 2.66308, **2.59525** | 37.79, 34.63 | 0.950 to 1.205 | 1.824, 1.882 | 1183 |
| ff_cold | 2.25691, 2.20352 | 2.88463, 2.81946 | 41.19, 33.49 | 0.843 to 1.260 | 1.986, 1.995 | 1233 |

Every band moved down by 2.2 to 2.6%, against 2.2% from the AC estimate
(trunks and leads). f_high is under the 2.60 GHz row at ss_hot (by 4.7 MHz)
and ss_cold (by 1.6 MHz), and 30.7 MHz under the 2.626 GHz we keep for
margin at ss_hot. f_low keeps 73 MHz at ff_cold. The re-centring is
proposed in the design notes.

The held primary amplitude rose by 3 to 18% (most in bands 4 to 7 at low
vtune), and with it the lower varactor slice's gate became the most
stressed device at ff_cold, 1.995 V against 2.0 V. The trunks' and leads'
76 pH divides the swing (the primary winding sees about 4.6% less than the
core) and the trunk's resistance adds 14 to 16% to the idle tank's loss,
while the amplitude loop holds the secondary. `main.tt.txt` and
`main.ff_cold.txt` are the main bench with the estimates.

| Corner | idd_ma band 0, band 7 before | after | amp_v band 0, band 7 after | f_ghz after | CPU s |
|---|---|---|---|---|---|
| tt | 9.65, 6.58 | 11.00, 7.68 | 0.958, 1.099 | 2.1027, 2.6952 | 283 |
| ff_cold | 6.42, 5.19 | 7.08, 7.37 | 0.907, 1.191 | 2.2007, 2.8156 | 331 |

div_ratio is 2 in every state. The current at tt keeps 1.0 mA under the
12 mA row. The vco_core configuration's core bench at tt (`core.tt.txt`,
289 CPU-s) runs the same circuit and gives the same figures.

`pnoise.tt.txt` is the pnoise bench at tt with the estimates (803 CPU-s):
-119.62 to -119.33 dBc/Hz over bands 0, 3 and 7, against -119.06 to -119.00
in runs/ci-drawn, since the primary swing is larger.

## Common mode near 19 GHz

`cmode.tt.txt` and `cmode.ff_cold.txt` are the cmode bench (the main
bench's run with the pair's gates and drains, the tail and vbg kept) and
its post, `python3 -m redtankvco.trunk spectrum`, over the last 400 ns of
band 0 at 0.3 V and band 7 at 1.5 V. The largest line off the harmonics
of f0 between 12 and 30 GHz is at most 0.005 mV at tt and 0.2 mV at
ff_cold, against 23 to 231 mV of common mode at 2f0. At ff_cold in band 7
that line sits 50 MHz from the sixth harmonic, on its skirt, while the loop
is still settling there (2.3% drift over the window). The mode stays damped
with the route's 0.49 nH in the centre-tap feed. CPU: 287 s (tt), 341 s
(ff_cold).

## CPU

The CPU seconds are those each bench printed for its ngspice runs: trunk
0.9, tune 1225 (tt), 1214 (ss_cold), 1183 (ss_hot) and 1233 (ff_cold),
cmode 287 (tt) and 341 (ff_cold), main 283 (tt) and 331 (ff_cold), core 289 (tt),
pnoise 803 (tt), in all about 7200 s.
