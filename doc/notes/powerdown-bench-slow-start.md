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

Cause: not established. A likely one is numerical damping of the seed with
gear integration at steps near the ceiling, where the excess gain is lowest
(a = 2.3 at slow_hot), which the bank lowered further; this was not tested.

Fix: none yet. The power-down current row is judged where it is largest,
fast_hot, and there the bench qualifies and gives its value. A power-down run
at slow would need the seed resolved at fine steps until READY; that is open.
