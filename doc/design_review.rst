Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and found
nine faults, all serious, and the plan was fixed for each. A second reading
of the plan added three cases (R1 to R3). The changes made since, to vbg and
to the tail legs, were reviewed again (C1 onwards), and so were the changes
of the second step (E1 onwards) and the findings on the drawn core (D13
to D27).

Each finding below keeps its failing case, its severity, the fix, and the
test or run that covers it. A run named ``review/BENCH.CORNER`` is one of the
single runs of ``make review``, kept in ``runs/review``. A run named
``first-cut`` is the whole ``signoff run`` whose output is kept in
``runs/first-cut``. ``ci-schematic`` is the CI run of the schematic core,
kept in ``runs/ci-schematic``, and ``ci-drawn`` the CI run with the drawn core
extracted before the repairs of the drawn core's review, kept in
``runs/ci-drawn``. Figures of the other runs are from the
schematic.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - A 4 mA tail gives only 0.48 V peak differential in band 0 at ss_hot
       (Rp about 190 ohm), and a loop gain of 3 at 2 mA a device needs a
       gm/Id beyond weak inversion at 85 C.
     - serious
     - Tail about 7 mA in band 0, sized at ss_hot; loop gain of at least 2.
     - Superseded by the amplitude loop (D2, D12). review/loop.ss_hot: the
       small-signal loop gain of the 330/0.15 um pair is 2.05 at 14.7 mA in
       band 0. ci-schematic: startup t90 0.51 to 0.59 us at ss_cold and ss_hot,
       main.idd_ma 10.3 mA at tt.
   * - 2
     - With the varactor body on the substrate, the threshold rises by about
       0.2 V across the tuning range, so inversion at vtune 1.4 V needs a
       gate above 2.1 V to body.
     - serious
     - Isolated p-well on deep n-well, body and source/drain on vtune;
       since changed to two slices (D1).
     - review/cv.ss_cold and review/cv.ff_cold: the differential swing from
       0.3 to 1.5 V is 316 to 331 fF and 306 to 319 fF (0.05 and 0.45 V
       drive), and the varactor gate sees at most 1.53 V. first-cut lin:
       the KVCO ratio is 2.55 and 1.62 at ss_cold, 3.47 and 2.90 at ss_hot
       (bands 0 and 7), so that row is still open and listed.
   * - 3
     - A bank step of 0.7 of the varactor swing leaves 21 to 26% overlap at
       cap high, because MIM moves with its corner and the varactor does not.
     - serious
     - Bank LSB at most 0.55 of the varactor swing at tt.
     - first-cut: tune.overlap_pct is at least 39.7% at ss_cold and 41.9% at
       ss_hot (46.3% at tt). The crossing of ff transistors with cap high is
       not run yet (listed).
   * - 4
     - About 70% of the tank is MIM, so the cap corners move the frequency
       by about 4%, which bands centred on 2.22 to 2.70 GHz cannot absorb.
     - serious
     - Bands centred on 2.20 to 2.71 GHz at tt.
     - review/tank at the tt, cap high (ss_cold) and cap low (ff_cold)
       corners, tail off: bands 0 to 7 span 2.139 to 2.734, 2.037 to 2.605
       and 2.255 to 2.876 GHz. first-cut: f_low_ghz is 2.275 at ff_cold,
       f_high_ghz 2.606 at ss_cold and 2.604 at ss_hot, so both rows hold
       with a small margin at the top.
   * - 5
     - At ff_cold and 1.98 V with vbg at 0.90 V and Ad 0.65 V the pair's
       gate to drain peak is 2.09 V. Rp also grows about 1.5 times from
       band 0 to band 7.
     - serious
     - vbg 1.15 V within 0.05 V; tail legs step down with the band code;
       Ad at most 0.72 V.
     - first-cut: tune.vgate_v at ff_cold in band 7 is 1.96 V at 1.5 V but
       2.19 V at 0.3 V (pair gate to drain), with 1.62 V peak differential.
       The fixed 7 mA tail gives too much swing where Rp is largest, so
       gate_stress is still open and listed. The crossing with vbg at its
       lower bound and the mismatch run on vbg are not run yet (listed).
   * - 6
     - The phase-noise formula was 6 dB optimistic, and a flicker corner of
       tens of MHz in Leeson's form gives about -105 dBc/Hz.
     - serious
     - Leeson's white term with Ps from the simulated amplitude, plus a
       low-frequency term from each slow source's density and sensitivity.
     - The pnoise bench is built, and ``tests/test_pnoise.py`` holds the
       estimator's known answer (-129.2 dBc/Hz), which a Ps off by 2 fails.
       ci-schematic: pn_dbc is -94.9 to -100.1 dBc/Hz, unmet at every corner and
       listed, dominated by the amplitude loop's reference noise.
   * - 7
     - With the phase-noise estimate inside the model bench, a fault aimed
       at it reruns the whole model fit, and the extracted run would take
       about 48 minutes on 8 cores.
     - serious
     - pn_dbc gets its own bench; the tail bench runs without oscillation;
       decks save only the nodes they measure.
     - ci, the ``signoff run`` of CI on a clean clone with 8 cores: 1065 s
       of wall time and about 71 CPU-minutes. CPU per bench over its
       corners (a record no longer kept): startup 1646 s (two slow corners),
       tune 1124 s, lin 830 s, main 639 s (four corners and ten mismatch
       samples), tail 16 s, xfmr 0.2 s. The pnoise and model benches are
       not built yet.
   * - 8
     - A pure 3-bit successive approximation at vtune 0.9 V can end one band
       low.
     - serious
     - A fourth trial counts the band above and keeps the nearer count.
     - Not built yet (band search logic). In the pending list.
   * - 9
     - The search starts counting at en while the tank may take 2 us to
       settle, and a stuck fdiv holds busy until reset.
     - serious
     - A settle wait before each window and a timeout with an error flag.
     - Not built yet (band search logic). In the pending list.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - If the amplitude follows a slow bias (a 1.2 us time constant at
       ss_cold), a start-up run that ends at 2.5 us refers t90 to an
       amplitude still 12% short, and passes a start-up that takes 2.76 us.
     - serious
     - t90 is referred to the settled amplitude of a run started from the
       operating point at the same corner, band and vtune, and the run fails
       if 90% of that is never reached.
     - Held in the startup bench and its post-processing
       (``time_to_fraction`` fails when the record ends below 90%).
       first-cut: t90 is 0.24 and 0.53 us at ss_cold and 0.25 and 0.47 us
       at ss_hot, each against its own settled amplitude.
   * - R2
     - A 0.6 V differential swing is only +/-0.3 V at each drain, too little
       to average the varactor's C-V curve over 1 V, so the KVCO ratio
       fails. Sliced varactors centred on 0.9 V would need a bias above
       vdd at 1.62 V.
     - serious
     - The amplitude loop holds 1.0 V peak differential at every corner
       (D2), and the two slices keep every bias at most 1.55 V (D1).
     - ci-schematic: the KVCO ratio is at most 1.92 at every corner. review/bias:
       vhi is at most 1.54 V.
   * - R3
     - The phase-noise estimate takes the pair only as a differential
       current, whose sensitivity is zero to first order, and leaves out
       the tail device's noise near 2f0, about 3 dB of F.
     - serious
     - Each pair device's gate-referred noise with its own sensitivity from
       equal positive and negative steps on that gate alone; the tail's
       converted 2f0 noise added to F.
     - Built in the pnoise bench: each pair gate is stepped alone, up and
       down, and the tail's density near 2f0 is added to F (about 7.5 of F
       at tt). The pair gates give under -149 dBc/Hz at tt.

