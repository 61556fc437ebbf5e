# kvco

Recorded attempts on the kvco_ratio row, on the schematic. Attempt 1 is
the lin bench at tt (`attempt1.lin.tt.txt`) and a whole `signoff run` of
the same design (`attempt1.signoff-run.txt`, ss_hot figure). Attempt 2 is
the lin bench at tt and ss_hot.

| Attempt | Change | tt, bands 0 and 7 | ss_hot, bands 0 and 7 |
|---|---|---|---|
| 1 | vvar at 1.83 Vgs (1.51 V at tt) | 3.48, 2.79 | 3.78 (the worse band) |
| 2 | vvar at 1.735 Vgs (1.44 V at tt), bias mirror widened | 2.56, 2.15 | 3.47, 2.90 |

`slices.cv.tt.txt` holds the cv bench at tt with the varactor gate bias at
1.15, 1.25, 1.43 and 1.50 V (`signoff sim signoff/redtankvco.toml cv
--corner tt --at vvar_v=1.15,1.25,1.43,1.5`). It shows the capacitance
turning up again once vtune comes within about 0.15 V of the gate bias, so
a slice biased lower than the main one cannot extend the bottom of the
range without spoiling the top.
