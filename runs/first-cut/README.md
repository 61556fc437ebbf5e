# first-cut

The whole `signoff run signoff/redtankvco.toml` of commit e0e299c, on the
schematic, with `make record RUN=first-cut` after it. It took 1089 s on
8 cores. `signoff-run.txt` is its output, `table.md` and `values.csv` are
its figure tables, `post/` holds each run's printed figures, and `cpu.txt`
the CPU seconds of each bench run.

That run gave no tail settling figure in band 0 at ff_cold, because the
tank started from numerical noise and its ripple reached the mirror gate.
The tail bench now holds the tank with a differential load, and
`tail.ff_cold.rerun.txt` is `signoff sim signoff/redtankvco.toml tail
--corner ff_cold` after that change.
