| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-gap bias vbg under device mismatch, 1.15 V within 0.05 V, fixed seeds (transistors) | at least 1.1, at most 1.2 | 1.1118 | V | tt sample 31 | 1.1118 | 1.1683 | met on the schematic |
| Upper varactor bias vhi under device mismatch, at most 1.55 V, fixed seeds (transistors) | at most 1.55 | 1.503 | V | tt sample 5 | 1.437 | 1.503 | met on the schematic |
