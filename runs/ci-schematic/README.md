# ci-schematic

The CI run of the schematic core, before the core was drawn, with the first
bias cell (a Vgs multiplier) and the first amplitude loop (a reference from
ibias). `.ci/run` on a clean clone of commit e8c7f04 with an empty HOME and the
shared folder beside it, followed by `make record RUN=ci` in that clone.
CI took 33.8 minutes on 8 cores (188 CPU-minutes in all) and ended with
`SIGNOFF OPEN` on both configurations, every failure standing in
`signoff/pending`. `signoff-run.txt` is the output of both `signoff run`s
and the pending list, `table.md` and `values.csv` are the figure tables of
redtankvco, `post/` holds each run's printed figures, and `cpu.txt` the CPU
seconds of each bench run.

CPU by bench over its corners: tune 4204 s, pnoise 1919 s, main 1598 s
(four corners and ten mismatch samples), lin 1527 s, startup 658 s (two
slow corners), aac 567 s, tail 267 s, xfmr 0.2 s. The planted fault took
another 544 s. Each tune run (about 1050 CPU-s) is the longest single job.
