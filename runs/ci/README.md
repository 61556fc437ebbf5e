# ci

`.ci/run` on a clean clone of commit 1ec01ee with an empty HOME and the
shared folder beside it, followed by `make record RUN=ci` in that clone. CI
took 42.7 minutes on 8 cores (249 CPU-minutes in all) and exited 0:
redtankvco ended `SIGNOFF OPEN`, with every failure standing in
`signoff/pending`, and vco_core ended `SIGNOFF PASS` (DRC, LVS, extraction,
the core row at four corners and the varactor finger fault). The core is
the drawn one, simulated from Magic's extraction with its fingers merged.
`signoff-run.txt` is the output of both `signoff run`s and the pending
list, `table.md` and `values.csv` are the figure tables of redtankvco,
`post/` holds each run's printed figures, and `cpu.txt` the CPU seconds of
each bench run. The core bench (vco_core) gave 0.784 to 1.047 V over its
four corners.
