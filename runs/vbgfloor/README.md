# vbgfloor

`make crossings` ends with this run, on commit fed7d85: the main bench at
ss_hot (1.62 V, 85 C, res and cap high) with the bias cell's vbg output
forced to 1.10 V, the bottom of its window, through the bench's own source
(`benches/vbgfloor.sp`). That is where the tail node has the least headroom
for the mirror and boost legs. `vbgfloor.ss_hot.txt` holds the figures and
`signoff-sim.txt` the command's output (exit status 0). The bench has no
row of its own, so no table is kept.

| Figure | Band 0 at 0.3 V | Band 7 at 1.5 V |
|---|---|---|
| Amplitude | 0.955 V | 1.005 V |
| Frequency | 2.062 GHz | 2.653 GHz |
| Supply current, latch excluded | 14.22 mA | 8.53 mA |
| Divide ratio | 2.000 | 2.000 |

The first amplitude loop gave 0.85 V in band 0 here, and the loop now holds
the amplitude above 0.95 V with vbg at its floor.
