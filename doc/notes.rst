Design notes
============

Each design failure met while building the circuit and drawing its core,
with its cause and the fix. Figures are from single runs at one corner while designing, unless
a note names a recorded run.

MIM multiplier ignored
----------------------

The coupling and bank capacitors came out smaller than drawn on the
schematic. The kit's MIM symbol writes its multiplier from ``MF`` (it prints
``MF=@MF m=@MF``), so a value typed into ``m`` alone is lost. We set ``MF``
on every MIM instance and read the multiplier back from the netlist.

Bands too high from the hand estimate
-------------------------------------

A bank sized from the hand estimate on 1.5 nH put the bands too high,
because the secondary's gate load and the varactor's overlap capacitance
reflect into the primary. The fixed capacitor ``CF`` in the bank cell now
centres the bands by simulation, and the LSB stays at 0.55 of the varactor
swing so that overlap holds at the cap corners.

Loop gain short at ss_hot
-------------------------

The first pair had a small-signal loop gain under 2 in band 0 at ss_hot.
The pair is now 300/0.15 um with a 7 mA tail in band 0. The loop bench
still gives 1.54 at ss_hot (runs/review), short of the plan's 2, while the
amplitude there is 0.62 V against the 0.5 V row. The budget stays open in
the pending list.

Varactor C-V upturn
-------------------

With the varactor gates biased at 1.40 V, the large-signal C-V curve
turned up again near the top of the tuning range, so the local KVCO
changed sign there. vvar was raised to 1.51 V, which removed the upturn
but left the curve off centre (see below).

vbg from a pair replica left its window
---------------------------------------

The plan makes vbg from a pair replica on a poly resistor. The replica
tracks the pair's Vgs spread over the corners (about 0.11 V) and the poly
resistor's corner (about 15%), which together leave the 1.10 to 1.20 V
window. vbg is now 1.40 times the Vgs of a device held at the reference
current density, where Vgs moves about 25 mV over the corners. This departs
from the plan and is reviewed in the design review notes.

Band legs switched at their gates
---------------------------------

With the tail legs switched at their gates, each band leg had its own
gate node and its own settling time. The legs are now switched at their
drains. One gate node, with one RC, serves every band, so the settling time
does not depend on the band code.

Kick-back on the reference
--------------------------

The buffer and latch tails take their bias from the tail reference, and
their switching at the clock rate reached the mirror gate. nbias now comes
off the reference diode through 5 kohm.

Divider stuck in its symmetric state
------------------------------------

The two-latch divider has a balanced operating point in which both latches
sit at mid swing, and a noiseless run stays there. The benches inject a
small seeded trrandom current across the first latch's outputs, as they do
across the tank, so the divider leaves that state as a real one would.

CML latch overstress and headroom
---------------------------------

At 1.98 V the latch outputs overshot vdd on clock edges and the clock pair
lost headroom at ss, -40 C. A common resistor of about 80 ohm now lowers
both outputs, the hold and sampling devices are low threshold, and the
buffer drops its output common mode by 0.28 V with ``RCM`` to suit the
latch's clock pair.

Transformer extractor square root
---------------------------------

The first extractor took K from the Z-parameters without the square root
of equation (21) of "Performance Investigation of Different Topologies of
1-100 GHz on-chip Transformers using 130 nm SiGe BiCMOS", so K came out as
K squared (0.56 for 0.75). The unit test with a known analytic pair now
catches this.

Nested foreach in ngspice
-------------------------

``continue`` inside nested ``foreach`` loops of a control block did not
skip as expected in ngspice 45. The benches choose their points with
``if`` blocks instead.

Long tail bench
---------------

trrandom puts a breakpoint at every step, so the 1.5 us tail bench with a
20 ps noise step ran far longer than the rest. The tail bench does not need the
tank to oscillate, so it runs with the noise current off and a 1 ns step.

Tail bench kicked by the divider's noise
----------------------------------------

With the tank's noise off but the divider's still on, the divider kicked
the core into oscillation during the tail bench. The 2f0 ripple on the
mirror gate then decided the settling figure, and at ff_cold no value came
out at all. Both noise sources are now off in the tail bench. At ff_cold the
tank still started from numerical noise, so the bench also holds it with a
20 ohm differential load across tp and tn, which carries no common-mode
current. The core then stays at its operating point and the run takes
seconds.

Bias mirror in triode at 1.62 V
-------------------------------

The pfet that feeds the Vgs multiplier had 0.12 V across it at ss_cold,
under its saturation voltage, so the multiplier lost its loop gain and vvar
moved with the supply. M2 and M3 are now twice as wide at the same ratio.

C-V curve off centre
--------------------

With vvar at 1.51 V the peak of the local KVCO sat near vtune 0.97 V, and
the low end of the range had half the KVCO of the high end. vvar is now
1.735 Vgs (1.44 V at tt), which brought the tt KVCO ratio from 3.48 to 2.56
in band 0 (runs/kvco), with every local KVCO positive at all four corners.
The row is still unmet.

