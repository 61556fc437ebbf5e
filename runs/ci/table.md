| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at vtune 0.3 V (transistors) | at most 2.3 | 2.2542 | GHz | ff_cold | 2.062 | 2.2542 | met on the schematic |
| Highest band at vtune 1.5 V (transistors) | at least 2.6 | 2.6629 | GHz | ss_hot | 2.6629 | 2.8959 | met on the schematic |
| Overlap of each adjacent band pair, as a share of the wider band's span (transistors) | at least 30 | 40.29 | % | ss_hot | 40.29 | 59.498 | met on the schematic |
| Peak differential tank amplitude, every band at 0.3 and 1.5 V, grown from noise (transistors) | at least 0.5 | 0.75823 | V | ss_cold | 0.75823 | 1.233 | met on the schematic |
| Largest gate to drain, source or body voltage of any 1.8 V device, every band at 0.3 and 1.5 V (transistors) | at most 2 | 1.9862 | V | ff_cold | 1.702 | 1.9862 | met on the schematic |
| Largest over smallest local KVCO from 0.4 to 1.4 V in 0.2 V steps, lowest and highest band (transistors) | at most 2.5 | 2.1018 |  | ss_cold | 1.2478 | 2.1018 | met on the schematic |
| Tuning linearity stretch goal (transistors) | at most 1.6 | 2.1018 |  | ss_cold | 1.2478 | 2.1018 | missed on the schematic (stretch) |
| Enable to 90% of final amplitude, lowest band (transistors) | at most 2 | 0.85401 | us | ss_cold | 0.74431 | 0.85401 | met on the schematic |
| Enable to the tail mirror gate within 1% of its final voltage (transistors) | at most 0.5 | 0.20617 | us | tt | 0.14152 | 0.20617 | met on the schematic |
| Supply current in steady oscillation, latch excluded (transistors) | at most 12 | 9.8868 | mA | tt | 7.0908 | 9.8868 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | ff_cold | 2 | 2 | met on the schematic |
| The whole circuit under device mismatch, fixed seeds (transistors) | at least 1.999, at most 2.001 | 2 |  | tt sample 3 | 2 | 2 | met on the schematic |
| Primary differential inductance at 2.45 GHz (transformer model) | at least 1.47, at most 1.53 | 1.5 | nH | tt | 1.5 | 1.5 | met on the schematic |
| Primary differential Q at 2.45 GHz (transformer model) | at least 11.5, at most 12.5 | 12.007 |  | tt | 12.007 | 12.007 | met on the schematic |
| Coupling factor at 2.45 GHz (transformer model) | at least 0.74, at most 0.76 | 0.74977 |  | tt | 0.74977 | 0.74977 | met on the schematic |
| Phase noise at 1 MHz offset, bands 0, 3 and 7, an estimate from the core's .noise and tank loss that the model carries (model) | at most -110 | -116.69 | dBc/Hz | ff_cold | -118.67 | -116.69 | met on the schematic |
| Phase noise stretch goal (model) | at most -118 | -116.69 | dBc/Hz | ff_cold | -118.67 | -116.69 | missed on the schematic (stretch) |
| Model frequency against transistors at 0.4, 0.9 and 1.4 V in the lowest, fourth and highest bands (model) | at most 0.5 |  | % |  |  |  | not measured |
| Self-checking band search bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Boost current overshoot over its change after a 10% step of ibias, band 0, settled tank (transistors) | at most 20 |  | % |  |  |  | not measured |