Findings on the first cut
-------------------------

The first cut, signed off on the schematic, was read as a design review
together with the waveforms of a whole ``signoff run``. Two studies were
simulated on copies outside the project to choose the repairs, and the
transformer extractor was run against analytic cases. The plan was changed
for each finding below (D1 to D8), and the revised plan was read again by a
fresh reviewer (D9 to D12). Figures named ``ci-schematic`` are from the
CI run of the schematic core recorded in ``runs/ci-schematic``, with the
first bias cell and amplitude loop; ``review/BENCH.CORNER`` is a run of
``make review``. The figures of the drawn core follow the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - With the varactor body on vtune the C-V step is 0.4 V wide, and the
       KVCO ratio was 3.47 at ss_hot and 2.56 at tt.
     - serious
     - Two slices: the lower one with its body on vss near 1.05 V (vlo),
       the upper one with its body on vtune near 1.5 V (vhi), both fed
       through poly from vco_bias; the upper slice at 125/1 um.
     - ci-schematic: lin.kvco_ratio is at most 1.92 over the four corners (bands 0 and 7),
       against 2.5, and meets the 1.6 stretch at tt, ss_cold and ss_hot.
       review/cv at ss_cold, ss_hot and ff_cold: 322 to 333 fF of
       differential swing, varactor gates at most 1.63 V. Every varactor
       gate in the tune run is at most 1.84 V (lower slice to its body).
   * - D2
     - A fixed tail cannot hold the swing between ss_hot (0.62 V) and
       ff_cold (1.62 V); the met5 corner stretches that to about 3.8 to 1.
     - serious
     - Amplitude loop: mirror legs of 2.0 mA plus 1.5 mA stepped by the band
       code, and a boost leg driven by a peak detector against a replica at
       vbg and an integrating error amplifier, to 1.0 V peak differential.
     - ci-schematic: tune.amp_v is 0.865 to 1.107 V over every band, tuning point
       and corner, so 1.0 V within 15% everywhere; aac.overshoot_pct is at
       most 1.2% (row aac_stability, 20%); startup.t90_us is 0.51 to 0.59 us
       at ss_cold and ss_hot. runs/crossings: ff at 1.62 V and 85 C holds
       1.03 to 1.11 V, but the target follows the poly corner (0.69 V at ss
       with res low, 1.42 V at ff with res high), which is listed.
   * - D3
     - An on bank switch had its gate at vdd against a channel riding the
       swing, 1.99 to 2.05 V at ff_cold in band 0.
     - serious
     - Band inverters on the vsw rail (a resistor from vdd and a two-Vgs
       shunt clamp), 5 kohm and a MIM on each switch gate. The channel is
       not yet held off ground.
     - ci-schematic: at ff_cold the bank switch 0 reaches 2.011 V gate to b0 over the
       tune run; at the other corners the worst device is at most 1.85 V.
       runs/stress traces it to the on channel, held at 0 V, dipping 0.09 to
       0.16 V below ground against a gate on vsw at up to 1.81 V, so the
       channel must be held off ground after all. gate_stress is unmet at
       ff_cold and listed (attempt 1).
   * - D4
     - Stress was judged only at 0.3 and 1.5 V, and the tail-leg switches
       were not checked (2.27 V mid-tune in band 7 at ff_cold).
     - serious
     - The tune bench sweeps bands 0 and 7 over the whole range and judges
       the whole record of 79 gate-terminal pairs listed in the bench; the
       tail's band inverters run on vsw with a MIM on each output.
     - ci-schematic: tune.vgate_v covers every state of bands 0 and 7 from 0.3 to
       1.5 V in 0.2 V steps, over the whole record from en; see D3 for the
       figure.
   * - D5
     - The winding resistance ignored the met5 corner and the leads had no
       resistance, which takes the fixed tail's 0.62 V to about 0.45 V.
     - serious
     - Winding resistance scaled by the corner's rm5; leads of 50 um of
       20 um met5 (drains) and 10 um met5 (gates) with their resistance.
     - ci-schematic: xfmr at tt still gives 1.500 nH, Q 12.01 and K 0.750. The
       amplitude holds at ss_hot and ff_cold with the corner applied (D2).
   * - D6
     - The top band edge had 3.8 MHz of margin, and the MIM bottom plates,
       missing from the kit's model, cost about 0.86% once extracted.
     - serious
     - Bottom-plate estimates on every tank MIM; bands centred with margin
       at both edges.
     - ci-schematic: tune.f_low_ghz is at most 2.268 (ff_cold) and tune.f_high_ghz at
       least 2.645 (ss_hot), against 2.30 and 2.60 GHz. The rows on the
       extracted core wait for the drawn core (listed).
   * - D7
     - The tail bench held the tank still with an ideal 20 ohm load, a
       state the IP never reaches.
     - serious
     - The tail bench runs the whole circuit from en, oscillating, and
       averages the mirror gate over whole tank cycles.
     - ci-schematic: tail.settle_us is 0.12 to 0.20 us over the four corners with the
       tank running, and the settled ripple on the mirror gate 4 to 6 mV
       peak to peak.
   * - D8
     - No bench turned en off and on or changed band while running, and
       vmid sagged with en low.
     - serious
     - vmid and vsw stay alive with en low (vmid is vsw / 2, with no DC
       load in any band); vbg is held at vmid while disabled. A modes run
       is a make target.
     - review/bias at ss_cold, ss_hot and ff_cold: with en low vmid is 0.73
       to 0.86 V and vbg follows it; with 2 uA drawn from vmid it stays at
       0.65 V or more. The modes bench now runs in CI and prints how long
       each switch turned off takes to release its channel: at most 137 ns
       at ff_cold with vmid at 1.0 V (see D13 and D25).
   * - D9
     - A run started with en high rails the loop and overstresses the pair
       at ff_cold before the loop pulls back.
     - serious
     - Every run starts at the operating point with en low and raises en
       with a real edge; the integrator is held discharged while en is low.
     - Every bench starts with en low (benches/fixture.inc), and the tune
       run's stress figure covers the start. startup at ss_cold and ss_hot:
       t90 0.51 to 0.59 us with no overshoot above the settled amplitude
       past the stress limit.
   * - D10
     - One run a point with the loop's settling would take 9 to 17
       CPU-hours a signoff run.
     - serious
     - One run a bench: tune settles once and then walks every band and
       vtune state (26 states), lin steps vtune in one run a band, main
       moves from band 0 to band 7 while running; seed currents held for
       50 and 100 ps; a 4 ps step only where frequency must hold to 0.05%.
     - ci-schematic: 33.8 minutes on 8 cores and 188 CPU-minutes in all (CPU per
       bench in runs/ci-schematic/cpu.txt). Each tune run takes about 1050 CPU-s and
       is the longest single job; the time-step study is in
       runs/timestep.
   * - D11
     - The recorded corner spread leaves the plan's bands at 2.325 and
       2.582 GHz.
     - serious
     - Bands re-centred with a bank LSB near half the varactor swing and
       less fixed capacitance.
     - ci-schematic: see D6. Band overlap is at least 41.5% at every corner.
   * - D12
     - The boost was sized without met5 high at ss_hot: 14.7 mA needed,
       loop gain 1.83 at full boost.
     - serious
     - Boost leg 900/0.5 um; pair 330/0.15 um; the aac step in band 0.
     - review/loop.ss_hot: small-signal loop gain 2.05 at 14.7 mA in band 0.
       ci-schematic: main.idd_ma at ss_hot in band 0 is 14.8 mA, with the amplitude
       held.

