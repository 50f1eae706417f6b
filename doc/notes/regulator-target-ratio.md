# The first target tap regulated 0.72 V

The regulator's target was first taken at 13/24 of the replica's VGS above the
replica, from the detector bench's relation between the hold node's rise and
the gate peak (0.34 V of gate peak a side gives a rise of 0.49 to 0.62 of VGS
over the corners). In the whole macro the loop settled at 0.72 V at fast_cold
and 0.68 V at tt (the oscillator bench on the schematic core, `signoff sim
CONFIG oscillator --corner fast_cold --samples 0` with a working
configuration that listed the regulator among the cells).

## Cause

The gate peak a side is about half the differential drain amplitude in the
macro, not 0.4 of it, so 0.34 V of gate peak is only about 0.7 V of tank
amplitude. The detector bench drives the gates alone and cannot show that
ratio.

## Fix

The target was calibrated in the macro. With the regulated half held on, the
rise of the hold node was 0.58 of VGS at 0.76 V and 0.76 of VGS at 0.97 V at
slow_cold, and 0.66 and 0.84 at slow_hot. The target is now at 17/24 (0.708)
and the limit at 19/24, which puts the target near 0.85 V of tank amplitude.
