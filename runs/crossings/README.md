# crossings

`make crossings` once, outside CI, on commit fed7d85: the benches tail, aac,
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
| Amplitude, band 0 at 0.3 V and band 7 at 1.5 V | 0.852 to 0.985 V | 1.052 to 1.207 V | 0.831 to 0.946 V | 0.817 to 0.909 V |
| Supply current, latch excluded | 7.08 to 9.04 mA | 7.49 to 10.19 mA | 6.53 to 9.54 mA | 5.89 to 8.57 mA |
| Boost current, aac bench, band 0 | 3.51 mA | 4.05 mA | 0.95 mA | 3.01 mA |
| aac overshoot | 2.7% | 2.5% | 0.10% | 1.6% |
| Amplitude change over the aac step | +0.6% | +5.3% | +0.3% | +0.4% |
| Tail gate settling | 0.13 us | 0.23 us | 0.26 us | 0.13 us |
| vbg | 1.134 V | 1.145 V | 1.164 V | 1.133 V |
| vlo, vhi | 1.035, 1.463 V | 1.045, 1.476 V | 1.061, 1.501 V | 1.034, 1.462 V |
| vsw | 1.527 V | 1.539 V | 1.566 V | 1.526 V |
| Bias cell current with en low | 0.57 uA | 0.64 uA | 0.54 uA | 0.53 uA |
| Pair gate to drain with en low | 1.21 V | 1.12 V | 0.86 V | 1.21 V |

Every row of the configuration that these benches print holds at every
crossing. The amplitude target is now a ratio of vbg, so the held amplitude
no longer follows the poly corner (0.69 to 1.42 V on the first loop), and
vbg stays between 1.133 and 1.164 V. What stands out:
- At ff_hot_low_supply the boost rose by 0.06 mA for the 10% ibias step
  where the other crossings give 0.24 to 0.27 mA of fall, and the held
  amplitude moved by 5.3%. The loop still settles (2.5% overshoot against
  the 20% row). This is listed as amplitude_on_ibias.
- vbg is 1.164 V at ss_rc_low, the highest of the crossings, inside its
  1.10 to 1.20 V window.

Gate stress was not measured at the crossings, because the tune bench is
not among the shortest benches.
