| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at vtune 0.3 V (transistors) | at most 2.3 | 2.2332 | GHz | ff_cold | 2.039 | 2.2332 | met on the schematic |
| Highest band at vtune 1.5 V (transistors) | at least 2.6 | 2.6563 | GHz | ss_hot | 2.6563 | 2.9022 | met on the schematic |
| Overlap of each adjacent band pair, as a share of the wider band's span (transistors) | at least 30 | 25.925 | % | ss_hot | 25.925 | 55.797 | missed on the schematic |
| Peak differential tank amplitude, every band at 0.3 and 1.5 V, grown from noise (transistors) | at least 0.5 | 0.79425 | V | ss_cold | 0.79425 | 1.242 | met on the schematic |
| Largest gate to drain, source or body voltage of any 1.8 V device, every band at 0.3 and 1.5 V (transistors) | at most 2 | 1.9885 | V | ff_cold | 1.8565 | 1.9885 | met on the schematic |
| Largest over smallest local KVCO from 0.4 to 1.4 V in 0.2 V steps, lowest and highest band (transistors) | at most 2.5 | 4.4214 |  | ff_cold | 1.114 | 4.4214 | missed on the schematic |
| Tuning linearity stretch goal (transistors) | at most 1.6 | 4.4214 |  | ff_cold | 1.114 | 4.4214 | missed on the schematic (stretch) |
| Enable to 90% of final amplitude, lowest band (transistors) | at most 2 | 0.77296 | us | ss_cold | 0.70942 | 0.77296 | met on the schematic |
| Enable to the tail mirror gate within 1% of its final voltage (transistors) | at most 0.5 | 0.15942 | us | ss_hot | 0.10588 | 0.15942 | met on the schematic |
| Boost current overshoot over its change after a 10% step of ibias, band 0, settled tank (transistors) | at most 20 | 6.1952 | % | ss_hot | 0.04853 | 6.1952 | met on the schematic |
| Phase margin of the bias cell's bandgap regulator with the filter bypass open, outputs loaded (transistors) | at least 45 | 68.53 | deg | ff_cold | 68.53 | 111.19 | met on the schematic |
| Enable to the bandgap output vbg within 1% of its final value, from the operating point with en low (transistors) | at most 1 | 0.63567 | us | ss_hot | 0.33655 | 0.63567 | met on the schematic |
| Bandgap output vbg after start-up from en (transistors) | at least 1.1, at most 1.2 | 1.132 | V | ff_cold | 1.132 | 1.1656 | met on the schematic |
| Supply current in steady oscillation, latch excluded (transistors) | at most 12 | 11.022 | mA | tt | 8.0092 | 11.022 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| VCO frequency over the frequency of the two-latch divider it clocks (transistors) | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| The whole circuit under device mismatch, fixed seeds (transistors) | at least 1.999, at most 2.001 | 2 |  | tt sample 1 | 2 | 2 | met on the schematic |
| Primary differential inductance at 2.45 GHz (transformer model) | at least 1.47, at most 1.53 | 1.5 | nH | tt | 1.5 | 1.5 | met on the schematic |
| Primary differential Q at 2.45 GHz (transformer model) | at least 11.5, at most 12.5 | 12.007 |  | tt | 12.007 | 12.007 | met on the schematic |
| Coupling factor at 2.45 GHz (transformer model) | at least 0.74, at most 0.76 | 0.74977 |  | tt | 0.74977 | 0.74977 | met on the schematic |
| Phase noise at 1 MHz offset, bands 0, 3 and 7, an estimate from the core's .noise and tank loss that the model carries (model) | at most -110 | -116.26 | dBc/Hz | ff_cold | -122.39 | -116.26 | met on the schematic |
| Phase noise stretch goal (model) | at most -118 | -116.26 | dBc/Hz | ff_cold | -122.39 | -116.26 | missed on the schematic (stretch) |
| Model frequency against transistors at 0.4, 0.9 and 1.4 V in the lowest, fourth and highest bands (model) | at most 0.5 |  | % |  |  |  | not measured |
| Self-checking band search bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Bandgap output vbg under device mismatch, fixed seeds (transistors) | at least 1.1, at most 1.2 | 1.1882 | V | ss_cold sample 5 | 1.148 | 1.1882 | met on the schematic |
| Upper varactor bias vhi under device mismatch, fixed seeds (transistors) | at most 1.55 | 1.5275 | V | ss_cold sample 5 | 1.4795 | 1.5275 | met on the schematic |
| Largest gate to drain, source or body voltage of any 1.8 V device, bands 0 and 7 from 0.4 to 1.4 V (transistors) | at most 2 | 1.988 | V | ff_cold | 1.6283 | 1.988 | met on the schematic |
| Largest gate voltage of any 1.8 V device under device mismatch, band 7 at vtune 1.0 V from en, fixed seeds (transistors) | at most 2 | 1.9881 | V | ff_cold sample 3 | 1.9877 | 1.9881 | met on the schematic |
| Largest gate to drain, source or body voltage of any 1.8 V device over en off and on and the band steps 0, 4, 3, 4, 7 and 0 (transistors) | at most 2 | 1.9875 | V | ff_cold | 1.9875 | 1.9875 | met on the schematic |
| Longest time from a band change until no channel end of a bank switch it turned off dips under the switch's gate, over the modes steps (transistors) | at most 200 | 137.22 | ns | ff_cold | 66.78 | 137.22 | met on the schematic |
| Phase noise at 1 MHz offset at tt, an estimate from the core's .noise and tank loss (model) | at most -110 | -118.98 | dBc/Hz | tt | -121 | -118.98 | met on the schematic |