On the drawn core (``ci-drawn``, every other block on its schematic, with the
final bias cell, the 0.93 mA fixed leg and the centre-tap resistor):

- D1: lin.kvco_ratio is at most 2.24 (ff_cold) against the 2.5 row, over
  the 2.0 target of this step; the 1.6 stretch is missed at ss_cold and
  ff_cold.
- D2, D9, D12: the amplitude is 0.745 to 1.221 V over the tune runs, held
  above the 0.5 V row but not within 15% of 1.0 V (listed as
  amplitude_spread). startup.t90_us is 0.68 to 0.80 us at the slow corners,
  and aac overshoot is at most 2.7% at the four corners.
- D3, D4: tune.vgate_v is at most 1.986 V (ff_cold), set by a tail band
  inverter whose input is its pin at vdd; the pair's own gate to drain peak
  is 1.910 V at ff_cold and 1.728 V at tt.
- D6, D11: f_low_ghz at most 2.257 (ff_cold), f_high_ghz at least 2.662
  (ss_cold), overlap at least 37.8% (ss_hot).
- D7: tail.settle_us is at most 0.16 us.
- D8: runs/modes holds the amplitude through en off and on and two band
  changes at tt and ff_cold, with vmid between 0.61 and 0.88 V; a bank
  switch just turned off partly conducts for some hundreds of ns (listed
  as bank_switch_release).
