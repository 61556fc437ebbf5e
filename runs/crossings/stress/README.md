# crossings/stress

The stress benches of `make crossings` (tune, lin and stress) at the two
1.98 V crossings, ss_cold_high_supply (ss, -40 C, 1.98 V, res and cap high)
and ff_rc_high (ff, -40 C, 1.98 V, res and cap high), run once on commit
0856aa1 with its re-centred bands (the circuit of runs/recentre), the drawn
core as Magic extracts it and every other block on its schematic.
`signoff-sim.txt` is the command's output with the CPU of each run (tune
788 and 802 s, lin 482 and 484 s, stress 189 and 180 s), and
`table.md` and `values.csv` its figure tables. The exit status is 1 because
one row is missed.

| Figure | ss_cold_high_supply | ff_rc_high |
|---|---|---|
| gate stress, tune, lin and stress | 1.988 V | 1.987 V |
| f_low_ghz, f_high_ghz | 2.047, 2.676 | 2.056, 2.696 |
| least band overlap (bands 6 and 7) | **28.1%** | 35.2% |
| kvco_ratio, bands 0 and 7 (lin) | 1.66 to 2.13 | 1.76 to 1.97 |
| amplitude | 0.84 to 1.22 V over both | |

Every gate stays under 2.0 V at both crossings, set by the band pins at
vdd, as at ff_cold. The overlap of bands 6 and 7 misses 30% at
ss_cold_high_supply as it does at ss_hot (band_overlap in signoff/pending).
