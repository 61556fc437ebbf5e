# modes

`make modes` at tt and ff_cold on commit fed7d85, with the drawn core as
Magic extracts it and every other block on its schematic, vtune at 0.9 V:
en rises at 20 ns, falls at 1.2 us and rises again at 1.6 us, then the band
code goes from 0 to 4 at 2.8 us, to 7 at 3.2 us and back to 0 at 3.6 us
(`benches/modes.sp`). The step from 4 to 7 turns bank switches 0 and 1 off
while switch 2 is already off. `signoff-sim.txt` is the command's output
(exit status 0) and `modes.CORNER.txt` the figures of each run. CPU: 382 s
at tt, 420 s at ff_cold.

| Figure | tt | ff_cold |
|---|---|---|
| Amplitude before en falls | 0.879 V | 0.831 V |
| Amplitude after en rises again, band 0 | 0.884 V | 0.834 V |
| Amplitude in band 4, changed while running | 0.883 V | 0.806 V |
| Amplitude in band 7, changed while running | 1.026 V | 1.119 V |
| Amplitude back in band 0 | 0.883 V | 0.830 V |
| t90 after en rises again | 0.56 us | 0.70 us |
| vmid over the whole record | 0.613 to 0.801 V | 0.743 to 0.879 V |
| Off bank switch gate over its lower channel end, largest | 0.58, 0.64, 0.68 V | 0.61, 0.68, 0.61 V |
| The same over the last 50 ns of band 7 | 0.21, 0.39, 0.38 V | 0.51, 0.64, 0.61 V |

The tank restarts after en falls and rises, and the loop holds the
amplitude through the band changes. vmid starts from the bias cell's
off level (0.63 V at tt) and rises through its 0.9 us filter, and each band
change takes about 20 to 35 mV from it, which the filter gives back slowly:
0.731 V at tt and 0.756 V at ff_cold after the step to 7.

A bank switch just turned off partly conducts. Its channel ends come up
from ground to vmid through 50 um poly resistors, and until they are up the
swing takes them below ground, so the off gate stands 0.58 to 0.68 V over
the lower end at the negative peaks. At tt that falls to 0.21 to 0.39 V by
the end of the 400 ns in band 7, and at ff_cold it is still 0.51 to 0.64 V
there. The run does not show how long it takes to fall under a threshold at
ff_cold. This is listed as bank_switch_release.