We also looked at a second varactor slice biased 0.2 to 0.3 V lower, as the
plan allows. The cv bench at four gate biases (runs/kvco/slices.cv.tt.txt)
shows the capacitance turning up again once vtune comes within about
0.15 V of the gate bias, so a lower-biased slice flattens the bottom of the range and
spoils the top. A slice biased higher would need more than the supply
allows at 1.62 V.

Noise analysis under .save
--------------------------

The tank bench's first .noise run stopped with "no data saved for Noise
analysis", because the deck's ``.save`` keeps only the tank nodes. The
bench now saves the noise spectra and totals with a ``save`` command just
before each noise run, since ``reset`` forgets one given earlier. The
spectrum is then read from the plot before the integrated one.

Resistor value as an expression before its model
------------------------------------------------

Once the transformer's winding resistance followed the corner's met5 sheet
resistance, the line ``Rpa npa pct {0.926 * rsheet / 0.0285} xfmr_met5``
stopped ngspice with "unknown parameter (xfmr_met5)". After the expression is
substituted, ngspice no longer reads the token that follows as the model
name. The windings and the leads now name the model first and give the value
as ``r={...}``, which keeps the model's temperature coefficients.

Control scripts shared between benches
--------------------------------------

We tried to keep the gate-stress list in one file read by ``source`` from
each bench's control block. ngspice reads such a file as a new circuit and
makes it the current one, so the next ``reset`` reloaded an empty circuit
and the bench's own vectors were gone. The stress list now sits in the tune
bench itself, as three word lists (device, gate, other terminal) walked by a
``while`` loop.

Breakpoints of the seed currents
--------------------------------

The benches' seeded noise currents changed every 20 ps (tank) and 10 ps
(divider), and every change is a breakpoint. With the amplitude loop the
whole circuit took about 224 CPU-s per simulated microsecond at tt, three
times the first cut. The tank's seed is now held for 50 ps at the same
density and the divider's for 100 ps, which cut the main bench at tt from
314 to 104 CPU-s. The frequency moved by about 0.1% with it, which the time
step study below explains.

Frequency and the time step
---------------------------

The trapezoidal rule lowers an oscillator's frequency by (2 pi f h)^2 / 12
for a step h, 0.16% at 2.2 GHz and 10 ps. The run in ``runs/timestep``
found the same (0.14% and 0.20% at 10 ps in bands 0 and 7 against 2.5 ps).
The tune bench, whose frequency rows must hold to 0.05%, runs at a largest
step of 4 ps. The other benches keep 10 ps, because their figures are a
ratio of two frequencies of one run, a time, or a KVCO ratio that the error
moves by under 0.1%.

Late start and slow biases
--------------------------

With en rising from the operating point the tank only began to oscillate
about 420 ns after en at tt, while the reference, vbg and the amplitude
loop's integrator came up, and the frequency still moved 10 MHz between
500 and 600 ns. vlo and vhi settle to 1% within 0.6 to 1.3 us of en in the
bias bench, because vhi is filtered at 0.8 MHz for noise. The steady-state
benches therefore settle for 1.1 us before their first point.

Varactor gates after a vtune step
---------------------------------

Stepping vtune every 80 ns gave a KVCO ratio of 1.49 at tt, against 1.85
with 200 ns a step. Each step couples charge into the upper slice's gates
and into vhi's filter through the varactor, and it had not settled. The
tune and lin benches now hold each point 230 ns and judge its last 30 ns.

Upper varactor slice flat at the top
------------------------------------

With the upper slice at 250/0.5 um its capacitance flattened above vtune
1.2 V, because the overlap capacitance is a large share of a short device.
At 125/1 um, the same gate area, the capacitance keeps falling up to 1.4 V,
and the KVCO ratio at ss_cold on the sizing deck went from 2.29 to 1.79.

Bias noise from small devices
-----------------------------

The first two-slice bias cell put 74 nV/rtHz on vhi and 85 nV/rtHz on vbg
at 1 MHz. Flicker noise of a 4/0.5 um mirror device and a 5.6/0.5 um
multiplier device dominated, and a 40 kohm filter resistor added 22 nV of
its own. The mirror is now 17.4/4 um, the multiplier 22.4/2 um with the
string ratioed again, and vhi's filter 10 kohm with 20 pF. vhi is at
35 nV/rtHz at tt, still above what the phase-noise row allows (see the
pending list); the tail's reference diode is now the largest source.

Amplitude detector on regular devices
-------------------------------------

With the detector and replica on nfet_01v8 and an nmos error amplifier,
vdet and vrep sat at 0.27 to 0.43 V, which starved the amplifier, and the
boost gate reached only 0.2 V after 1 us. The detector and replica are now
low-threshold devices and the error amplifier has a pfet_01v8_lvt input
pair. An lvt nmos pair was tried first, but at ss_cold its sources sat near
ground and the current sinks went into triode.

Boost leg short at ss_hot
-------------------------

