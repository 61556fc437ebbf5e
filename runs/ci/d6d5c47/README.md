# ci of d6d5c47

`.ci/run` on a clean clone of commit d6d5c47 with an empty HOME and the
shared folder beside it, on 8 cores. It took 4011 s of wall time and 19266
CPU-s in all (`time.txt`, user and system time of every process it waited
for: installs, netlists, the layout, the unit tests and `signoff run` of
redtankvco with its faults), that is 321 CPU-minutes, or about 161 minutes
on two cores. `signoff-run.txt` is its output.

redtankvco ended `SIGNOFF FAIL` on one planted fault: with the secondary
swapped, the tank stopped, but the divider ran on its own and kicked the
drains at twice its rate, so the main bench read a VCO at 8.66 GHz with a
divide ratio of 2 at 30 uV of swing. The spec group itself was `OPEN`:
every missed row stands in `signoff/pending` (band_overlap, kvco_ratio and
the rows of parts not built yet). Commit 1dfe331 makes the main bench give a
ratio of zero while the tank is stopped, with a unit test. `make test` stops
at the first configuration that fails, so vco_core did not run in that CI.

On the same clone, after pulling 1dfe331:

- `signoff run signoff/redtankvco.toml --only faults`: each fault's run
  gives failing figures (`faults.txt`): with the secondary swapped the main
  bench gives a divide ratio of 0 with the tank stopped at 30 to 55 uV,
  where the clean CI gave 2.000, and with the bias filters bypassed pnoise
  gives -94.8 to -97.4 dBc/Hz against the -110 row. Before its verdict the
  command reruns the whole spec group clean, which had not finished when
  the session ended, so its verdict is not recorded.
- `signoff run signoff/vco_core.toml` (`vco_core/`): `SIGNOFF PASS` with
  DRC, LVS, extraction, the core row at the four corners (0.794 V at least,
  ss_cold) and the varactor finger fault; the CPU of each core run is in
  `vco_core/cpu.txt`.

The faults-only run empties `build/signoff/redtankvco` before it starts, so
the figure tables and the CPU of each bench run of the CI's spec group were
lost before `make record` could keep them. The single runs of the same
circuit in `runs/recentre`, `runs/pnoise`, `runs/crossings/stress` and
`runs/ci/rows` give the figures and the CPU of each bench; the CI's total
above is the measured one.
