# ci

The `signoff run` inside `.ci/run` on a clean clone of commit 587fe6f with
an empty HOME, on the schematic, followed by `make record RUN=ci` in that
clone. CI took 1077 s on 8 cores. `signoff-run.txt` is the run's output,
`table.md` and `values.csv` are its figure tables, `post/` holds each run's
printed figures, and `cpu.txt` the CPU seconds of each bench run.
