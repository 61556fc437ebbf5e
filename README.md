# redtankvco

redtankvco is a 2.4 GHz transformer-feedback LC VCO on SKY130 (sky130A) for
the radio synthesizer of a wireless microcontroller. An NMOS cross-coupled
pair drives the primary of an on-chip transformer whose centre tap sits at
vdd, and takes its gate drive from the secondary, whose centre tap is held at
vbg (about 1.15 V). Drain and gate swing are set separately, so the tank gets
amplitude without gate stress and the pair stays out of triode. A 3-bit MIM
bank picks one of eight bands, and two slices of AC-coupled inversion-mode
varactors tune within a band. An amplitude loop adds tail current until the
tank reaches 1.0 V peak differential, so the swing holds from the slow hot
corner to the fast cold one. A resistor-loaded CML buffer on the secondary
clocks the first CML latch of the synthesizer's divider.

Every block is a transistor schematic. The core (pair, varactors and bank) is
drawn in Magic and judged extracted, with the inductance and resistance that a
capacitance-only extraction leaves out estimated in the top level. Every row
is met except those listed in `signoff/pending`. The Verilog-A model, the band search logic
and the datasheet come next.

```
                vdd
                 | pct
        p1 +-----+-----+ p2
  tp ------+  primary  +------ tn        tp, tn: drains, varactors, bank
           |   xfmr    |
  gp ------+ secondary +------ gn        gp, gn: gates, buffer and detector inputs
        s1 +-----+-----+ s2
                 | sct <-- 100 ohm <-- vbg (vco_bias)
   +-------------+--------------------+
   | vco_core                         |
   |   vco_pair      tp tn gp gn tail |          +------------+   outp   +----------------+
   |   vco_varactor  tp tn vtune      |  gp,gn ->| vco_buffer |--------->| cml_latch x2   |
   |   vco_bank      tp tn band[2:0]  |          +------------+   outn   | divide by 2    |
   +-------------+--------------------+                                  +----------------+
                 | tail
   ibias, en, band[2:0] --> vco_tail (mirror legs) ----------+--> nbias (buffer and latch tails)
   gp, gn --> vco_amplitude (detector, error amplifier, boost leg) --> tail
   nbias, en --> vco_bias --> vbg, vlo, vhi (varactor biases), vmid, vsw (switch rail)
```

The device whose drain is tp takes its gate from gn, and the device on tn
takes gp, so the secondary closes the cross-coupling.

## Results

The figures below are single runs of `signoff sim` on the circuit of this
step, with the drawn core as Magic extracts it, the trunk, lead, gate-rail
and centre-tap estimates in the top level, and every other block on its
transistor schematic: `runs/recentre` (tune at the four corners, lin,
stress and modes at ff_cold, main at tt), `runs/ci/rows` (the block and
bias rows at their corners) and `runs/crossings/stress`. The `ci` run
(`runs/ci`) is the whole CI on a clean clone of the same circuit, with its
figure tables and the CPU of every bench run. The phase noise is an estimate from .noise and tank
loss made by the pnoise bench. ss runs at 1.62 V and ff at 1.98 V, at -40
and 85 C with the matching resistor and capacitor corners. Rows marked open
stand in `signoff/pending`.

