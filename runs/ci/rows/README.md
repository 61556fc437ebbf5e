# ci/rows

Single runs of the block and bias rows on the circuit of the `ci` run
(commit 1dfe331), made after that run because its figure tables were not
kept: `signoff sim signoff/redtankvco.toml tail aac bias biasloop xfmr
--corner tt,ss_cold,ss_hot,ff_cold --samples 0` and startup at ss_cold and
ss_hot. `BENCH.CORNER.txt` holds each run's printed figures with its CPU
seconds where the bench prints them, and `signoff-sim.txt` the command's
output. The command's exit status is 1 because it judges the transformer's
Q, a row given at tt alone, at every corner it was asked for; at tt it is
12.01.
