# modes

`make modes` at tt and ff_cold on the schematic, band code 0 at vtune 0.9 V:
en rises at 20 ns, falls at 1.2 us and rises again at 1.6 us, then the band
code goes to 7 at 2.8 us and back to 0 at 3.4 us (`benches/modes.sp`).
`signoff-sim.txt` is the command's output and `modes.CORNER.txt` the figures
of each run. CPU: 322 s at tt, 373 s at ff_cold.

| Figure | tt | ff_cold |
|---|---|---|
| Amplitude before en falls | 0.958 V | 0.923 V |
| Amplitude after en rises again, band 0 | 0.962 V | 0.925 V |
| Amplitude in band 7, changed while running | 0.938 V | 0.877 V |
| Amplitude back in band 0 | 0.965 V | 0.927 V |
| t90 after en rises again | 0.42 us | 0.59 us |
| vmid over the whole record | 0.59 to 1.04 V | 0.65 to 1.04 V |

The tank restarts after en falls and rises, and the loop holds the
amplitude through both band changes. vmid leaves its settled value (0.80 V
at tt, 0.86 V at ff_cold) by up to 0.21 V during the changes. Whether an
off bank switch conducts during those dips is not measured by this bench.
