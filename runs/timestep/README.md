# timestep

The `timestep` bench of `benches/sweeps.toml` (`make timestep`), run once at
tt on the whole circuit with the drawn core extracted (commit 385d744 and
its post-processing). It runs band 0 at vtune 0.3 V and band 7 at 1.5 V from
en, each with a largest time step of 1 ps and of 10 ps, and keeps the last
150 ns of each at the simulator's own time points. `timestep.tt.txt` holds
the printed figures and the CPU of all four runs.

The trapezoidal rule lowers an oscillator's frequency by (w^2 / 12)
sum(h^3) / sum(h) over its steps h. The post-processing takes that out from
the time points of each window. At 10 ps the raw frequency is low by 0.17%
in band 0 and 0.29% in band 7 against the corrected 1 ps run, and the
corrected 10 ps frequency is low by 0.020% and 0.048%. The stepped benches
(tune, lin, kvco) run at 10 ps, correct every window, and count 0.05% of
each frequency as what the correction leaves, together with the state's
residual, against the frequency rows.

The run before (commit fed7d85 and earlier, first integration of the
amplitude loop) compared raw frequencies at 2.5 to 20 ps and chose 4 ps for
tune without a correction; it cost tune about 1170 CPU-s a corner.
