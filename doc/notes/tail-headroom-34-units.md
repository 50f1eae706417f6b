# Headroom of the 34-unit tail at slow

The plan asked for the tail's headroom to be measured at about 34 units
before VB or the tail moved. With 17 fixed and 17 regulated units, the core
extracted and the trim code at 32, the clean-clone CI runs of 45e02aa and 1529412 gave, over
the oscillator bench's steady window (90 to 119 ns) at slow_cold, a tail node
of 0.301 V mean and 0.181 V at its lowest with 40 uA, and 0.314 V and 0.176 V
with 50 uA (read from the run's tail vector). The 24-unit tail had a trough
of 0.19 V there. The amplitude rows at slow are met at both currents
(0.723 and 0.658 V at slow_cold and slow_hot with 40 uA, 0.814 and 0.726 V
with 50 uA), so neither VB nor the tail's devices were moved, and the
detector's inputs kept their common mode. Its trip, about 0.15 V of gate peak
a side, stays below the regulated minimum (about 0.33 V a side for the
0.658 V of slow_hot at 40 uA, the gate peak a side being about half the
differential drain amplitude), and its rows at 0.10 and 0.20 V a side hold
over the corners and the mismatch samples.
