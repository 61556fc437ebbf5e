| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to the tail mirror gate within 1% of its final voltage (transistors) | at most 0.5 | 0.2628 | us | ss_rc_low | 0.12631 | 0.2628 | met on the schematic |
| Supply current in steady oscillation, latch excluded (transistors) | at most 12 | 10.192 | mA | ff_hot_low_supply | 5.8932 | 10.192 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | ff_rc_high | 2 | 2 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | ff_rc_high | 2 | 2 | met on the schematic |
| Boost current overshoot over its change after a 10% step of ibias, band 0, settled tank (transistors) | at most 20 | 2.7052 | % | ss_cold_high_supply | 0.10087 | 2.7052 | met on the schematic |
