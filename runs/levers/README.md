# levers

Single runs at one corner each that measured the CPU levers of the repair
step, on the whole circuit with the drawn core extracted (commit 385d744 and
its post-processing), before the trunk estimates and the bank repair.

| Run | What it shows |
|---|---|
| `tune.tt.txt` | tune at 10 ps on the 16 band ends, 300 ns a state: 549 CPU-s against 1173 CPU-s at 4 ps on 26 states (runs/ci-drawn). f_low_ghz 2.1591 and f_high_ghz 2.7669 with residuals and the 0.05% time-step remainder counted, against 2.1580 and 2.7687 raw at 4 ps. Three band changes at vtune 0.3 V (1 to 2, 3 to 4, 5 to 6) leave the frequency drifting upwards by 0.5 to 0.9% over the 300 ns, because the bank switch just turned off conducts while its channel comes up to vmid. Their residuals (up to 0.75% in band 4) are printed and count inwards against the overlap (37.3% for bands 3 and 4). |
| `aac.CORNER.txt` | aac at the four corners with the loop's time constant fitted to the boost current's decay: 38 ns (tt), 45 ns (ss_cold), 65 ns (ss_hot), 52 ns (ff_cold), against about 0.3 us in the plan. |
