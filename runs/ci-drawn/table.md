| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at vtune 0.3 V (transistors) | at most 2.3 | 2.2569 | GHz | ff_cold | 2.0645 | 2.2569 | met on the schematic |
| Highest band at vtune 1.5 V (transistors) | at least 2.6 | 2.6616 | GHz | ss_cold | 2.6616 | 2.8846 | met on the schematic |
| Overlap of each adjacent band pair, as a share of the wider band's span (transistors) | at least 30 | 37.795 | % | ss_hot | 37.795 | 62.445 | met on the schematic |
| Peak differential tank amplitude, every band at 0.3 and 1.5 V, grown from noise (transistors) | at least 0.5 | 0.74471 | V | ss_cold | 0.74471 | 1.2206 | met on the schematic |
| Largest gate to drain, source or body voltage of any 1.8 V device, every band at 0.3 and 1.5 V (transistors) | at most 2 | 1.9865 | V | ff_cold | 1.7747 | 1.9865 | met on the schematic |
| Largest over smallest local KVCO from 0.4 to 1.4 V in 0.2 V steps, lowest and highest band (transistors) | at most 2.5 | 2.241 |  | ff_cold | 1.4929 | 2.241 | met on the schematic |
| Tuning linearity stretch goal (transistors) | at most 1.6 | 2.241 |  | ff_cold | 1.4929 | 2.241 | missed on the schematic (stretch) |
| Enable to 90% of final amplitude, lowest band (transistors) | at most 2 | 0.79523 | us | ss_cold | 0.68487 | 0.79523 | met on the schematic |
| Enable to the tail mirror gate within 1% of its final voltage (transistors) | at most 0.5 | 0.1593 | us | ss_hot | 0.13083 | 0.1593 | met on the schematic |
| Supply current in steady oscillation, latch excluded (transistors) | at most 12 | 9.6489 | mA | tt | 6.5834 | 9.6489 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| The whole circuit under device mismatch, fixed seeds (transistors) | at least 1.999, at most 2.001 | 2 |  | tt sample 1 | 2 | 2 | met on the schematic |
| Primary differential inductance at 2.45 GHz (transformer model) | at least 1.47, at most 1.53 | 1.5 | nH | tt | 1.5 | 1.5 | met on the schematic |
| Primary differential Q at 2.45 GHz (transformer model) | at least 11.5, at most 12.5 | 12.007 |  | tt | 12.007 | 12.007 | met on the schematic |
| Coupling factor at 2.45 GHz (transformer model) | at least 0.74, at most 0.76 | 0.74977 |  | tt | 0.74977 | 0.74977 | met on the schematic |
| Phase noise at 1 MHz offset, bands 0, 3 and 7, an estimate from the core's .noise and tank loss that the model carries (model) | at most -110 | -117.62 | dBc/Hz | ss_cold | -120.06 | -117.62 | met on the schematic |
| Phase noise stretch goal (model) | at most -118 | -117.62 | dBc/Hz | ss_cold | -120.06 | -117.62 | missed on the schematic (stretch) |
| Model frequency against transistors at 0.4, 0.9 and 1.4 V in the lowest, fourth and highest bands (model) | at most 0.5 |  | % |  |  |  | not measured |
| Self-checking band search bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Boost current overshoot over its change after a 10% step of ibias, band 0, settled tank (transistors) | at most 20 | 2.6584 | % | ss_hot | 0.029274 | 2.6584 | met on the schematic |
| Phase margin of the bias cell's bandgap regulator with the filter bypass open, loop broken at ref by Tian's method, outputs loaded (transistors) | at least 45 | 68.34 | deg | ff_cold | 68.34 | 111.21 | met on the schematic |
