# modes

The modes bench (`benches/modes.sp`) runs the whole circuit at vtune 0.9 V:
en rises at 20 ns, falls at 1.2 us and rises again at 1.6 us, then the band
goes from 0 to 4 at 2.8 us, to 3 at 3.9 us, back to 4 at 5.0 us, to 7 at
6.1 us and to 0 at 7.2 us, and the run ends at 7.8 us. Its stress list is
the tune bench's (`benches/stress.inc`). Each folder holds single runs of
`signoff sim signoff/redtankvco.toml modes --corner ff_cold --samples 0`,
with the drawn core as Magic extracts it and every other block on its
schematic: `modes.CORNER.txt` is the post-processing's output with the CPU
seconds, `stress.CORNER.txt` the peak of every pair in the stress list, and
`signoff-sim.txt` the command's output where kept.

| Folder | Circuit | vgate_v (device) | Pair's gate over drain | release_ns (switches 0, 1, 2) | CPU |
|---|---|---|---|---|---|
| before | pfet q pull-up on sw, vmid 0.79 V | 1.984 V (tail.inverter2:band2_n) | 1.753 V | none restored within 1.1 us | 885 s |
| after-lane-under-plate | nfet q pull-up on the band pin, vmid 1.0 V, band line under ca's plate | 2.028 V (bank.mqv2:0) | 1.733 V | 22.7, 115.2, 73.2 ns | 848 s |
| after-lane-unshielded | the line 2 um below the plate and under both trunks | 1.997 V (bank.mqv2:0) | 1.733 V | 22.9, 113.4, 73.2 ns | 897 s |
| after | the same with a vss strip in met3 over the line (committed) | 1.988 V (bank.mqv2:0) | 1.733 V | 22.9, 115.4, 73.5 ns | 869 s |

`crossings` holds the committed circuit at the two 1.98 V crossings, run as
`signoff sim benches/sweeps.toml modes --corner CORNER --samples 0`:

| Crossing | vgate_v (device) | Pair's gate over drain | release_ns (switches 0, 1, 2) | CPU |
|---|---|---|---|---|
| ss_cold_high_supply | 1.985 V (band pin) | 1.732 V | 35.0, 63.6, 100.7 ns | 731 s |
| ff_rc_high | 1.985 V (band pin) | 1.739 V | 32.3, 60.0, 95.0 ns | 721 s |

vmid's dip at the band changes 0 to 4, 4 to 3, 3 to 4, 4 to 7 and 7 to 0
(its least over 300 ns after the change below its mean over the 20 ns
before, read from each run's waveforms) is 19, 12, 3, 12 and 0 mV in
`before` and 97, 74, 88, 69 and 0 mV in `after`.

In `before` the post-processing of the run in `signoff-sim.txt` predates the
release measurement's check of the stretch's end; `modes.ff_cold.txt` is the
committed post-processing of the same run.

`band7-step` holds the step that the review found worst (D13): band 0 from
en, band 7 at 1.2 us and band 0 again at 2.3 us, at ff_cold, from the deck
`band7-step.sp` run as an extra bench of a configuration that includes
`signoff/redtankvco.toml`, with `figures.py` run from the project's root on
its output.

`checks` holds the other benches run on the committed circuit: tune at
ff_cold (`tune.ff_cold.txt`, with its stress file) and main at tt
(`main.tt.txt`), and tune at tt on the circuit before the mend with only the
stress list moved into `benches/stress.inc` (`tune.tt.include-only.txt`,
the same figures as `runs/ci-drawn/post/tune.tt.txt`).

| Figure | runs/ci-drawn | checks |
|---|---|---|
| tune at ff_cold, f_low_ghz | 2.25691 | 2.25651 |
| tune at ff_cold, f_high_ghz | 2.88463 | 2.89393 |
| tune at ff_cold, amp_v | 0.834 to 1.193 V | 0.832 to 1.202 V |
| tune at ff_cold, overlap_pct, least | 41.19 | 45.11 |
| tune at ff_cold, vgate_v | 1.98646 V (tail.inverter2:band2_n) | 1.98815 V (bank.mqv2:0) |
| tune at ff_cold, pair's gate over drain | 1.910 V (stress_target in signoff/pending) | 1.831 V |
| main at tt, idd_ma, band 0 at 0.3 V / band 7 at 1.5 V | 9.649 / 6.583 | 9.705 / 6.478 |
| main at tt, f_ghz | 2.15478 / 2.75993 | 2.15444 / 2.76605 |
| main at tt, amp_v | 0.914 / 1.016 V | 0.914 / 0.999 V |
| main at tt, div_ratio | 2 | 2 |

CPU: tune at ff_cold 1147 s, main at tt 193 s, tune at tt 1167 s.

## Earlier sequence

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
