# crossings

`make crossings` once, outside CI, on commit 1bd1369: the benches tail, aac,
main, bias, tank, cv and divider at the four crossings of
`benches/sweeps.toml`, with the drawn core as Magic extracts it and every
other block on its schematic. `signoff-sim.txt` is the command's output
(exit status 0), and `BENCH.CORNER.txt` the figures of the whole-circuit
benches. The run with vbg held at the bottom of its window is in
`runs/vbgfloor`. The first crossings run, on the first bias cell and
amplitude loop, is in the history of this folder.

| Crossing | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

| Figure | ss_cold_high_supply | ff_hot_low_supply | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Divide ratio, bands 0 and 7 | 2.000 | 2.000 | 2.000 | 2.000 |
| Amplitude, band 0 at 0.3 V and band 7 at 1.5 V | 0.864 to 1.034 V | 1.054 to 1.200 V | 0.835 to 0.990 V | 0.837 to 0.916 V |
| Supply current, latch excluded | 6.76 to 9.07 mA | 7.49 to 10.19 mA | 6.48 to 6.69 mA | 5.84 to 8.71 mA |
| Boost current, aac bench, band 0 | 3.55 mA | 3.99 mA | 0.91 mA | 3.17 mA |
| aac overshoot | 0.58% | 5.8% | 0.13% | 0.11% |
| Amplitude change over the aac step | +0.5% | +5.3% | +0.2% | +0.2% |
| Tail gate settling | 0.41 us | 0.19 us | 0.19 us | 0.16 us |
| vbg | 1.139 V | 1.144 V | 1.136 V | 1.140 V |
| vlo, vhi | 1.039, 1.480 V | 1.044, 1.493 V | 1.036, 1.479 V | 1.039, 1.479 V |
| vsw | 1.528 V | 1.538 V | 1.528 V | 1.528 V |
| Bias cell current with en low | 10.3 uA | 10.2 uA | 8.5 uA | 10.5 uA |

Every row of the configuration that these benches print holds at every
crossing. The amplitude target is now a ratio of vbg, so the held amplitude
no longer follows the poly corner (0.69 to 1.42 V on the first loop), and
the bandgap holds vbg within 8 mV. What stands out:
- At ff_hot_low_supply the boost rose by 0.05 mA for the 10% ibias step
  where the other crossings give 0.25 to 0.27 mA of fall, and the held
  amplitude moved by 5.3%. The loop still settles (5.8% overshoot against
  the 20% row).
- The tail gate settles in 0.41 us at ss_cold_high_supply against 0.16 to
  0.21 us elsewhere, within the 0.5 us row.
- With en low the bias cell draws 8.5 to 10.5 uA through its keep-alive
  resistor (listed as review_bias_off_current).

Gate stress was not measured at the crossings, because the tune bench is
not among the shortest benches.
