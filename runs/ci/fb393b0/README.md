# ci/fb393b0

`.ci/run` on a clean clone of commit fb393b0 (tune and modes allowed 60
minutes a run), with an empty HOME and a copy of the shared folder beside
it, on 8 cores. It was stopped by hand after redtankvco's spec group had
ended and its faults group had begun, so it has no exit status and no run
of the faults or of vco_core; `signoff-run.txt` is its output from the unit
tests on.

- The spec group was `OPEN`: 25 of 33 items passed in 5356 s, and every
  miss stands in `signoff/pending`, the same figures as `runs/ci`
  (`table.md`, `values.csv`).
- modes at ff_cold took 1988 CPU-s (33 minutes) and its run.log is dated 27
  minutes after the last of the other runs ended; the default limit of 30
  minutes would have stopped it. The bench runs of the spec group took
  29542 CPU-s (`cpu.txt`), against 26809 CPU-s for the same runs in
  `runs/ci`.
- The runs started in the order of the rows: the locked rows' benches, then
  the mismatch samples of bias and stress, and modes last, 56 minutes in.