- Phase noise: pn_dbc is -117.6 to -120.1 dBc/Hz over the four corners.

Changes since the plan
----------------------

Two changes to the plan were reviewed by a reviewer who had no part in them
and had the specification, the plan and the two schematics. The reviewer ran
operating-point and DC checks of vco_bias and vco_tail alone at the four
corners and read the stored tt runs. No transient, AC or noise run was made
in that review.

- vbg and vvar are resistor multiples of one Vgs held at the reference's
  current density, not a pair replica on a poly resistor. A replica tracks
  the pair's Vgs spread (about 0.11 V over the corners) and the poly's
  corner, which leaves the 1.10 to 1.20 V window for vbg.
- The tail's band legs are switched at their drains, so one mirror gate and
  one RC serve every band.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - The string's thermal noise reaches the varactor gates. At tt in
       band 7 near vtune 0.9 V, 26 nV/rtHz at vvar with 0.69 passed by the
       gate pole and a KVCO of 206 MHz/V gives -111.7 dBc/Hz at 1 MHz by
       hand, and -110.7 with the bias resistors' own noise, against the
       -110 limit.
     - serious
     - Filter vvar before the varactor bias resistors, or lower the string's
       impedance tenfold.
     - vhi is filtered by 10 kohm and 20 pF in vco_bias. The pnoise bench
       gives -109 to -116 dBc/Hz for vhi at tt, still short of the budget
       and part of the unmet pnoise row.
   * - C2
     - The C-V curve was centred about 70 mV high (vvar at 1.51 V), and the
       tt lin run gave a KVCO ratio of 3.48 in band 0 and 2.79 in band 7.
     - serious
     - vvar tapped at 1.735 Vgs (1.44 V at tt).
     - lin at tt now gives 2.56 and 2.15, and at ss_hot 3.47 and 2.90
       (``runs/kvco``). The row is still unmet and pending.
   * - C3
     - M3, which feeds the multiplier, was in triode at 1.62 V (0.12 V
       across it at ss_cold against a 0.19 V saturation voltage), so the
       multiplier's loop gain fell below 1 and vvar followed the supply.
     - minor
     - M2 and M3 widened twofold at the same ratio.
     - review/bias at the four corners: vbg 1.146 to 1.183 V, vvar 1.43 to
       1.48 V.
   * - C4
     - The tail bench's settling figure was not the RC's. The divider's
       noise source kicked the tank into oscillation, and the 2f0 ripple on
       the mirror gate decided the result (0.42 us at tt, and no value at
       ff_cold).
     - serious
     - The divider's noise source is off in the tail bench as well, so the
       core stays at its operating point.
     - tail at tt gives 0.17 and 0.27 us in 4 s of CPU. At ff_cold the tank
       still started from numerical noise, so the bench now also holds it
       with a differential load across tp and tn. ff_cold then gives 0.15
       and 0.23 us (``runs/first-cut/tail.ff_cold.rerun.txt``).
   * - C5
     - The sizing notes disagreed with the netlists (pair width, switch
       drop), and the bias bench's stand-in pair was half width.
     - minor
     - Notes corrected, drain switches widened twofold, stand-in at full
       width.
     - review/bias: switch drop 15 to 34 mV over the corners.

