# R was not fully on at slow with 40 uA

With the loop in place the slow corners at 40 uA lost much of the open-loop
amplitude of the fixed and regulated halves. At slow_hot the first working
regulator gave 0.614 V against 0.779 V with the regulated half fed one unit
from the bench, and nreg sat 50 mV low (the oscillator bench on the schematic
core, `signoff sim CONFIG oscillator --corner slow_hot --samples 0
--at iref=40u`, with a working configuration that listed the regulator among
the cells). There the amplitude is below the target, so the loop should leave
R fully on.

## Cause

Three leaks of the feed current, each a few uA of the 40 uA unit:

- The steering pair (4/0.5 um, moderate inversion) had its reference at VB, and
  the OTA's output reaches only about 0.1 V under VDD, so the reference side
  still took a share.
- The attack pair (8/0.26 um, moderate inversion at 50 uA a side) took 5 to 8%
  of its 80 uA through the feed mirror with the hold node 0.12 V under the
  limit.
- The unit sink of the steering pair runs at a lower VDS than the reference
  diode.

## Fix

Both pairs are 16 um wide, in weak inversion, so they switch over within about
0.12 V. The steering reference is the divider's tap at 12/24, half the
replica's VGS under VB, where the integrator is held, so the pair starts fully
over. An eighth of a unit is fed into the attack diode's node, so the attack
current is taken there first and its tail below the knee hardly reaches R.

A cap on the feed (a PMOS current source of one unit in series with a 2:1 feed
mirror, with two units of steering) was tried as well and dropped: in series,
the cap's own drop in triode took 60 mV of the mirror's gate drive, and nreg
got 16 uA of the 40 uA unit at slow_hot.

After the fix the amplitude at 40 uA is 0.666 V at slow_hot and 0.701 V at
slow_cold.
