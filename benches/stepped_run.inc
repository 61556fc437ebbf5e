* STEPPED RUN
* One transient through the sequence of the bench's steps include, written
* out as the differential drain voltage and the state (vtune plus ten times
* the band code).
.save v(xdut.tp) v(xdut.tn) v(vtune_drive) v(band0_drive) v(band1_drive) v(band2_drive) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 10p $&steps_stop 0 10p
let vd = v(xdut.tp) - v(xdut.tn)
let code = (v(band0_drive) + 2 * v(band1_drive) + 4 * v(band2_drive)) / v(vdd)
let state = v(vtune_drive) + 10 * code
wrdata steps.txt vd state

shell sh $ROOT/benches/cpu_time.sh $$
.endc