A 600/0.5 um boost device saturated at 10.6 mA at ss_hot with its gate at
the error amplifier's 0.91 V ceiling, short of the 14.7 mA that band 0
needs there with met5 high. It is now 900/0.5 um.

Amplitude target moving with temperature
----------------------------------------

With the replica at the detector's current density, the held amplitude
was 0.95 V at -40 C and about 1.15 V at 85 C, because the detector's
peak-following error grows with temperature. The replica now runs at eight
times the detector's density, which subtracts a term proportional to
absolute temperature, and tt and ss_hot agree within 0.5%.

Mirror legs over the target at ff_cold
--------------------------------------

With the plan's 2.7 and 4.7 mA the fixed legs alone already drove the tank
past 1.0 V at ff_cold, so the boost sat at zero and the loop had no
control. The legs are now 2.0 mA fixed and 1.5 mA stepped by the band code.

Overshoot at start-up
---------------------

Before vbg rose, the error amplifier's inputs sat near 0 V, the
diode-connected side of its load went into triode, and the boost gate
ramped to 0.7 V, so the tank reached 1.19 V at ff_cold in band 7. A
low-threshold load with its output side 5% wider keeps the boost off until
the detector sees a swing, and the peak is now 0.98 V.

vbg at 0 V while disabled
-------------------------

The bias string discharged vbg whenever the mirror was off, so the pair's
gates sat at 0 V against drains at vdd: 1.986 V at ff_cold before and just
after en. A pfet now holds vbg at vmid while en is low, and an nfet foot
switch lets the string float so that it does not drag vmid down. The pair's
gate to drain at ff_cold in band 7 peaks at 1.70 V over the whole record.

Reference ahead of the legs
---------------------------

The aac step at ff_cold overshot by 45%. The ibias step reached the
detector's reference sinks at once through nbias, while the fixed tail legs
followed through the mirror's gate RC, so the boost took the whole new
current first and then gave back the legs' share. At ff_cold the boost runs
at about 0.6 mA and its change is under 0.1 mA, so the give-back was a large
share of it. The reference sinks now take their gates from nbias through
19 kohm and 2 pF, the same resistor and MIM types as the mirror's gate RC
and slightly slower, and the overshoot is at most 2.9% at every corner.

Coinciding breakpoints
----------------------

The tune run at a 4 ps step stopped with "timestep too small" at a vtune
step, once at 1.05 us and once at 2.021 us, both multiples of the tank
seed's 50 ps hold. The pin driver's edge and the seed's step fell within
rounding of each other, and ngspice shrank the step to nothing between
them. Slower edges did not help. The seeds now start 7.3 and 3.1 ps late,
so that their breakpoints never meet a driver's edge.

Slow post-processing of long records
------------------------------------

The tune run writes 1.7 million samples, and its post-processing took over
ten minutes a corner. The cycle amplitude masked the whole record once for
every cycle. It now finds each cycle's samples by index, and the tune post
takes about 20 s.

Bank switch stress at a band change
-----------------------------------

At ff_cold the tune run gave 2.011 V from the gate of bank switch 0 to its
b0 node, over the 2.0 V row. A trace of the same deck (``runs/stress``)
showed the cause. While the switch is on, its channel is held at 0 V and
dips 0.09 to 0.16 V below ground with the tank's swing, and its gate sat on
vsw, which reached 1.72 to 1.81 V at ff_cold. vsw is now the bias cell's
regulated 1.54 V rail (see below), and the same switch sees 1.74 V in the
tune run at ff_cold on the schematic core.

Amplitude target on the poly corner
-----------------------------------

The crossings (``runs/crossings``) showed the held amplitude at 0.69 V with
ss transistors and res low, where the boost was off, and at 1.42 V with ff
transistors and res high. The detector's reference was a current mirrored
from ibias through a poly resistor, and ibias does not follow the poly
corner, so the target moved with the resistor. The loop now holds the
detector's peak above the replica by 0.164 of vbg, set by poly and MIM
ratios alone. The main bench on the schematic core gives 0.91 to 1.02 V at
ss with res low and 0.99 to 1.06 V at ff with res high.

Reference resistor on vbg
-------------------------

The first ratio-metric reference hung its resistor straight on vbg. While en
was low the bias cell's weak hold let it pull vbg from 0.80 to 0.37 V, which
delayed start-up and let the integrator wind up, and the tank overshot to
1.64 V. A 20 uA unity buffer now feeds vbg into the reference network.

Amplitude target crept after enable
-----------------------------------

With a capacitor on the vbg branch of the reference divider alone, the
target crept with a 1.6 us time constant after enable. Every resistor of
both divider networks now has a capacitor across it in proportion to its
conductance, so the dividers are flat in frequency and their resistor noise
is filtered.

Error amplifier out of balance in the noise run
-----------------------------------------------

The first noise run held the tank at its DC point, where the error
amplifier sat 0.14 to 0.18 V out of balance, and read 93 nV/rtHz at its
input. The noise run now holds vdet at its mean over the oscillation (at DC
only), and the amplifier's input noise reads 11.7 nV/rtHz.

