| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at vtune 0.3 V (transistors) | at most 2.3 | 2.0561 | GHz | ff_rc_high | 2.047 | 2.0561 | met on the schematic |
| Highest band at vtune 1.5 V (transistors) | at least 2.6 | 2.6764 | GHz | ss_cold_high_supply | 2.6764 | 2.6956 | met on the schematic |
| Overlap of each adjacent band pair, as a share of the wider band's span (transistors) | at least 30 | 28.087 | % | ss_cold_high_supply | 28.087 | 47.121 | missed on the schematic |
| Peak differential tank amplitude, every band at 0.3 and 1.5 V, grown from noise (transistors) | at least 0.5 | 0.83913 | V | ff_rc_high | 0.83913 | 1.2204 | met on the schematic |
| Largest gate to drain, source or body voltage of any 1.8 V device, every band at 0.3 and 1.5 V (transistors) | at most 2 | 1.9881 | V | ss_cold_high_supply | 1.9877 | 1.9881 | met on the schematic |
| Largest over smallest local KVCO from 0.4 to 1.4 V in 0.2 V steps, lowest and highest band (transistors) | at most 2.5 | 2.1261 |  | ss_cold_high_supply | 1.6626 | 2.1261 | met on the schematic |
| Tuning linearity stretch goal (transistors) | at most 1.6 | 2.1261 |  | ss_cold_high_supply | 1.6626 | 2.1261 | missed on the schematic (stretch) |
| Largest gate to drain, source or body voltage of any 1.8 V device, bands 0 and 7 from 0.4 to 1.4 V (transistors) | at most 2 | 1.9879 | V | ss_cold_high_supply | 1.9871 | 1.9879 | met on the schematic |
