# review

The single runs owed to the design review, made by `make review`: one
`signoff sim` of a block bench at one corner each, on the schematic, with
its printed figures and exit status. The tank bench runs the drawn core as
extracted; the loop and cv benches run the schematic leaves, and
bias_mismatch.tt.txt holds 40 mismatch operating points of vco_bias. The loop bench drives its block from
stand-in sources set to the first cut's bias values (vbg 1.15 V, vvar
1.44 V, vmid 0.9 V, 7 mA tail). The cv and tank benches use stand-ins at
the bias cell's tt values (vbg 1.15 V, vlo 1.05 V, vhi 1.5 V, vmid 0.8 V,
vsw 1.6 V), with an ideal 7 mA tail in the tank bench, and the bias bench
runs vco_bias from a stand-in for the tail cell's reference diode.