Error amplifier short of the boost gate at ss_hot
-------------------------------------------------

At ss_hot the boost gate needed 0.86 V against 0.97 V on the amplifier's
source node, so the loop ran out of range with vdet 29 mV above the
reference and the amplitude at 1.21 V. The amplifier's inputs now take 15%
of their level from the vbg buffer, which lifts them 0.14 V.

Detector reading rises with temperature
---------------------------------------

Without the old replica at eight times the detector's density, the held
amplitude measured 0.87 to 0.95 V at ss_cold against 1.05 to 1.09 V at
ss_hot. The cause was not isolated. The target (0.164 of vbg) is centred
between the two.

Long tail legs slow at enable
-----------------------------

Tail legs at L = 2 um put about 38 pF on the mirror gate, which the 100 uA
reference took about 0.3 us to charge, so nbias and vbg came up late. The
legs are now 1.5 um long and the reference diode 51.2/4 um. The copy that
makes nbias from the long diode's current was in triode at W/L 8 and left
nbias 13 mV low, so it is now W/L 96. A pfet_01v8 with 2 um fingers at
L = 2 um fails the model's parameter check (negative Vsat), so it is one
8 um finger.

Bias cell followed the supply
-----------------------------

The mirror into the old Vgs multiplier ran out of headroom at 1.62 V, which
hid the multiplier's own process spread of about 84 mV. The bias cell now
regulates one 1.54 V rail from a bandgap core (a 1:8 vertical PNP pair, an
error amplifier and a PMOS pass device), and vhi, vbg, vlo and vmid are taps
of a resistor chain on it, with vsw the rail itself. The rail is 1.54 V
rather than 1.6 V so that the pass device still regulates at 1.62 V; at
1.6 V it dropped out and pulled vbg to 1.078 V. The bias bench gives vbg
1.139 to 1.148 V over the four corners and the four crossings.

Bandgap start-up
----------------

At enable the output chains pulled the reference below a VBE before the
amplifier acted, and the core rested at zero current. A start-up gated by
the enable timer then held the rail at 1.75 V, because it offset the loop.
The start-up now senses the reference node and pulls the pass gate down
only until the reference rises.

Bias cell filters
-----------------

Filter capacitors hung on the reference divider's taps dragged the
reference and overshot vsw to 1.75 V, so the outputs now come from a chain
of their own. The bypass switches that speed the filters at enable had
their bodies at vdd, and the body effect left vbg and vlo unsettled when
the bypass opened, so each body is tied to its tap. With the bypass closed
while en was low, the floating chain pulled vmid to 1.25 V; the bypass is
now open while en is low. The legs' current through the chain's top
resistor added a PTAT term to the rail, which the top resistor's value now
cancels.

vmid and vsw after a band change
--------------------------------

A band change dumps 2 to 3 pC into vmid and vsw. vmid fell to 0.47 V on a
weak filter, and vsw stayed 0.2 V low for microseconds behind 100 kohm. vmid
is now filtered by 22 kohm and 40 pF with no start-up bypass, and vsw by
10 kohm and 40 pF. The modes run at tt then holds vmid between 0.755 and
0.932 V over the whole record, against 0.59 V before.

Noise at the upper varactor gates
---------------------------------

vhi carried 25 nV/rtHz at 1 MHz, about 17 of it the tail reference diode's
flicker through the Vgs multiplier and about 14 the bias cell's own
devices. The bandgap rail with a 500 kohm and 60 pF filter removed both.
The varactor's own bias resistors then gave about 6 nV/rtHz at the gates,
so the upper slice's resistors went from L = 6 to L = 3 um. vhi's term in
the estimate is -123.9 to -125.2 dBc/Hz in band 7 at every corner.

Drawn core wiring lowered the bands
-----------------------------------

The first extraction of the drawn core put band 0 at 0.3 V at 2.078 GHz and
band 7 at 1.5 V at 2.600 GHz at tt (core bench), against 2.153 and
2.762 GHz on the schematic. Band 7 moved the most, so the drawing added a
fixed capacitance, about 0.28 pF across the tank. Most of it is the coupling
from the tank trunks to the varactor gate nodes and to the bank's plates,
which the schematic's bottom-plate estimates do not hold. The feed
capacitors CF1 and CF2 went from 19.9 to 18.0 um square, and the core bench
then gave 2.158 and 2.762 GHz at tt.

Extracted core seven times slower
---------------------------------

Magic writes each transistor finger as a device of its own, 293 in the core
against 22 on the schematic, and the core bench at tt took over ten minutes
against 1.5 on the schematic. Parallel fingers with the same nets, length
and width are now merged back into one device with nf fingers and their
diffusion areas added (``python3 -m redtankvco.extract``, run by
``make layout``), and every wiring capacitor is kept. The bench takes the
same time as on the schematic. The one run of the unmerged netlist (core
bench at tt) did not start in band 0 within the 1.1 us before its band
change, and started in band 7 after it; the merged netlist starts in both.
The cause was not traced. Magic also gives the pair's dummy finger the tail
node's whole diffusion (96.65 um2) on top of each finger's share; a run with
that area zeroed moved the amplitude in bands 6 and 7 at ff_cold by 1%.

