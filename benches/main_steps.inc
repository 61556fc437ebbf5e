* Band and vtune sequence of the main and core benches. The tank settles from
* en in band 0 at 0.3 V, then moves to band 7 at 1.5 V while running, and
* settles again. The amplitude loop takes about 1 us to settle after that
* step. With 0.45 us, 11 of 100 mismatch samples at tt were still drifting by
* 2% in band 7 (runs/mismatch).
.param change=1.1u
.csparam main_stop=2.1e-6
vtune vtune_drive 0 pwl(0 0.3 {change} 0.3 {change+1n} 1.5)
vband0 band0_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vband1 band1_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vband2 band2_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
