# pnoise

The pnoise bench (`python3 -m redtankvco.pnoise bench --root .`) after its
two repairs, run with `signoff sim signoff/redtankvco.toml pnoise --corner C
--samples 0` on the drawn core's extraction and the other cells' schematics.
Each band now runs one transient that takes the slow sources' steps at vtune
0.9 V, scans vtune from 0.3 to 1.5 V in 0.2 V steps, pauses while the
simulator moves vtune to the middle of the scan's steepest step, and takes
the steps again there. vmid and vsw are slow sources of their own. The
pair's and the tail's white terms come from one period of the oscillation:
a copy of the pair is held at each of 48 points of the period for its source
conductances and drain noise, the tail node's capacitance comes from an AC
run at 2f0, and each term is weighted by the impulse sensitivity taken from
the tank's slope (Rael and Abidi's steering of the pair's and the tail's
noise, with Hajimiri and Lee's weighting). Every figure is an estimate.

| file | run |
|---|---|
| `pnoise.tt.txt`, `pn_tt_final.signoff.txt` | tt, what the bench printed and signoff's summary |
| `pnoise.ss_cold.txt`, `pn_ss_cold.signoff.txt` | ss_cold |
| `pnoise.ff_cold.txt`, `pn_ff_cold.signoff.txt` | ff_cold |
| `pnoise.ss_hot.txt`, `pn_ss_hot.signoff.txt` | ss_hot |
| `fault.bias_filter_bypassed.tt.txt`, `pn_fault.signoff.txt` | tt on a copy with `tests/faults/bias_filter_bypassed.patch` applied and vco_bias netlisted again |
| `latches.tt.band0.txt` | band 0 at tt with the divider's latches kept in the transient |
| `isf.tt.txt` | impulse-sensitivity check in band 3 at 0.9 V, tt, written by `isf_check.py` |