Gate stress on the drawn core (open in part)
--------------------------------------------

The first whole run with the drawn core gave 2.063 V from the pair's gate to
tp at ff_cold, over the 2.0 V row, with the primary swing at 1.28 to 1.39 V
in bands 6 and 7 at vtune 0.3 V (tt and ff_cold) against about 1.0 V in
band 0. The loop holds the secondary's peak, not the primary's, and halving
the fixed leg moved that swing from 1.31 to 1.24 V while the supply current
rose, so the boost was still in control there. The loop's target went from
0.164 to 0.140 of vbg, which brings the whole tune run to at most 1.233 V and its gate
stress at ff_cold to 1.986 V (runs/ci-drawn), set by a band inverter whose
input is its pin at vdd. With the lower target the fixed and band legs alone
nearly reach it in band 0 at ff_cold, so the aac step there moves the boost
by 1.7 uA and gives no settled value. A smaller fixed leg, so that the boost
keeps control in every band at ff_cold, is the next attempt.

Boost out of control at ff_cold
-------------------------------

With the loop's target at 0.140 of vbg, the fixed leg (1.5 mA) and the band
legs (1.47 mA in band 0) alone nearly reached the target in band 0 at
ff_cold. The boost sat in weak inversion, moved by 1.7 uA for the 10% ibias
step, and the aac post found no settled change. The fixed leg is now
0.93 mA (242/1.5 um, 36 fingers). Single aac runs in band 0 give the boost
0.87 mA at ff_cold and 8.37 mA at ss_hot, and an overshoot of 0.04% (tt),
0.21% (ss_cold), 2.5% (ss_hot) and 0.19% (ff_cold). The tune run at ff_cold
still peaks at 1.161 V in band 7 at vtune 0.3 V, so the boost was already in
control there. startup.t90_us at ss_hot is 0.74 us.

Bench time
----------

A whole CI run took 42.7 minutes on 8 cores, against the plan's 30, and the
tune bench alone 1320 to 1356 CPU-s a corner. A 0.2 V step of vtune settles
to 0.01% in frequency and 1.5% in amplitude within 110 ns at every corner
(read from the tune records of that run), while a band change or a step
across the whole range still needs about 200 ns. The tune and lin benches
now hold each 0.2 V step for 140 ns and keep 230 ns for the others, which
took the tune run at ss_hot from 1337 to 942 CPU-s. Its frequencies moved by
0.005 to 0.074%. The smaller fixed leg came in the same run, so the two
causes were not separated.

Merged extraction hid a common-mode oscillation
-----------------------------------------------

The first merge wrote each group of parallel fingers as one device with nf
fingers. The kit's nfet_01v8 has a body-resistance network of fixed 50 ohm
resistors per instance, which BSIM4 does not divide by nf, so the merged
pair had one 50 ohm network where Magic's 66 fingers have 66 in parallel
(about 0.76 ohm). The 50 ohm behind the pair's junction capacitance damped a
common-mode oscillation near 19 GHz on the gates, the tail and vbg, through
the secondary's centre tap. In Magic's own netlist that mode grows and holds
the differential mode at noise level: the core bench did not start in band 0
at tt, ss_hot or ff_cold, and started late at ss_cold. The summed W, nf and
diffusion areas and the pair's gm, gds and capacitances at the operating
point agreed within 2 ppm, and a 2 ps step gave the same mode, so neither
the areas nor the step were the cause. The merge now writes identical
fingers once with m and mult, each keeping its own areas, perimeters and
body network (31 lines for 293 fingers), and agrees with the unmerged
netlist within 0.03% in frequency and 0.02% in amplitude at tt.

The circuit itself is mended with poly between vbg and the secondary's
centre tap, which the differential mode sees as a virtual ground. With
30.6 ohm (res_generic_po, 1 by 0.6 um) and with about 100 ohm
(res_high_po_5p73, 0.6 um long) the core bench on the faithful netlist
started in band 0 and band 7 at the four corners (single runs, 0.770 to
1.167 V). A sweep of generic poly from 10 ohm to 1 kohm started the tank in
band 0 within 0.6 us at tt and ff_cold at every value. At ss_cold the tank
was still growing at 0.6 us and at ss_hot it had not started yet, alike at
every value, since start-up there takes about 0.7 us. The top level carries the 100 ohm
of high-resistance poly, whose contacts the kit's model includes; 1 um of
generic poly would be dominated by its contacts once drawn.

Bias cell off current and filter release
----------------------------------------

