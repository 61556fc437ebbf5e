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
``runs/first-cut``. Every figure is from the schematic.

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
     - FINDING1
   * - 2
     - With the varactor body on the substrate, the threshold rises by about
       0.2 V across the tuning range, so inversion at vtune 1.4 V needs a
       gate above 2.1 V to body.
     - serious
     - Isolated p-well on deep n-well, body and source/drain on vtune.
     - FINDING2
   * - 3
     - A bank step of 0.7 of the varactor swing leaves 21 to 26% overlap at
       cap high, because MIM moves with its corner and the varactor does not.
     - serious
     - Bank LSB at most 0.55 of the varactor swing at tt.
     - FINDING3
   * - 4
     - About 70% of the tank is MIM, so the cap corners move the frequency
       by about 4%, which bands centred on 2.22 to 2.70 GHz cannot absorb.
     - serious
     - Bands centred on 2.20 to 2.71 GHz at tt.
     - FINDING4
   * - 5
     - At ff_cold and 1.98 V with vbg at 0.90 V and Ad 0.65 V the pair's
       gate to drain peak is 2.09 V. Rp also grows about 1.5 times from
       band 0 to band 7.
     - serious
     - vbg 1.15 V within 0.05 V; tail legs step down with the band code;
       Ad at most 0.72 V.
     - FINDING5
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
     - FINDING7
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
       STARTUP
   * - R2
     - A 0.6 V differential swing is only +/-0.3 V at each drain, too little
       to average the varactor's C-V curve over 1 V, so the KVCO ratio
       fails. Sliced varactors centred on 0.9 V would need a bias above
       vdd at 1.62 V.
     - serious
     - A tail current that rises with temperature so that the varactor
       gates swing at least +/-0.45 V at every corner within the stress
       limit; any slice bias below 1.55 V.
     - Still open. KVCO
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

CHANGES
