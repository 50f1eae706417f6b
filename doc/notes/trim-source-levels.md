# The benches' trim code reached only the MSB

The benches' code source first made each pin's level with a behavioural
source, `v = {bit expression} * v(vdd)`. In ngspice the brace expression inside
a B-source's expression is not evaluated as a parameter expression: at code 33
the level of trim0 came out at -5.4 V and the level of trim5 at 1.0 V, without
the supply factor. The kit buffers then set trim5 from the MSB and held the
other pins low, so codes 32, 33 and 34 ran the same bank. The first trim_search
run at tt (`signoff sim signoff/wakeclk.toml trim_search --corner tt
--samples 0`, with the core extracted) showed it: its three transients gave
1.004576 GHz to seven digits.

Fix: each level is a linear voltage-controlled source whose gain is the bit,
`e... level vss vdd vss {bit}`, so the level is the bench supply or zero. A
test runs the source in ngspice at codes 0, 1, 21, 32, 33, 42 and 63 and
checks each pin against its bit.
