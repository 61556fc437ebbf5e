# recentre

Single runs of `signoff sim signoff/redtankvco.toml BENCH --corner CORNER
--samples 0` on the merged circuit of the repair step (commit 0856aa1:
trunk, lead, gate-rail and centre-tap estimates in the top level, the bank switch release mend with vmid at 1.0 V, and the fixed MIMs
re-centred from 18.0 to 17.3 um), with the drawn core as Magic extracts it
and every other block on its schematic. Eight runs shared the machine's
eight cores, which inflates their CPU seconds by about a third.
`BENCH.CORNER.txt` is each run's printed figures with its CPU seconds and
`stress-list.BENCH.CORNER.txt` the peak of every pair in its stress list.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tune f_low_ghz (with residual) | 2.1337 | 2.0432 | 2.0390 | 2.2332 |
| tune f_high_ghz (less residual) | 2.7672 | 2.6757 | 2.6563 | 2.9022 |
| tune overlap_pct, least (bands 6 and 7) | 31.3 | 32.9 | **25.9** | 37.3 |
| tune vgate_v | 1.903 | 1.856 | 1.889 | 1.988 |
| lin kvco_ratio, band 0 and band 7 | | | | 1.80 and **4.42** |
| lin vgate_v | | | | 1.988 |
| stress vgate_v (band 7, 1.0 V) | | | | 1.988 |
| modes vgate_v, release_ns | | | | 1.988 V (pair 1.737 V), 137 ns |
| main idd_ma, band 0 and band 7 | 11.02 and 8.01 | | | |

The re-centring brings f_high back over 2.626 GHz at every corner and keeps
f_low under 2.277 GHz. Two locked rows are now missed, both in the top bands:
the overlap of bands 6 and 7 at ss_hot and the KVCO ratio of band 7 at
ff_cold, whose local KVCO falls to 54 MHz/V between 1.2 and 1.4 V while the
amplitude changes from 1.25 V at 0.8 V to 1.20 V at 1.4 V.

Runs that trace it, all lin at ff_cold:

| Run | Circuit | Band 7 kvco_ratio |
|---|---|---|
| `lin.ff_cold.branch-modes.txt` | bank mend alone, no estimates, CF 18.0 um (earlier lin, two runs from en) | 2.09 |
| `lin.ff_cold.branch-trunk.txt` | estimates alone, CF 18.0 um (earlier lin) | 2.80 |
| `lin.ff_cold.e1.txt` | merged, CF 17.3 um, drain lead and trunk inductance taken out | 2.98 |
| `lin.ff_cold.e2.txt` | merged, estimates in, CF back at 18.0 um | 4.03 |
| `lin.ff_cold.txt` | merged, CF 17.3 um | 4.42 |
| `lin.ff_cold.e3.txt` | merged, CF 17.3 um, amplitude target 10% lower (0.126 of vbg) | 5.64 |

The estimates in the top level move band 7's linearity past the row; the
series inductance is part of it, and the rest is not traced yet. A lower
amplitude makes the top step flatter still (42 MHz/V), so the swing's
averaging of the C-V curve is not the cause, and the target stays.