| Row | Limit | tt | Worst corner | Run | Status |
|---|---|---|---|---|---|
| Lowest band at vtune 0.3 V | at most 2.30 GHz | 2.134 GHz | 2.233 GHz (ff_cold) | recentre | met |
| Highest band at vtune 1.5 V | at least 2.60 GHz | 2.767 GHz | 2.656 GHz (ss_hot) | recentre | met |
| Band overlap | at least 30% | 31.3% | 25.9% (ss_hot), 28.1% (ss_cold_high_supply) | recentre, crossings/stress | open |
| Peak differential amplitude | at least 0.5 V | 0.966 to 1.242 V | 0.794 V (ss_cold) | recentre | met |
| Gate stress of any 1.8 V device (tune, lin, stress, modes) | at most 2.0 V | 1.903 V | 1.988 V (ff_cold, a band pin at vdd) | recentre | met |
| Gate stress under mismatch, 10 samples | at most 2.0 V | | met at ff_cold | ci | met |
| KVCO ratio, bands 0 and 7 | at most 2.5 (stretch 1.6) | | 4.42 (ff_cold, band 7) | recentre, ci | open |
| Start-up to 90%, band 0 | at most 2 us | slow corners only | 0.773 us (ss_cold) | ci/rows | met |
| Tail gate settling | at most 0.5 us | | 0.159 us (ss_hot) | ci/rows | met |
| Boost overshoot after a 10% ibias step | at most 20% | 0.05% | 6.2% (ss_hot) | ci/rows | met |
| Bias regulator phase margin | at least 45 degrees | 76.8 degrees | 68.5 degrees (ff_cold) | ci/rows | met |
| Bandgap start-up and level | at most 1.0 us, 1.10 to 1.20 V | 0.456 us, 1.142 V | 0.636 us (ss_hot), 1.132 to 1.166 V | ci/rows | met |
| vbg and vhi under mismatch, 10 samples at ss_cold | 1.10 to 1.20 V, at most 1.55 V | | 1.148 to 1.188 V, at most 1.528 V | single bias run (review D15) | met |
| Supply current, latch excluded | at most 12 mA | 11.02 mA | tt only | recentre | met |
| Divide ratio of the two-latch divider | 1.999 to 2.001 | 2.000 | 2.000 at every corner and in 10 mismatch samples | ci | met |
| Stress over the modes steps, bank switch release | at most 2.0 V, 200 ns | | 1.988 V (pair 1.737 V), 137 ns (ff_cold) | recentre | met |
| Transformer Ld, Qd, K at 2.45 GHz | 1.5 nH, 12, 0.75 | 1.500 nH, 12.01, 0.750 | tt only | ci/rows | met |
| Phase noise at 1 MHz (estimate from .noise and tank loss) | at most -110 dBc/Hz | | -116.3 dBc/Hz (ff_cold) | ci | met |
| Amplitude on the drawn core alone (vco_core configuration) | at least 0.5 V | 0.794 to 1.178 V over four corners | 0.794 V (ss_cold) | ci (vco_core) | met |
| Model agreement (Verilog-A model) | at most 0.5% | | | | not built |
| Band search logic and flow | | | | | not built |

The two open rows both come with the trunk estimates: band 7's local KVCO
falls to 54 MHz/V between 1.2 and 1.4 V at ff_cold, and the top of band 6
flattens at ss_hot (`runs/recentre`, `doc/notes.rst`). The earlier circuit,
without the estimates, met every transistor row (`runs/ci-drawn`).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core, buffer and bias |
| ibias | input | 100 uA into the pin | reference current |
| en | input | CMOS | high enables; hold low until vdd has settled, then raise with an edge. Low stops the tail, boost and bias-cell currents; the amplitude detector's followers keep drawing current from vdd |
| vtune | input | 0.3 to 1.5 V | fine tuning, frequency rises with vtune |
| band0, band1, band2 | input | CMOS, static | band code, 0 is the lowest band |
| outp, outn | output | CML | clock to the divider's first latch |
| nbias | output | gate voltage | tail bias for the divider latches |

With en high while vdd ramps, the bias filters are never bypassed, and the
late start drives the pair's gates past the 2.0 V rating and leaves the
frequency off until the slow filters settle.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| vco_pair | xschem | nfet_01v8 cross-coupled pair, 330/0.15 um a side |
| vco_varactor | xschem | two slices a side, MIM-coupled and fed through poly: a lower one (95/0.5 um, body on vss) from vlo and an upper one (125/1 um, body on vtune in an isolated p-well) from vhi |
| vco_bank | xschem | three binary MIM pairs with nfet_01v8 switches, band inverters on vsw with decoupled gates, an nfet on each band pin that lifts an off switch's channel to vmid, two 17.3 um fixed MIMs; written by `xschem/vco_bank.py` |
| vco_core | xschem, layout/vco_core.tcl | pair, varactors and bank on the drains tp and tn, drawn in Magic (161 x 260 um) |
| vco_tail | xschem | long reference diode, gate RC, 0.93 mA fixed leg and three drain-switched band legs at L = 1.5 um, band inverters on vsw, nbias from a copy of the reference, enable |
| vco_amplitude | xschem | peak detector on the secondary against a replica at vbg, target 0.140 of vbg from poly and MIM ratios, integrating error amplifier held discharged while disabled, boost leg into tail |
| vco_bias | xschem | bandgap-regulated 1.54 V rail (vsw), with vhi, vbg and vlo as filtered taps of a resistor chain on it and vmid (1.0 V) on a chain of its own, filters bypassed for 0.6 to 1.0 us after en rises, under 1 uA with en low while 2 Mohm of poly holds the rail near one VBE |
| vco_buffer | xschem | resistor-loaded CML pair on the secondary |
| cml_latch | xschem | CML D-latch with resistor loads, the divider's first stage |
| xfmr | spice/xfmr.spice | lumped transformer model, ports p1 p2 pct s1 s2 sct sub, winding resistance scaled by the corner's met5 sheet resistance |
| redtankvco | spice/redtankvco.spice | top level with estimated leads (met5 R, L and C), the drawn core's trunk L and R and gate-rail R at its pads, the centre-tap route (R and L) and 100 ohm of poly in the secondary's centre-tap feed |

