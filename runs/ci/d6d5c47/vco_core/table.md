| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak differential tank amplitude with the drawn core extracted, band 0 at vtune 0.3 V and band 7 at 1.5 V (extracted transistors) | at least 0.5 | 0.79425 | V | ss_cold | 0.79425 | 1.1778 | met |
