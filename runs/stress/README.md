# stress

A trace of the bank switch's gate stress at ff_cold. The deck is the tune
bench's deck of the `ci` run at ff_cold (`runs/ci-drawn`), with one more wrdata
of bank switch 0's gate (sw0), its channel nodes (a0, b0), vmid and vsw,
run once with ngspice directly rather than through `signoff sim` (972 CPU-s).
`states.ff_cold.txt` gives, for each band and vtune state of the run, the
largest |sw0 - b0|, the lowest b0 and the highest sw0 and vsw.

This run peaks at 1.918 V (band 6 at vtune 1.5 V, just after the vtune
step), where the `ci` run's tune bench reported 2.011 V for the same pair.
The peak is a short transient and moves with the simulator's settings,
which differ outside signoff. The cause is the same in both. While switch
0 is on, its channel is held at 0 V and dips 0.09 to 0.16 V below ground
with the tank's swing, and its gate sits on vsw, which is 1.72 to 1.81 V at
ff_cold. An off switch (bands 1, 3, 5 and 7) has its channel near vmid and
sees at most 1.55 V.