Every tank MIM in the schematic carries an estimate of its met3 bottom plate
to substrate, because the kit's model has none. The drawn core carries the
real plates, so its LVS netlist (`build/netlist/vco_core_drawn.spice`) leaves
the estimates out. The benches simulate Magic's extraction of the core with
identical fingers written once with m (`make layout`), each keeping its own
diffusion areas and body-resistance network, which runs as fast as the
schematic. `doc/vco_core_layout.png` shows the layout
(`layout/plot_core.py`).

The transformer model follows Section II and Fig. 1 of "Performance
Investigation of Different Topologies of 1-100 GHz on-chip Transformers using
130 nm SiGe BiCMOS". The extractor in `src/redtankvco/xfmr.py` runs an
ngspice AC deck on it and takes each winding's L and Q, K, the differential L
and Q and the minimum insertion loss from the Z-parameters with scikit-rf.

## Use

The tools come with the machine: ngspice 45, xschem, Magic, the sky130A PDK
under `$PDK_ROOT`, Python 3.10 or later, and `signoff`, the project's sign-off
command, which runs KLayout, Magic and netgen for DRC, LVS and extraction.
`make` installs the Python package (numpy, scikit-rf, pytest), builds the
netlists from the schematics and the core's layout from its script, so two
commands serve a fresh machine:

```
make main    # the whole circuit at tt: frequency, amplitude, supply current, divide ratio
make test    # unit tests, signoff run on every configuration, the pending list
```

`make test` is the command CI runs (`.ci/run`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which `make test` prints
with the reason for each row.

`make review` repeats the single runs owed to the design review and keeps
their output in `runs/review`. `make record RUN=NAME` keeps the figures of
the last `signoff run` of each configuration under `runs/NAME/CONFIG`, with
the CPU seconds of every bench run, the planted faults' runs included, and
their total in `runs/NAME/cpu-total.txt`. Sweeps too long for CI run from
`benches/sweeps.toml` and keep their output under `runs/NAME` whatever the
outcome: `make timestep` (the 10 ps step against 1 ps, recorded in
`runs/timestep`), `make kvco` (bands 0 and 7 on a 0.1 V grid of vtune at the
four corners, recorded in `runs/kvco-grid`), `make modes` (the modes bench at tt
and ff_cold, recorded in `runs/modes`), `make crossings` (recorded in
`runs/crossings`, with the modes bench at the two 1.98 V crossings in
`runs/crossings/modes`, the stress benches there in
`runs/crossings/stress`, and `runs/vbgfloor`) and `make mismatch` (100
samples of main, aac and bias at tt, recorded in `runs/mismatch`). `JOBS=N`
limits a sweep's cores.

The stepped benches (tune, lin, kvco, main) run at a 10 ps step and read
each state over three windows of 25 ns at its end. The frequency of each
window is corrected for the trapezoidal rule's known error, (w^2 / 12)
sum(h^3) / sum(h) over the simulator's own steps, which leaves 0.02 to
0.05% against a 1 ps run (`runs/timestep`). What is left to settle is
bounded from the change between the last two windows with a time constant
of 0.3 us, and each bench prints it. The frequency rows count that residual
and 0.05% for the time step against their limits.

## Documents

- `doc/design_review.rst`: the review findings with the test or run that covers each
- `doc/notes.rst`: design failures met on the way, with cause and fix