With en low the bias cell drew 6.6 to 13.2 uA through an 87 kohm
keep-alive resistor, which held vbg near vmid so that the pair's gates did
not sit at 0 V against drains at vdd. The filter bypass also opened while
vbg and vlo were still 4 to 12 mV off, because vmid relaxed from its
off level through its filter into the main chain and pulled every tap. The
attempts, each with its cause and fix:

- Removing the keep-alive alone drew 18 uA with en low. The start-up pull-down
  fought the enable pull-up in a relaxation oscillation. The start-up is now
  held idle while en is low.
- The rail then overshot to 1.73 V at tt and 1.90 V at ff_cold after enable,
  because about 110 pF of filter capacitors hang on the rail while the bypass
  is closed and pulled the output pole under the unity-gain frequency (43
  degrees). A 1.25 pF Miller capacitor with a 50 kohm zero gives 62 to 93
  degrees with the bypass closed.
- A separate switched precharge divider for vmid sagged the rail by 6 mV, and
  vmid bypassed from the main chain dragged vbg and vlo by 2 to 5 mV. vmid now
  has a chain of its own.
- An RC timer on a MIM spread the release from 0.58 to 1.09 us over the poly
  and MIM corners, and the old timer's current from nbias tracked vdd (1.24 us
  at ss_cold_high_supply). The timer capacitor is now a MOS gate.
- 5 um bypass switches left vlo and vbg 10 to 20 mV short at ss_cold. They are
  20 um pfets with 10 um nfet halves, whose charge partly cancels as the bypass
  opens.
- At 1.62 V and 85 C the amplifier tail runs in triode, and the residue was 2
  to 4 mV. The tail is 10 um wide and the pass device 360/0.35 um.

With en low about 2 Mohm of poly now holds the rail near one VBE (vbg 0.50 to
0.77 V), and the cell draws 0.40 to 0.71 uA. The bypass releases 0.63 to
0.95 us after en with every residue within 0.82 mV, and the regulator's
phase margin is at least 68 degrees at the four corners and 47.3 degrees at
ss_cold_high_supply and ff_rc_high (single bias and biasloop runs at the
four corners and four crossings). The cell draws 240 uA against 168 uA
before, and vbg is 1.166 V at ss_cold against 1.142 V at tt, because the
wider tail moved the amplifier's offset.

Main bench too short after the band change
------------------------------------------

The main bench held band 7 for 0.45 us after the step from band 0. With the
0.93 mA fixed leg the boost changes more over that step, and the amplitude
overshoots by up to 15% and settles in about 1 us (single 2.5 us runs at tt,
ff_cold and ss_hot). 100 mismatch samples at tt on the short record gave 11
runs whose band-7 amplitude was still drifting by 2.0 to 2.2% over the last
60 ns, so their post gave no figures (runs/mismatch). The main and core
benches now end 1.0 us after the band change, which costs about a third
more CPU.

Bias regulator short of gain at 1.62 V (open)
---------------------------------------------

A second review found the bias regulator's DC loop gain at 19 to 28 dB at
1.62 V against 45 to 48 dB at 1.8 and 1.98 V, because its amplifier's pair
runs in triode at ss_cold under the PMOS mirror's large Vsg. vbg then spans
1.132 to 1.166 V over the corners and crossings, and 40 mismatch points of
the cell at ss_cold put vhi at 1.556 V at 3 sigma, over 1.55 V. An lvt
mirror gave 35 to 43 dB at 1.62 V but moved vbg to 1.10 V and left the
bandgap unstarted at ss_rc_low (single bias runs), so it was not kept. The
vhi tap is now 15 mV lower (RO1 1.87 um, RO2 14.73 um), which gives vhi
1.461 to 1.504 V over the corners and crossings and 1.542 V at 3 sigma at
ss_cold. The amplifier's headroom is still to be mended.

Planted fault out of step with the netlist
------------------------------------------

The secondary-swap patch matched the top level's transformer line, which
the centre-tap resistor changed, so the first CI run of the final circuit
could not plant it and failed. The patch now matches the new line.

Band change inside the lin run
------------------------------

The lin bench was first folded into one run, band 0 up the range from en
and then band 7 down it. At ff_cold band 7 then gave a KVCO ratio of 3.55,
with the frequency still drifting by up to 1.4% per state, because the step
from band 0 to band 7 turns all three bank switches off and each channel
takes some hundreds of ns to come up to vmid. The run now takes band 7
first from en and then steps to band 0, which only turns switches on. The
same ff_cold run gives 1.89 in band 7 and 1.93 in band 0 (single runs while
designing).

Residual bound with the wrong time constant
-------------------------------------------

The first residual bound took the larger of the last change between windows
and the one before it scaled by exp(-spacing / tau), with tau 0.3 us. A vtune
step settles with about 25 ns, so the earlier change dominated and the
bound read 0.15% on a state settled to 0.002%. The bound now scales the
last change alone, as the plan's rule does, and tau stays 0.3 us to cover
the loop (38 to 65 ns) and a released bank switch (about 90 ns).

Top band short with the trunks' inductance
------------------------------------------

