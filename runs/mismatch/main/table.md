| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current in steady oscillation, latch excluded (transistors) | at most 12 | 9.6489 | mA | tt | 6.9996 | 9.6489 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| The whole circuit under device mismatch, fixed seeds (transistors) | at least 1.999, at most 2.001 |  |  |  |  |  | not measured |