The reviewer found these sound: tail headroom at every corner, vbg inside
1.15 +/- 0.05 V, drain switch gate stress under 1.65 V at 1.98 V, vvar below
vdd at 1.62 V, a single operating point of the multiplier once nbias is up,
no current with en low apart from the reference, the multiplier's phase
margin, the vmid follower's stability, and the string's mismatch (about
3.4 mV sigma on vbg).

Changes of the second step
--------------------------

The second step changed the plan in four places, and a reviewer who had no
part in them read the specification, the plan, the changed cells and the
recorded runs. The reviewer ran the bias bench at the four corners and the
four crossings, operating points of vco_bias alone (with a 2 mV offset on
its error amplifier, and 40 mismatch samples at tt), and no whole-circuit,
stability or noise run. The amplitude loop, the tail and the merged
extraction were read by hand only.

- vco_bias regulates one 1.54 V rail from a bandgap core, and vhi, vbg, vlo
  and vmid are filtered taps of a resistor chain on it, with vsw the rail
  itself. The Vgs multiplier of the plan followed the supply and the
  process (see the notes).
- vco_amplitude holds the detector's peak above the replica by a fraction
  of vbg set by poly and MIM ratios, in place of a current from ibias
  through poly, which followed the poly corner.
- vco_tail has long legs and a long reference diode for less flicker noise,
  and nbias comes from a copy of the reference current.
- The drawn core is simulated as Magic extracts it, with each device's
  fingers merged back into one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - E1
     - The bandgap's error amplifier offset (sigma 1.97 mV with a 20/2 um
       pair) moves vbg by about 10 V/V: 40 mismatch samples at tt gave vbg
       a sigma of 22.6 mV (1.090 to 1.198 V) and vhi up to 1.560 V.
     - serious
     - Amplifier pair 80/4 um and mirror 80/2 um, eight times the area.
     - runs/review/bias_mismatch.tt.txt: vbg sigma 9.8 mV (1.114 to
       1.167 V), vhi at most 1.519 V over the same 40 seeds. The bias
       bench still settles within 0.3 us at the four corners. Met.
   * - E2
     - With en low the cell draws 6.6 to 13.2 uA through its 87 kohm
       keep-alive resistor, which the plan's "en low removes every bias
       current" does not allow.
     - minor
     - Switch the keep-alive off with en, or state the current.
     - The keep-alive is gone. While en is low about 2 Mohm of poly holds
       the rail near one VBE, so vbg sits at 0.50 to 0.77 V and no pair
       gate sees over 1.21 V against its drain, and the start-up is held
       idle. Single bias runs: 0.40 to 0.71 uA with en low at the four
       corners and four crossings. Met.
   * - E3
     - The filter bypass opens while vbg and vlo are still 5 to 10 mV off
       their settled values, and the residue decays through the filters
       over about a millisecond, about 0.1 to 0.3 MHz of drift by hand.
     - minor
     - Hold the bypass until the rail has settled.
     - The residue came mostly from vmid relaxing through the main chain,
       which now has a chain of its own; nfet halves beside the bypass
       switches and an RC timer on a MOS capacitor followed (see the
       notes). Single bias runs: release 0.63 to 0.95 us after en and
       every residue within 0.82 mV at the four corners and four
       crossings. Met.
   * - E4
     - The unmerged Magic netlist did not start in band 0 within 1.1 us in
       one core run at tt, while the merged one does, and the merge drops
       nrd, nrs, sa, sb and sd to their defaults.
     - serious until traced
     - Compare the two netlists' pair gm, capacitances and loop gain at
       the start-up bias, and run start-up on the unmerged netlist.
     - Traced (see the notes): the nf merge gave the pair one 50 ohm body
       network for 66 fingers, which damped a 19 GHz common-mode
       oscillation through the secondary's centre tap. The merge now keeps
       each finger's network (m form) and agrees with Magic's netlist
       within 0.03% in frequency at tt; about 100 ohm of poly in the
       centre-tap feed damps the mode (see F3), and the core bench starts
       in bands 0 and 7 at the four corners. Met.

