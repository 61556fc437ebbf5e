Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and found
nine faults, all serious, and the plan was fixed for each. A second reading
of the plan added three cases (R1 to R3). The changes made since, to vbg and
to the tail legs, were reviewed again (C1 onwards).

Each finding below keeps its failing case, its severity, the fix, and the
test or run that covers it. A run named ``review/BENCH.CORNER`` is one of the
single runs of ``make review``, kept in ``runs/review``. A run named
``first-cut`` is the whole ``signoff run`` whose output is kept in
``runs/first-cut``, and ``ci`` the one inside CI, kept in ``runs/ci``.
Every figure is from the schematic.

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
     - first-cut: tune.amp_v in band 0 at 0.3 V is 0.617 V at ss_hot and
       1.070 V at ss_cold; start-up t90 is 0.24 to 0.53 us at both slow
       corners; main.idd_ma is 9.65 mA at tt. review/loop.ss_hot: the
       small-signal loop gain is 1.54, short of 2, so that budget is still
       open and listed, although the amplitude row holds.
   * - 2
     - With the varactor body on the substrate, the threshold rises by about
       0.2 V across the tuning range, so inversion at vtune 1.4 V needs a
       gate above 2.1 V to body.
     - serious
     - Isolated p-well on deep n-well, body and source/drain on vtune.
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
     - Not built yet. The pnoise bench and its estimator test stand in the
       pending list.
   * - 7
     - With the phase-noise estimate inside the model bench, a fault aimed
       at it reruns the whole model fit, and the extracted run would take
       about 48 minutes on 8 cores.
     - serious
     - pn_dbc gets its own bench; the tail bench runs without oscillation;
       decks save only the nodes they measure.
     - ci, the ``signoff run`` of CI on a clean clone with 8 cores: 1065 s
       of wall time and about 71 CPU-minutes. CPU per bench over its
       corners (``runs/ci/cpu.txt``): startup 1646 s (two slow corners),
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
     - A tail current that rises with temperature so that the varactor
       gates swing at least +/-0.45 V at every corner within the stress
       limit; any slice bias below 1.55 V.
     - Still open and listed. first-cut: tune.amp_v in band 0 is 0.62 V at
       ss_hot and the KVCO ratio 3.47 there.
   * - R3
     - The phase-noise estimate takes the pair only as a differential
       current, whose sensitivity is zero to first order, and leaves out
       the tail device's noise near 2f0, about 3 dB of F.
     - serious
     - Each pair device's gate-referred noise with its own sensitivity from
       equal positive and negative steps on that gate alone; the tail's
       converted 2f0 noise added to F.
     - Not built yet. The rule is part of the pnoise bench's description in
       the pending list.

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
     - Still open. It must be shown by the pnoise bench, which is not built
       yet (pending list).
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
