* Band and vtune sequence of the main and core benches. The tank settles from
* en in band 0 at 0.3 V, then moves to band 7 at 1.5 V while running. Each
* state is read over three windows at its end with what is left to settle
* printed, so band 7 is held 0.5 us where 1.0 us was waited out before.
.param change=1.1u
.csparam main_stop=1.6e-6
vtune vtune_drive 0 pwl(0 0.3 {change} 0.3 {change+1n} 1.5)
vband0 band0_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vband1 band1_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vband2 band2_drive 0 pwl(0 0 {change} 0 {change+1n} {vdd})