The reviewer found these sound: vbg from 1.139 to 1.148 V over the corners
and crossings before mismatch, regulation at 1.62 V, the bandgap's start-up
at every corner run, the recovery of vmid and vsw from charge kicks, and the
amplitude target's ratio to vbg (vbg anywhere in its window moves the
amplitude by 4.3% at most). The bandgap loop's stability was not shown by
a bench. The biasloop bench now breaks the loop at the reference node by
Tian's method with the outputs loaded, and the project's row
bias_phase_margin (at least 45 degrees) holds it at every corner (single
runs: 57.7 degrees at ff_cold to 83.4 degrees at ss_hot).

Review of the bias cell, the centre-tap resistor and the merge
--------------------------------------------------------------

A second reviewer who had no part in them read the changes that followed:
the centre-tap resistor, the merge that keeps each finger, the reworked
bias cell, the 0.93 mA fixed leg and the shorter vtune holds. The reviewer
ran the bias and biasloop benches at the four corners and four crossings,
40 seeded mismatch operating points of vco_bias alone at ss_cold and tt,
biasloop with the bypass forced closed, and operating points of the
resistor alone, and no whole-circuit bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - F1
     - At 1.62 V the regulator's amplifier has no headroom (its pair in
       triode at ss_cold), so the DC loop gain is 19 to 28 dB against 45
       to 48 dB at 1.8 and 1.98 V, and vbg spans 1.132 to 1.166 V over
       the corners and crossings before mismatch.
     - serious
     - Give the amplifier headroom at 1.62 V and -40 C, for at least
       40 dB there.
     - An lvt mirror gave 35 to 43 dB but moved vbg to 1.10 V and left
       the bandgap unstarted at ss_rc_low (single bias runs), so the cell
       is to be re-centred. Open and listed (bias_loop_gain_low_supply).
   * - F2
     - With that offset, vhi at ss_cold was 1.518 V, and 40 mismatch
       points gave it a sigma of 12.7 mV, so 3 sigma reached 1.556 V over
       the 1.55 V limit.
     - serious
     - Mostly F1; beyond it, lower the vhi tap by about 15 mV.
     - The vhi tap is 15 mV lower: single bias runs give vhi 1.461 to
       1.504 V over the four corners and four crossings, 1.542 V at 3
       sigma at ss_cold with the reviewer's sigma. make mismatch runs the
       bias bench at tt only (runs/mismatch).
   * - F3
     - The 30 ohm of generic poly had no shown range, its model has no
       contacts (which would dominate 1 um once drawn), and the vbg
       route's inductance to the centre tap is not modelled.
     - serious until shown
     - Sweep the resistor, draw a value the contacts do not dominate,
       model the route.
     - Swept from 10 ohm to 1 kohm: the tank started in band 0 at tt
       and ff_cold at every value (see the notes). The top level now
       carries about 100 ohm of high-resistance poly whose model includes
       its contacts. The route's inductance is open and listed
       (centre_tap_route).
   * - F4
     - The resistor lets the tail's 2f0 ripple into the gates' common
       mode, which adds to the detector's reading and to the gate stress.
     - minor
     - Record the ripple and the gate-to-drain peak with the resistor.
     - ci-drawn: tune.vgate_v is 1.986 V at ff_cold (a band inverter) and the
       pair's own gate to drain peak 1.910 V there, against 1.896 V in a
       single run with 30 ohm and the earlier bias cell. The ripple across the resistor is
       not recorded.
   * - F5
     - The 140 ns hold of a 0.2 V vtune step was read from records taken
       before this step's changes, with no margin over the 110 ns it
       needs.
     - serious until shown
     - Measure again on the final circuit, or hold 170 ns.
     - lin at ss_cold on the final circuit (single runs): kvco_ratio 1.9075
       and 2.1130 with 140 ns holds against 1.9099 and 2.1169 with 230 ns,
       within 0.2%. Met.
   * - F6
     - With the bypass open the regulator's margin is 47.3 degrees at
       ss_cold_high_supply and ff_rc_high, against the 45 degree row;
       with it closed, 64.0 to 89.3 degrees.
     - minor
     - About 10 degrees more margin.
     - The row holds at the four corners (68.3 degrees at least, single
       runs) and at the crossings. Not mended.
   * - F7
     - The review record marked E2 to E4 met on single runs, and no
       whole-circuit record of this step existed.
     - minor
     - Record one CI run of the final tree.
     - ci-drawn (runs/ci-drawn) is that run.