Magic extracts the drawn core's capacitance only, so its two tank trunks
(8 um met5, centres 20 um apart, 258.7 um from the pads past the pair, the
fixed capacitors and the bank to the varactors) were single nodes, and the
leads to the transformer carried no inductance. The top level now carries
both as estimates (runs/trunk). Weighted by the share of the whole tank
capacitance fed through each section, the trunks add 0.055 nH to the tank
in band 0 at 0.3 V and 0.042 nH in band 7 at 1.5 V, and a ladder of the
sections agrees with the single element at the pads within 0.003% in
frequency. With these, the leads' inductance, the gate rails' resistance
and the centre-tap route in place, the tune bench moved every band down by
2.2 to 2.6%. f_high fell from 2.6631 to 2.5953 GHz at ss_hot and from
2.6616 to 2.5984 GHz at ss_cold, under the 2.60 GHz row and up to 30.7 MHz
under the 2.626 GHz we keep for margin. f_low fell from 2.2569 to 2.2035 GHz
at ff_cold.

The series inductance also divides the swing. The primary winding sees
about 4.6% less than the core (omega^2 L C_core with 76 pH of trunk and
lead), and the trunk's resistance adds 14 to 16% to the idle tank's loss at
tt. The amplitude loop holds the secondary, so it drives the core harder:

- the primary amplitude in tune rose by 3 to 18%, most in bands 4 to 7 at
  low vtune;
- the lower varactor slice's gate reached 1.995 V at ff_cold, against the
  2.0 V row;
- the smallest overlap at ff_cold fell from 41.2 to 33.5%;
- the main bench's supply current at tt rose from 9.65 to 11.00 mA in
  band 0, against the 12 mA row.

The fix is to re-centre the bands upward with less fixed capacitance. CF1
and CF2 from 18.0 to 17.3 um square (``FIXED_MIM_UM`` in the bank schematic
and ``cf`` in the layout script) take about 100 fF off the differential
tank, which should raise band 7 by about 2.2% (f_high about 2.65 GHz at
ss_hot) and band 0 by about 1.3% (f_low about 2.233 GHz at ff_cold),
keeping about 1% at the top and 2% at the bottom. With the fixed MIMs at
17.3 um (and the bank mend of the next note) tune gives f_high 2.656 GHz at
ss_hot and f_low 2.233 GHz at ff_cold (runs/recentre). The core redrawn with
its capacitance at its ports (L_eff at most 0.03 nH) will move the bands,
the swing division and the loss again.

The estimates also cost linearity at the top of the range, which is still
open. Band 7's local KVCO from 1.2 to 1.4 V falls to 54 MHz/V at ff_cold,
so lin gives a ratio of 4.42 against the 2.5 row, and bands 6 and 7 overlap
by 25.9% at ss_hot against 30%. lin at ff_cold traces it to the estimates
(2.09 with the bank mend alone, 2.80 with the estimates alone, 2.98 with the
series inductance taken out again). A 10% lower amplitude target made the
step flatter still (5.64), so it is not the swing's averaging of the C-V
curve, and the target was kept.

Off bank switches left conducting in band 7
-------------------------------------------

The pair's gate reached about 2.0 V over its drain at ff_cold when the band
went from 7 back to 0 (D13 of the review of the drawn core). The cause was
the channel bias of the off bank switches. A switch that turns off has its
channel ends lifted from ground to vmid through q and two 50 um poly
resistors, and q was pulled up by a pfet with its gate on sw (0 V once off)
and its source on vmid. Its gate drive was vmid itself, 0.75 to 0.79 V,
which is under the pfet's threshold at -40 C: it gave 0.55 uA at ff and 39
nA at ss (1/0.15 um, single DC runs), and ten times the width still left q
near 0.4 V after 1 us (single run). The channel ends therefore stayed near
ground for microseconds, and band 7's swing, about 0.72 V at each end at
ff_cold, took them up to 0.7 V under the off gate. The off switches
conducted at every trough, so band 7 drew 8.7 mA where band 0 drew 6.3 mA.
When all three switches closed again, band 0's tail legs came on top of band
7's boost, and the amplitude rose from 1.11 to 1.33 V for about 30 ns, with
the pair's gate 1.99 V over its drain (runs/modes/band7-step, band 0 to 7
and back). In the modes sequence no off switch came back within its 1.1 us
(runs/modes/before).

Even with q at vmid, 0.79 V left an off channel end only about 0.07 V above
ground at the troughs of band 7's swing. The fix has two parts:

- q is pulled up by an nfet on the band pin (MQV), whose gate drive is the
  supply less vmid;
- vmid sits at 1.0 V (RB1 37 um and RB2 70 um of its chain in the bias cell).

In the drawn core the band pin reaches MQV's gate by a met2 line. Run under
ca's plate, the line took 3 fF of the swing and lifted the pin 48 mV over
vdd behind the bench's 1 kohm driver (runs/modes/after-lane-under-plate). It
now runs 2 um below the plate, on under both trunks so that their swing
cancels, with a vss strip in met3 over it, which leaves the pins 8 mV over
vdd.