The fault run came before the bench kept ngspice's stderr in a log of its
own (a gmin-stepping note had split a figure's line at ss_cold), so its
header still names the older wording. No figure depends on that change.

## Results

pn_dbc in dBc/Hz at 1 MHz (row: at most -110), with the steepest point and
its local KVCO from the scan:

| corner | band 0, 0.9 V | band 0, steepest | band 3, 0.9 V | band 3, steepest | band 7, 0.9 V | band 7, steepest | runs/ci-drawn (0.9 V only) |
|---|---|---|---|---|---|---|---|
| tt | -119.14 | -120.08 (1.0 V, 117 MHz/V) | -119.55 | -120.57 (1.0 V, 143 MHz/V) | -119.16 | -117.32 (1.2 V, 142 MHz/V) | -119.00 to -119.06 |
| ss_cold | -117.43 | -119.81 (1.0 V, 118 MHz/V) | -117.21 | -119.97 (1.0 V, 147 MHz/V) | -117.96 | -116.54 (1.2 V, 194 MHz/V) | -117.62 to -117.98 |
| ff_cold | -118.76 | -121.80 (1.0 V, 145 MHz/V) | -119.63 | -122.40 (1.0 V, 176 MHz/V) | -119.50 | -114.87 (0.6 V, 172 MHz/V) | -119.23 to -120.06 |
| ss_hot | -119.29 | -119.62 (1.0 V, 97 MHz/V) | -118.51 | -118.96 (1.0 V, 122 MHz/V) | -117.92 | -119.30 (1.2 V, 141 MHz/V) | -117.76 to -118.84 |
| tt, fault planted | -96.84 | -96.17 (1.0 V) | -95.28 | -94.46 (1.0 V) | -96.84 | -97.35 (1.4 V) | about -95 |

Each term at tt, in dBc/Hz (the bench prints each as `pn_term_dbc`):

| term | b0 0.9 V | b0 1.0 V | b3 0.9 V | b3 1.0 V | b7 0.9 V | b7 1.2 V |
|---|---|---|---|---|---|---|
| tank loss | -132.2 | -132.2 | -131.6 | -131.6 | -131.9 | -131.2 |
| pair | -132.2 | -132.1 | -131.9 | -131.8 | -130.8 | -130.4 |
| tail near 2f0 | -126.5 | -126.5 | -126.0 | -126.0 | -124.6 | -125.6 |
| mirror current | -126.3 | -128.4 | -129.6 | -133.0 | -134.6 | -127.1 |
| boost current | -132.2 | -134.3 | -133.4 | -136.9 | -132.4 | -126.3 |
| vbg | -135.8 | -136.0 | -137.2 | -137.1 | -146.3 | -147.0 |
| vlo | -138.1 | -146.2 | -135.3 | -143.1 | -134.7 | -146.8 |
| vhi | -129.5 | -128.8 | -127.9 | -127.0 | -129.3 | -125.7 |
| pair gate gp | -149.5 | -149.5 | -150.7 | -150.4 | -157.1 | -154.1 |
| pair gate gn | -150.6 | -150.7 | -152.0 | -152.1 | -156.3 | -158.5 |
| amplitude loop | -123.9 | -125.6 | -124.8 | -127.3 | -123.4 | -121.7 |
| vmid | -146.4 | -148.3 | -147.8 | -150.3 | -148.3 | -140.8 |
| vsw | -139.2 | -138.0 | -136.3 | -139.6 | -139.1 | -136.9 |

And at ss_cold:

| term | b0 0.9 V | b0 1.0 V | b3 0.9 V | b3 1.0 V | b7 0.9 V | b7 1.2 V |
|---|---|---|---|---|---|---|
| tank loss | -132.7 | -132.7 | -132.1 | -132.0 | -131.3 | -131.5 |
| pair | -132.4 | -132.3 | -132.2 | -132.0 | -130.8 | -130.9 |
| tail near 2f0 | -127.4 | -127.4 | -127.0 | -127.0 | -126.1 | -127.4 |
| mirror current | -122.9 | -126.9 | -124.3 | -129.9 | -130.2 | -123.8 |
| boost current | -129.5 | -133.5 | -128.8 | -134.5 | -129.9 | -124.4 |
| vbg | -138.5 | -139.1 | -139.4 | -140.3 | -143.6 | -143.6 |
| vlo | -149.1 | -156.3 | -146.3 | -154.0 | -144.6 | -145.7 |
| vhi | -129.3 | -128.8 | -127.4 | -126.8 | -125.6 | -125.8 |
| pair gate gp | -149.5 | -150.1 | -150.2 | -150.9 | -154.7 | -153.2 |
| pair gate gn | -150.1 | -151.0 | -151.0 | -152.1 | -155.5 | -157.1 |
| amplitude loop | -121.2 | -124.6 | -120.6 | -125.0 | -121.5 | -120.9 |
| vmid | -146.5 | -150.2 | -145.6 | -150.3 | -146.6 | -141.9 |
| vsw | -144.2 | -142.9 | -140.5 | -140.2 | -138.8 | -137.7 |

We read these points from the runs:

- Over the cycle the pair switches softly, and the tail passes 0.07 to 0.16
  of its density near 2f0 to the tank's phase over the four corners,
  against the 0.25 that the estimate took before for a hard-switched pair.
  At tt the tail's F is now 3.5 to 5.4, where it was 7.2 to 9.9. It is
  still the largest white term.
- The pair's F over the cycle is 0.92 to 1.28, close to its 0.82 to 1.11 at
  balance. Its noise arrives near the zero crossings, where the two source
  conductances are 17 and 31 mS in band 0 against 11 mS at the balanced DC
  bias, but the crossing is short.
- The slow sources carry 43 to 92% of the total (56 to 76% at tt). The amplitude loop, vhi and
  the tail currents lead. At band 7's steepest point the tail currents push
  the frequency the other way (-6.6 MHz/mA against +2.8 at 0.9 V). The
  worst point of tt, ss_cold and ff_cold is band 7's steepest. At ff_cold
  it is 0.6 V, where the amplitude loop's Kx is 194 MHz/V and its row alone
  is -117.6 dBc/Hz, and pn_dbc is -114.87 dBc/Hz, 4.6 dB worse than at
  0.9 V.
- vmid stays under -140 dBc/Hz. vsw's Kx is under three standard errors in
  11 of 12 rows, so its row is a bound (-136 to -144 dBc/Hz).
- The fault's bypassed filters raise vhi's density from 4.7 to 198 nV/rtHz,
  and every point is past the row.

## CPU

| corner | before (runs/ci-drawn/cpu.txt) | after |
|---|---|---|
| tt | 597.4 s | 541.5 s |
| ss_cold | 573.9 s | 492.2 s |
| ff_cold | 652.5 s | 613.0 s |
| ss_hot | 577.9 s | 484.9 s |
| tt, fault planted | | 537.9 s |

The runs were made on a machine shared with three other jobs, which inflates
CPU time somewhat. ff_cold, the fastest corner, is still above 600 s. The second operating point in each band shares the first
one's settling, and these changes pay for the rest: the steps start 1.0 us
after enable (1.1 us before), each window is 10 ns after an 8 ns gap (26 ns
after 10 ns), a charge source is pumped for 5 ns (8 ns), and the transient
replaced the divider's two latches with their gate capacitances. With the
latches kept, band 0 took 226.5 s against 165.3 s for its transient, and
every term moved by 0.1 dB or less (`latches.tt.band0.txt`). The stand-in
was taken out again before the merge, because every bench loads the buffer
with the real divider, so the bench costs about 180 s a corner more than the
table shows.

The shorter windows sit closer to each step, where the bias network and the
amplitude loop have moved less. Against runs/ci-drawn at tt in band 0 and 0.9 V,
the amplitude loop's Kx is 80.7 against 63.8 MHz/V (+2.1 dB), vbg's 15.4
against 20.6 MHz/V (-2.5 dB) and the mirror current's 2.94 against 2.70
MHz/mA (+0.7 dB). pn_dbc moved by 0.1 dB there. Either timing takes the
sensitivity within tens of ns of a step, not at 1 MHz.

## Impulse-sensitivity check

`isf_check.py` checks the pair's and the tail's terms in band 3 at 0.9 V and
tt by the impulse sensitivity itself (Hajimiri and Lee). It writes two decks
from the tt run's files. Each starts like the bench's transient and then
puts 45 fC impulses into the tank at 16 phases, or from the drain of the
pair device on tp to the tail and into the tail node at 48 phases each, 12
ns apart. The phase step of each impulse comes from straight lines through
the tank's crossings before and after it (`pnoise.phase_steps`). The tank's
sensitivity peaks at 3.65e11 rad/C, within 4% of 1 / (C A) from the bench's
tank figures. The pair's term weights each device's sensitivity by its drain
noise over the cycle from the bench's cycle deck.

| term | bench (steering over the cycle) | impulse sensitivity | before |
|---|---|---|---|
| pair F | 0.92 | 2.15 | 1.01 (at balance) |
| share of the tail's density | 0.119 | 0.051 | 0.25 |
| tail F | 3.58 | 1.54 | 7.53 |
| white F with the tank's 0.98 | 5.48 | 4.67 | 9.52 |

The impulse sensitivity bears out the review's finding: the tail's term
falls about five-fold from the hard-switched figure and the pair's rises.
The bench's steering moves the tail's term half of that way and leaves the
pair's near its figure at balance. Compared impulse by impulse, the pair
device passes two to three times more of its noise while it conducts than
the quasi-static steering gives. The tail's sensitivity has the steering's
shape a tenth of a period later (correlation 0.98), at two thirds of its
rms: an impulse into the tail reaches the tank later and weaker than the
instantaneous conductances say, since the gates and the tail node do not
hold still within it. The bench's white F is 0.7 dB above the check's, which
moves pn_dbc by about 0.2 dB here, but its split between the pair and the
tail is off by a factor of about two each way. The check cost 223 CPU-s for one point, so the bench keeps
the steering.
