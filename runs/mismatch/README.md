# mismatch

`make mismatch` once, outside CI, at tt with 100 seeded mismatch samples
each, on the circuit of commit fed7d85 (the commits before the runs changed
records and text only), with the main bench's earlier record of 1.55 us. Each bench is its own
sweep: `BENCH/signoff-sim.txt` is the command's output with its exit
status, and `BENCH/table.md` and `BENCH/values.csv` its figures.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| main: divide ratio, band 0 (100 samples) | 2.000 | 2e-6 | 2.000 | 2.000 |
| main: divide ratio, band 7 (89 samples) | 2.000 | 6e-6 | 2.000 | 2.000 |
| main: amplitude, band 0 at 0.3 V | 0.914 V | 17.7 mV | 0.874 V | 0.968 V |
| main: amplitude, band 7 at 1.5 V (89 samples) | 1.078 V | 31.2 mV | 1.003 V | 1.170 V |
| main: frequency, band 0 at 0.3 V | 2.1548 GHz | 0.43 MHz | 2.1536 GHz | 2.1558 GHz |
| main: frequency, band 7 at 1.5 V (89 samples) | 2.7535 GHz | 1.23 MHz | 2.7502 GHz | 2.7565 GHz |
| main: supply current, band 0 | 9.68 mA | 0.13 mA | 9.38 mA | 10.10 mA |
| main: supply current, band 7 (89 samples) | 6.99 mA | 0.17 mA | 6.68 mA | 7.48 mA |
| aac: boost overshoot after the 10% ibias step | 1.52% | 0.53% | 0.29% | 3.08% |
| aac: boost current, band 0 at 0.9 V | 3.88 mA | 0.12 mA | 3.61 mA | 4.24 mA |
| aac: held amplitude before the step | 0.879 V | 16.5 mV | 0.841 V | 0.929 V |
| bias: vbg | 1.140 V | 9.8 mV | 1.112 V | 1.168 V |
| bias: vhi | 1.471 V | 12.4 mV | 1.437 V | 1.503 V |

The aac and bias sweeps ended with exit status 0 and every sample met its
row (aac overshoot at most 20%, vbg 1.10 to 1.20 V, vhi at most 1.55 V).

The main sweep ended with exit status 1. In 11 of its 100 samples the
band-7 amplitude was still drifting by 2.0 to 2.2% over the last 60 ns of
the record, 0.45 us after the step from band 0, so the post gave no band-7
figures for them and the function_mismatch row reads them as runs without a
value. The amplitude loop takes about 1 us to settle after that step, and
the main bench now ends 1.0 us after it (see the notes). The main sweep was
not run again on the longer record.
