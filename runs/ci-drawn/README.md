# ci

`.ci/run` on a clean clone of commit cf7fed8 with an empty HOME and the
shared folder beside it, followed by `make record RUN=ci` in that clone. CI
took 42.8 minutes on 8 cores (216 CPU-minutes of bench runs) and exited 0:
redtankvco ended `SIGNOFF OPEN`, with every failure standing in
`signoff/pending`, and vco_core ended `SIGNOFF PASS` (DRC, LVS, extraction,
the core row at four corners and the varactor finger fault). Both planted
faults of redtankvco were caught. The core is the drawn one, simulated from
Magic's extraction with identical fingers merged. `signoff-run.txt` is the
output of `.ci/run`, `table.md` and `values.csv` are the figure tables of
redtankvco, `post/` holds each run's printed figures, and `cpu.txt` the CPU
seconds of each bench run. The run before it, on commit 1b28783, gave the
same spec figures and failed only because the secondary-swap patch no
longer applied.
