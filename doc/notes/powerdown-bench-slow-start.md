# The power-down bench gave no value at slow with the trim bank

The IREF range rerun after the trim bank came in (`make -j6 iref-range`,
recorded in doc/iref-range.md, core extracted) ran the power-down bench at
every locked corner at 40 and 60 uA. At slow_cold and slow_hot, at both
currents, READY never rose in the bench's 3 us window, so EN never fell and
the post printed no value. Before the bank the same bench gave values at 60 uA
there. The whole-macro bench in the same rerun qualified at slow_cold and
slow_hot at both currents within 145 ns, and the sign-off run judges the
power-down current at fast_hot only, where the bench gave 1.078 uA.

In the 60 uA slow_cold run ngspice finished the 3 us in 28 s of analysis, with
the supply current near 1.5 mA at the end: the tail ran, but the tank did not
grow from its 1 mV seed. The deck leaves the time step to the truncation-error
control under a 1 ns ceiling, so that it grows once the macro is quiet.

Cause: numerical damping of the seed. Under the 1 ns ceiling the truncation
error control took steps near a sixth of the tank period while the tank was
still near its 1 mV seed, and gear integration damped the oscillation faster
than the tank grew, most where the excess gain is lowest (slow). It showed at
fast_hot too once trtol went back to 7 (doc/notes/simulation-time.md): READY
never rose there, with 3,235 time points in 3 us.

Fix: the deck's step ceiling is 50 ps, twenty steps a tank period, through the
whole run. With it the bench qualified and gave 1.078 uA at fast_hot and
0.0063 uA at slow_cold (`signoff sim signoff/wakeclk.toml powerdown --corner
fast_hot --samples 0` and the same at slow_cold, core extracted, 4.2 and
4.6 CPU minutes). The row stays at fast_hot, where the current is largest.

The IREF range's four failed cells were run again with the 50 ps ceiling
(`make build/iref/40/slow_cold/powerdown.log` and the same for 60 uA and
slow_hot), and each qualified: 0.0063 uA at slow_cold and 0.019 uA at
slow_hot, at both currents. doc/iref-range.md still shows the whole rerun that
it names, made before this fix.
