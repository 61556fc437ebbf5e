# redtankvco

redtankvco is a 2.4 GHz transformer-feedback LC VCO on SKY130 (sky130A) for
the radio synthesizer of a wireless microcontroller. An NMOS cross-coupled
pair drives the primary of an on-chip transformer whose centre tap sits at
vdd, and takes its gate drive from the secondary, whose centre tap is held at
vbg (about 1.15 V). Drain and gate swing are set separately, so the tank gets
amplitude without gate stress and the pair stays out of triode. A 3-bit MIM
bank picks one of eight bands, AC-coupled inversion-mode varactors tune
within a band, and a resistor-loaded CML buffer on the secondary clocks the
first CML latch of the synthesizer's divider.

This is the first cut: every block is a transistor schematic sized at the
typical corner. Corners, mismatch and the drawn core come next, followed by
the Verilog-A model, the phase-noise estimate and the band search logic.

```
                vdd
                 | pct
        p1 +-----+-----+ p2
  tp ------+  primary  +------ tn        tp, tn: drains, varactors, bank
           |   xfmr    |
  gp ------+ secondary +------ gn        gp, gn: gates, buffer inputs
        s1 +-----+-----+ s2
                 | sct <---- vbg (vco_bias)
   +-------------+--------------------+
   | vco_core                         |
   |   vco_pair      tp tn gp gn tail |          +------------+   outp   +----------------+
   |   vco_varactor  tp tn vtune      |  gp,gn ->| vco_buffer |--------->| cml_latch x2   |
   |   vco_bank      tp tn band[2:0]  |          +------------+   outn   | divide by 2    |
   +-------------+--------------------+                                  +----------------+
                 | tail
   ibias, en, band[2:0] --> vco_tail --> nbias --> vco_bias, buffer and latch tails
```

The device whose drain is tp takes its gate from gn, and the device on tn
takes gp, so the secondary closes the cross-coupling.

## Results

Every figure below is from the transistor schematic (no layout is drawn
yet) in the `ci` run, the whole `signoff run` of CI on commit 587fe6f, kept
in `runs/ci`. The worst corner is the worst of tt, ss_cold, ss_hot and
ff_cold (ss at 1.62 V and ff at 1.98 V, -40 and 85 C, with the matching
resistor and capacitor corners). Rows marked open stand in
`signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Lowest band at vtune 0.3 V | at most 2.30 GHz | 2.153 GHz | 2.275 GHz (ff_cold) | met |
| Highest band at vtune 1.5 V | at least 2.60 GHz | 2.733 GHz | 2.604 GHz (ss_hot) | met |
| Band overlap | at least 30% | 46.3% | 39.7% (ss_cold) | met |
| Peak differential amplitude | at least 0.5 V | 0.925 V | 0.617 V (ss_hot) | met |
| Gate stress of any 1.8 V device | at most 2.0 V | 1.85 V | 2.19 V (ff_cold) | open |
| KVCO ratio, bands 0 and 7 | at most 2.5 | 2.56 | 3.47 (ss_hot) | open |
| Start-up to 90%, band 0 | at most 2 us | slow corners only | 0.53 us (ss_cold) | met |
| Tail gate settling | at most 0.5 us | 0.25 us | 0.25 us (tt) | met |
| Supply current, latch excluded | at most 12 mA | 9.65 mA | tt only | met |
| Divide ratio of the two-latch divider | 1.999 to 2.001 | 2.000 | 2.000, and 10 mismatch samples | met |
| Transformer Ld, Qd, K at 2.45 GHz | 1.5 nH, 12, 0.75 | 1.500 nH, 12.01, 0.750 | tt only | met |
| Phase noise at 1 MHz (model) | at most -110 dBc/Hz | | | not built |
| Model agreement | at most 0.5% | | | not built |
| Band search logic and flow | | | | not built |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core, buffer and bias |
| ibias | input | 100 uA into the pin | reference current |
| en | input | CMOS | high enables, low removes every bias current |
| vtune | input | 0.3 to 1.5 V | fine tuning, frequency rises with vtune |
| band0, band1, band2 | input | CMOS, static | band code, 0 is the lowest band |
| outp, outn | output | CML | clock to the divider's first latch |
| nbias | output | gate voltage | tail bias for the divider latches |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| vco_pair | xschem | nfet_01v8 cross-coupled pair, 300/0.15 um a side |
| vco_varactor | xschem | inversion-mode nfet_01v8 in an isolated p-well, MIM coupling, poly bias resistors |
| vco_bank | xschem | three binary MIM pairs with nfet_01v8 switches, fixed centring capacitor |
| vco_core | xschem | pair, varactors and bank on the drains tp and tn |
| vco_tail | xschem | reference diode, gate RC, fixed leg and three drain-switched band legs, enable |
| vco_bias | xschem | vbg and the varactor bias vvar as multiples of one Vgs, vmid follower for the bank |
| vco_buffer | xschem | resistor-loaded CML pair on the secondary |
| cml_latch | xschem | CML D-latch with resistor loads, the divider's first stage |
| xfmr | spice/xfmr.spice | lumped transformer model, ports p1 p2 pct s1 s2 sct sub |
| redtankvco | spice/redtankvco.spice | top level with estimated wire loads |

The transformer model follows Section II and Fig. 1 of "Performance
Investigation of Different Topologies of 1-100 GHz on-chip Transformers using
130 nm SiGe BiCMOS". The extractor in `src/redtankvco/xfmr.py` runs an
ngspice AC deck on it and takes each winding's L and Q, K, the differential L
and Q and the minimum insertion loss from the Z-parameters with scikit-rf.

## Use

The tools come with the machine: ngspice 45, xschem, the sky130A PDK under
`$PDK_ROOT`, Python 3.10 or later, and `signoff`, the project's sign-off
command. `make` installs the Python package (numpy, scikit-rf, pytest) and
builds the netlists from the schematics, so two commands serve a fresh
machine:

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
the last `signoff run` under `runs/NAME`.

## Documents

- `doc/design_review.rst`: the review findings with the test or run that covers each
- `doc/notes.rst`: design failures met on the way, with cause and fix
