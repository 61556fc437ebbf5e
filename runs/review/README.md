# review

The single runs owed to the design review, made by `make review`: one
`signoff sim` of a block bench at one corner each, on the schematic, with
its printed figures and exit status. The bias, loop, tank and cv benches
drive their blocks from stand-in sources set to the bias cell's tt values
(vbg 1.15 V, vvar 1.44 V, vmid 0.9 V, 7 mA tail).
