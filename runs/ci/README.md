# ci

`.ci/run` on a clean clone of commit f519042, with an empty HOME and a copy
of the shared folder beside it, on 8 cores. It exited with status 0 after
5875 s of wall time and 28803 CPU-s in all (`time.txt`, user and system
time of every process it waited for: installs, netlists, the layout, the
unit tests and `signoff run` of both configurations with their faults).
`signoff-run.txt` is its output.

- redtankvco: `SIGNOFF OPEN`. The spec group passed 25 of 33 items, and
  every missed row stands in `signoff/pending` (band_overlap 25.9% at
  ss_hot, kvco_ratio 4.42 at ff_cold, and the rows of parts not built yet).
  Both planted faults were caught: with the secondary swapped main gives a
  divide ratio of 0, and with the bias filters bypassed pnoise misses its
  row.
- vco_core: `SIGNOFF PASS` (DRC, LVS, extraction, the core row at the four
  corners and the varactor finger fault).

`make record RUN=ci` kept the figure tables (`redtankvco/table.md`,
`vco_core/table.md`, with `values.csv`), each bench run's post-processing
output (`post/`) and the CPU of every bench run, faults included
(`cpu.txt`). The bench runs took 28442 CPU-s (`cpu-total.txt`), that is
474 CPU-minutes or about 237 minutes on two cores, against the budget of
150 CPU-minutes (cpu_budget in `signoff/pending`). The largest shares are
pnoise at four corners (5553 CPU-s), tune (4528), main at four corners with
10 mismatch samples at tt (4229), stress with its 10 samples at ff_cold
(3199) and lin (2988).

The same decks took less CPU in the single runs of `runs/recentre`: tune
at ff_cold 842 CPU-s against 1264 here, lin at ff_cold 582 against 873,
main at tt 209 against 309 and modes at ff_cold 1287 against 1676. The
earlier CI of the same circuit took 19266 CPU-s in all (`d6d5c47/`, which
also holds the faults' runs after the fix to main and the vco_core run of
that clone). The circuit and decks are the same. The difference was not
traced, and the machine and the number of runs sharing it are the likely
causes.
