* vco_buffer driving the two-latch divide-by-2

.param ain=0.2 vcm=1.15 fin=2.45e9

* SUPPLIES
vbuf vddb 0 {vdd}
vlatch1 vddl1 0 {vdd}
vlatch2 vddl2 0 {vdd}

* BIAS
iref 0 nbias 100u
rshunt nbias 0 1meg
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* SECONDARY
vsp sp 0 sin({vcm} {ain} {fin} 0 0 0)
vsn sn 0 sin({vcm} {ain} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* Seeded noise on the first latch's outputs lets the divider leave its symmetric operating point.
inoise q1p q1n dc 0 trrandom(2 10p 0 10u 0)

* DIVIDER
xbuf inp inn clkp clkn nbias vddb 0 vco_buffer
xlatch1 clkp clkn q2n q2p q1p q1n nbias vddl1 0 cml_latch
xlatch2 clkn clkp q1p q1n q2p q2n nbias vddl2 0 cml_latch

.control
set num_threads=1
save sp sn q1p q1n i(vbuf) i(vlatch1) i(vlatch2)
let tstart = 5e-9
foreach f 2.2e9 2.45e9 2.8e9
  alterparam fin=$f
  reset
  let tstop = tstart + 70 / $f
  tran 2p $&tstop 0 5p

  * FREQUENCY RATIO
  * The input is timed at the source, because kickback from the latches also crosses zero at the buffer's pins.
  let vin = v(sp) - v(sn)
  let vq = v(q1p) - v(q1n)
  meas tran tin TRIG vin VAL=0 TD=$&tstart RISE=1 TARG vin VAL=0 TD=$&tstart RISE=61
  meas tran tout TRIG vq VAL=0 TD=$&tstart RISE=1 TARG vq VAL=0 TD=$&tstart RISE=31
  let fin_ghz = 60 / tin * 1e-9
  let div_ratio = (60 / tin) / (30 / tout)
  print fin_ghz div_ratio

  * CURRENTS AND SWING
  meas tran ib AVG i(vbuf) FROM=$&tstart TO=$&tstop
  meas tran il1 AVG i(vlatch1) FROM=$&tstart TO=$&tstop
  meas tran il2 AVG i(vlatch2) FROM=$&tstart TO=$&tstop
  meas tran vqmax MAX vq FROM=$&tstart TO=$&tstop
  meas tran vqmin MIN vq FROM=$&tstart TO=$&tstop
  let ibuf_ma = -ib * 1e3
  let ilatch_ma = -il1 * 1e3
  print ibuf_ma ilatch_ma
  let ilatch_ma = -il2 * 1e3
  print ilatch_ma
  let swing_v = (vqmax - vqmin) / 2
  print swing_v
end

shell sh $ROOT/benches/cpu_time.sh $$
.endc

.end