In the modes run at ff_cold (runs/modes/after) every off switch is restored
22.9 to 115.4 ns after its band change, against the 200 ns row, and the
pair's gate peaks at 1.733 V over its drain, against 1.753 V before. The
worst device of the list is now a band pin at 1.988 V over vss, so no mend
of the bank brings the modes figure under 1.95 V while the pins sit at vdd
(1.98 V at ff_cold). The bands with switches off moved up by as much as 1.5%
in tune at ff_cold (band 4 at 0.3 V, runs/modes/checks), because the 230 ns
states no longer read a switch still conducting. Each band change now takes
69 to 97 mV from vmid, against 3 to 19 mV before, because the off channels
now draw their whole charge from it.

The step from band 0 straight to band 7 no longer lifts the amplitude on the
way back (1.07 V at most, the pair at 1.688 V), but its switches take 527 to
650 ns to come back (runs/modes/band7-step). There all three bits draw their
channel charge from vmid at once, 1.2 us after en while vmid is still
relaxing, and vmid falls from 0.91 to 0.76 V and returns through 22 kohm and
40 pF. The band search makes no such step, and the case stays listed.

Stopped tank read as a running VCO
----------------------------------

The first CI of the repair step missed the planted secondary swap. With the
secondary's ends swapped the tank stops, but the two-latch divider then
runs on its own near 4.3 GHz and its switching reaches the drains through
the buffer at twice that rate, about 30 uV. The main bench measured that as
a VCO at 8.66 GHz and the divider at half of it, a ratio of 2. The earlier
main bench failed on such a record only because its amplitude check was
stricter. The bench now takes the VCO as stopped below 0.05 V of peak
differential swing and gives a divide ratio of zero there, with a unit test
on such a record.

Enable high during the supply ramp
----------------------------------

The pair's gate to drain reached 2.49 V at tt and 2.64 V at ss_cold after a
5 us supply ramp in band 0, and 2.92 V at ff_cold after a 10 ns ramp in band
7, when en was tied to vdd through 200 ohm and rose with it. The case ramped
vdd, the reference and the band pins together from 0 V with no initial
condition, on the extracted core with the top level's estimates. These
figures come from the power-up runs made when the case was found, which are
not kept under ``runs/``.

The bias cell's timer node (slow) is precharged only through M11, whose gate
is en. With en high from the start, slow never charges, byp stays high and
the filter bypass never closes, so vbg rises through its poly filter and
settles to 1% only after 5.4 to 11 us (the bias cell alone), and vhi after
about 55 us. Until vbg is up the pair cannot start, the amplitude integrator
winds up, and the tank overshoots when it does start. The frequency is also
off for tens of microseconds (band 7 at 0.3 V ran at 2.86 GHz 4 us after the
ramp at ff_cold, against 2.72 GHz settled). The bandgap start-up row is
measured from en's edge and is not affected.

With en held low during the same ramps and raised with an edge 200 ns after
them, the bypass closed, vbg settled in 0.40 to 0.74 us and the pair peaked
at 1.88 V (ff_cold, 10 ns ramp, band 7). This is the order that every bench
uses, so the circuit is unchanged and the Ports table now names the order.

Current with en low
-------------------

The Ports table said that en low removes every bias current. With en low the
amplitude detector's followers (M3, M4) and its replica (M6, M7) still
conduct, because their gates sit on gp, gn and vbg, which the disabled bias
cell holds near one VBE, and their poly sinks to vss are not switched. The
runs made with the power-up case gave about 19 uA from vdd at tt and 40 uA
at ff_cold (none kept under ``runs/``). The bias cell alone stays under
1 uA. No row sets a power-down current, so the circuit is unchanged and the
Ports table says which currents en stops.

Whole-circuit run past the time-out
-----------------------------------

The CI of 19a69b5 on the landing machine failed its spec group after 5926 s.
The part of its output that was kept ends with the notes and does not name
the failing item; here the same commit's CI gave every miss on the pending
list. signoff stops a run after 30 minutes unless its bench sets another
limit. In the CI of f519042 here, with eight runs at once, modes at ff_cold
took 1676 CPU-s (28 minutes) and tune at ff_cold 1264 CPU-s, against 1287 and
842 CPU-s alone (runs/recentre), and the faults group took 1098 s on the
landing machine against 868 s here. With the limit raised to 60 minutes, the
CI of fb393b0 here gave modes 1988 CPU-s (33 minutes), which the default
would have stopped (runs/ci/fb393b0). Both decks stop at a fixed simulated
time, so the tune and modes benches allow 60 minutes.

That run also showed where the time goes: signoff starts the runs in the
order of the rows, the locked file's first, so modes began 56 minutes into
the spec group, after the mismatch samples, and ran on alone for its last
27 minutes; the group took 5356 s. The modes rows now lead the project's
rows, so that the run starts before the samples. Its CPU stays in the
budget's pending row.