The reviewer found these sound: the m form of the merge (one mismatch draw
of the whole group's sigma, each finger's areas and body network kept), the
bias cell with en low (0.40 to 0.71 uA, outputs at 0.50 to 0.77 V, the
pair's gate to drain at most 1.21 V), its start-up at every corner and
crossing and through quick toggles of en, vmid and vsw under their kicks,
the 0.93 mA fixed leg against the vbg floor at ss_hot, and the resistor's
noise, which the pnoise bench includes.

Review of the drawn core
------------------------

The circuit with its core drawn (``ci-drawn``) was read as a design review:
netlists, benches, the layout script, the merged extraction and the records
under ``runs/``. Its CI was run again on a clean clone, and the suspect
cases were simulated once each in a copy with the tune bench's stress list
(D13 to D22). The repair plan was then read by one fresh reviewer (D23 to
D27). ``ci`` below is the CI run of the repaired circuit kept in
``runs/ci``. ``levers``, ``timestep``, ``trunk``, ``modes``, ``pnoise``
and ``recentre`` are single runs kept under ``runs/`` with those names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D13
     - The pair's gate to drain reached 2.042 V at ff_cold when the band
       stepped from 7 to 0 while running, and no bench judged stress over
       a mode change.
     - serious
     - The bank's off switches held their channel ends near ground for
       microseconds, because the q-node pull-up was a pfet with only vmid
       of gate drive, so band 7 ran with switches half on, drew more boost
       and overshot on the step back to band 0. The pull-up is now an nfet
       on the band pin and vmid sits at 1.0 V; the band line to it runs
       under both trunks with a vss shield.
     - modes in CI with the tune bench's stress list (one generated
       include, ``benches/stress.inc``) and the row gate_stress_modes at
       ff_cold: 1.988 V, set by a band pin at vdd, with the pair at
       1.737 V (recentre). modes at the two 1.98 V crossings: 1.985 V
       (modes/crossings). The 1.95 V target is missed by the band pins and
       stays listed (stress_target).
   * - D14
     - lin's 0.2 V grid hid a notch in band 7 at ff_cold (2.61 on tune's
       offset grid against 2.24).
     - serious
     - lin reads each state settled (D16). ``make kvco`` runs bands 0 and
       7 on a 0.1 V grid at the four corners.
     - Before the trunk estimates, settled lin gave 1.89 in band 7 at
       ff_cold (levers era, notes). With them the band 7 ratio is 4.42
       at ff_cold (recentre), past the 2.5 row; the notch follows the
       amplitude's change across the range. make kvco is not run yet.
       Open (kvco_ratio, kvco_sweep).
   * - D15, D26
     - The only sampled row in CI judged the divide ratio, which matching
       cannot move.
     - serious
     - Rows vbg_mismatch and vhi_mismatch at ss_cold and
       gate_stress_mismatch at ff_cold on a short record in band 7 at
       1.0 V (the stress bench), each with 10 samples; main's tt samples
       keep function_mismatch only.
     - A single run of the bias rows at ss_cold: vbg 1.148 to 1.188 V,
       vhi at most 1.528 V over 10 samples. ci holds all three rows.
   * - D16, D27
     - tune read bands 1 to 7 before the loop had settled, and two windows
       100 ns apart see only part of a slow residual.
     - serious
     - Every state of tune, lin and main is read over three windows of
       25 ns, 40 ns apart, at its end. What is left to settle is the last
       change times q / (1 - q), q = exp(-40 ns / 0.3 us). The boost
       current settles with 38 to 65 ns (aac at the four corners) and a
       released bank switch with about 90 ns, so 0.3 us covers both.
       f_low_ghz, f_high_ghz and overlap_pct count the residual and
       0.05% for the time step against their rows.
     - levers and recentre print each state's residuals: at most 0.06% in
       frequency on tune and lin once the bank was mended (0.75 to 1.28%
       before it, in bands 4 and 6 at 0.3 V).
   * - D17, D24
     - The capacitance-only extraction left out the trunks' inductance and
       resistance, which move the frequency by 1.3 to 2.0%.
     - serious
     - ``python3 -m redtankvco.trunk`` computes each section's L and R
       from the drawing and weights them by the share of the whole tank
       capacitance fed through them: L_eff 0.055 nH in band 0 at 0.3 V and
       0.042 nH in band 7 at 1.5 V. The top level carries one element a
       side at the core's pads (band 7's), the leads' inductance, the gate
       rails' resistance and the centre-tap route. The fixed MIMs went
       from 18.0 to 17.3 um to re-centre the bands.
     - trunk: a ladder of the sections agrees with the lumped element
       within 0.003%, and the common mode near 19 GHz stays damped with
       the route. recentre: f_low_ghz at most 2.233 (ff_cold) and
       f_high_ghz at least 2.656 (ss_hot). The core is not redrawn
       (core_redraw), and with the estimates bands 6 and 7 overlap by
       25.9% at ss_hot and band 7's KVCO ratio is 4.42 at ff_cold. Open.
   * - D18
     - Gate stress at the 1.98 V crossings was dropped from make crossings
       without a listed row.
     - serious
     - make crossings runs modes, tune, lin and stress at the two 1.98 V
       crossings.
     - modes/crossings and crossings/stress.
   * - D19
     - make record kept one configuration, vco_core ran at another
       tolerance, and the review record and the integrator's note were
       stale.
     - minor
     - make record keeps both configurations with the CPU of every run,
       faults included, and the total; vco_core runs at reltol 1e-4; the
       integrator note reads 36 pF and D8 is brought up to date.
     - ci holds both configurations.
   * - D20
     - pnoise took 0.9 V only and left out vmid and vsw, which the layout
       couples unequally to tp and tn.
     - serious
     - vmid and vsw are sources; each band is also taken at the steepest
       step of a vtune scan in the same run.
     - pnoise at the four corners: -114.9 dBc/Hz at worst (band 7 at
       0.6 V, ff_cold). The layout's coupling is not mended (core_redraw).
   * - D21, D23
     - CI took about 290 CPU-minutes with its faults, over a two-core
       machine's 2 hours.
     - serious
     - Levers used and measured: a 10 ps step with the trapezoidal rule's
       error taken out of each window (0.02 to 0.05% left against 1 ps,
       timestep), tune on the band ends only with the mid-range stress on
       lin (549 against 1173 CPU-s at tt, levers), final values read from
       three windows (main holds band 7 for 0.5 us), the pnoise fault on a
       tt row.
     - ci: the bench runs took 28442 CPU-s (474 CPU-minutes), about 237
       minutes on two cores, and an earlier CI of the same circuit 19266
       CPU-s in all (ci/d6d5c47). The rows this step added cost more than
       the levers saved, so the budget is missed (cpu_budget, attempt 1).
   * - D22
     - The tail's 2f0 noise entered with a fixed 0.25 and the pair's at its
       balanced bias.
     - serious
     - Both terms come from one simulated period: each device's
       conductances and the tail node, steered as Rael and Abidi give,
       weighted by the tank's impulse sensitivity. Each term is printed.
     - pnoise: tail 0.10 to 0.14 of its density in place of 0.25. An
       impulse check in band 3 at tt agrees with the total within 0.7 dB
       but gives the pair twice and the tail half of the bench's split
       (pnoise_white_split). The known-answer test stays.
   * - D25
     - The band search's carry step from 3 to 4 and the step from 7 to 0
       were in no bench.
     - serious
     - modes runs en off and on, then 0 to 4, 4 to 3, 3 to 4, 4 to 7 and
       7 to 0, each from a state held 1.1 us or more.
     - modes in CI at ff_cold (D13), with each released switch restored
       within 137 ns (row bank_switch_release, 200 ns).
   * - D9b
     - With en high while vdd ramps, the filter bypass never closes and
       the late start overstresses the pair.
     - serious
     - The Ports table asks for en low until vdd settles, then an edge.
     - No bench ramps vdd. Documents only.
