* BENCH FIXTURE
.param en_at=20n en_off_at=1 en_on_at=2 tank_noise=0.82u
.param tank_step=50p divider_step=100p divider_noise=3.2u
.param ibias_step=0 ibias_step_at=1

* SUPPLIES
vsupply vdd 0 {vdd}
vlatch vdd_latch 0 {vdd}

* PIN DRIVERS
* Every run starts at the operating point with en low, and en rises with a
* real edge, so the amplitude loop starts from a discharged integrator. The
* modes bench also turns it off and on again.
ven en_drive 0 pwl(0 0 {en_at} 0 {en_at+100p} {vdd} {en_off_at} {vdd} {en_off_at+100p} 0
+ {en_on_at} 0 {en_on_at+100p} {vdd})
ren en_drive en 1k

* Each bench drives band0_drive to band2_drive with its own sources, most of
* them through benches/bands.inc.
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k

* The synthesizer's loop filter ends in about 1 kohm and 10 pF. Each bench
* drives vtune_drive with its own source.
rtune vtune_drive vtune 1k
ctune vtune 0 10p

* 100 uA reference from a source of 1 Mohm, with an optional step
iref 0 ibias pwl(0 100u {ibias_step_at} 100u {ibias_step_at+1n} {100u*(1+ibias_step)})
rref ibias 0 1meg

* DEVICE AND DIVIDER LOAD
xdut vdd 0 ibias en vtune band0 band1 band2 outp outn nbias redtankvco
xlatch1 outp outn q2n q2p q1p q1n nbias vdd_latch 0 cml_latch
xlatch2 outn outp q1p q1n q2p q2n nbias vdd_latch 0 cml_latch

* TANK NOISE
* The idle tank's own noise, 7.2 to 9.2 pA/rtHz over bands 0 and 7 at tt in
* the tank bench's .noise, as a seeded current held for 50 ps (one-sided
* density 2 sigma^2 Ts, 8.2 pA/rtHz). The oscillation grows from it, so no
* run needs an initial condition. Each step is a breakpoint, so a shorter
* hold costs time steps for the whole run. The seeds start a few ps late so
* that their breakpoints never fall within rounding of the edges of the pin
* drivers, which stopped runs with "timestep too small".
itank xdut.tp xdut.tn dc 0 trrandom(2 {tank_step} 7.3p {tank_noise} 0)

* The divider has a symmetric operating point that a noiseless run never leaves.
idivider q1p q1n dc 0 trrandom(2 {divider_step} 3.1p {divider_noise} 0)
