| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to the tail mirror gate within 1% of its final voltage (transistors) | at most 0.5 | 0.18522 | us | ff_rc_high | 0.11875 | 0.18522 | met on the schematic |
| Supply current in steady oscillation, latch excluded (transistors) | at most 12 | 12.64 | mA | ff_rc_high | 4.29 | 12.64 | missed on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | ff_rc_high | 2 | 2 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | ff_rc_high | 2 | 2 | met on the schematic |
| Boost current overshoot over its change after a 10% step of ibias, band 0, settled tank (transistors) | at most 20 | 4.7244 | % | ss_rc_low | 0.74259 | 4.7244 | met on the schematic |
