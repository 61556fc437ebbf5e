# timestep

The `timestep` bench of `benches/sweeps.toml` (`make timestep`), run once at
tt on the whole circuit while the amplitude loop and the tank cells were
being integrated (every cell on its new ports, the noise sources held for
100 ps). `timestep.tt.txt` holds what the deck printed: the frequency of
band 0 at vtune 0.3 V and band 7 at 1.5 V after 700 ns, with the largest
time step at 2.5, 5, 10 and 20 ps. The CPU is for all eight runs.

Against the 2.5 ps run the frequency is low by 0.033% and 0.045% at 5 ps,
and by 0.14% and 0.20% at 10 ps. That is the trapezoidal rule's phase error,
which lowers an oscillator's frequency by (2 pi f h)^2 / 12, or 0.060% at
2.69 GHz and 5 ps. We run the tune bench, whose frequency rows must hold to
0.05%, with a largest step of 4 ps (0.038% at 2.69 GHz). The other benches
keep 10 ps: the divide ratio compares two frequencies of one run, t90 and
settling are not frequencies, and the error scales every local KVCO alike,
which moves the KVCO ratio by under 0.1%.
