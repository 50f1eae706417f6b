# The wake bench lost its qualifier in a clone under a mixed-case folder

A clean-clone CI run of ca6dcec, cloned into a folder that `mktemp -d` named
with capitals, failed trim_wake_frequency and trim_wake_off_nodes at
slow_cold: the wake bench printed "READY never rose by 400 ns". The same
sources had passed in a clone under a lowercase folder (4ce5594).

Cause: the command benches put the cosimulated qualifier in their decks as
`sim_args=["<clone>/build/qualifier.vvp"]`, and ngspice lowercases the deck's
text there, so Icarus looked for a folder that did not exist and printed
"Unable to open input file". ngspice carried on with the qualifier's outputs
stuck, and no check read that line. The deck benches were not touched,
because signoff copies the file into their run folder under a name of its
own. The trim search, which needs only the tank's frequency, ran on with the
qualifier missing and gave no sign of it.

Fix: measure/ngspice.py copies build/qualifier.vvp into each command bench's
run folder and names it `./qualifier.vvp`, fails the bench when the file is
missing, and fails any run whose output carries Icarus's "Unable to open
input file" (tests/test_bench_runs.py).
