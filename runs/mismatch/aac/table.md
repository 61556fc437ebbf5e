| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Boost current overshoot over its change after a 10% step of ibias, band 0, settled tank (transistors) | at most 20 | 1.5748 | % | tt | 1.5748 | 1.5748 | met on the schematic |
| Boost current overshoot after a 10% step of ibias under device mismatch, fixed seeds (transistors) | at most 20 | 3.0821 | % | tt sample 41 | 0.29274 | 3.0821 | met on the schematic |
