# crossings

`make crossings` once, outside CI, on the schematic: the benches tail, aac,
main, bias, tank, cv and divider at the four crossings of
`benches/sweeps.toml`. `signoff-sim.txt` is the command's output (exit
status 1 because the supply current row, which the specification gives at
tt alone, is missed at ff_rc_high), and `BENCH.CORNER.txt` the figures of
the whole-circuit benches. The crossing with vbg at its lower bound has no
bench yet.

| Crossing | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

| Figure | ss_cold_high_supply | ff_hot_low_supply | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Divide ratio, bands 0 and 7 | 2.000 | 2.000 | 2.000 | 2.000 |
| Amplitude, band 0 at 0.3 V and band 7 at 1.5 V | 0.93 to 1.00 V | 1.03 to 1.11 V | 0.69 to 0.72 V | 1.31 to 1.42 V |
| Supply current, latch excluded | 6.7 to 9.8 mA | 6.7 to 9.8 mA | 4.3 to 5.7 mA | 11.7 to 12.6 mA |
| Boost current, aac bench | 3.68 mA | 3.76 mA | 0 | 6.33 mA |
| aac overshoot | 1.2% | 0.7% | 4.7% (boost off) | 1.3% |
| Tail gate settling | 0.18 us | 0.14 us | 0.12 us | 0.19 us |
| vbg | 1.254 V | 1.086 V | 1.173 V | 1.199 V |
| vhi | 1.631 V | 1.412 V | 1.526 V | 1.560 V |

What the crossings show:
- The held amplitude follows the poly resistor corner, because the
  detector's reference is a current from ibias through a poly resistor.
  With res low it falls to 0.69 V, where the fixed legs alone exceed the
  target and the boost is off, and with res high it rises to 1.42 V, 42%
  over the target. The supply current at ff_rc_high (12.6 mA in band 0) is
  over the 12 mA that the specification sets at tt.
- vbg and vhi move with the supply: vbg is 1.254 V at ss, -40 C and 1.98 V
  (above 1.20 V) and 1.086 V at ff, 85 C and 1.62 V (below 1.10 V), and vhi
  is 1.631 V (above 1.55 V) at the first of those.
- The divider, the tail's settling and the loop's step response work at
  every crossing.

These stand in `signoff/pending`. Gate stress was not measured at the
crossings, because the tune bench is not among the shortest benches.
