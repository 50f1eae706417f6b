# The running drain-to-gate peak at code 0 passed 1.5 V at fast_cold

Code 0 takes the whole bank out, so the tank runs at its highest frequency and
impedance, and at fast_cold, 1.32 V, its amplitude is the largest that any
code gives. With the first bank, which spanned 1.152 GHz (code 0) to 0.970 GHz
(code 63) at fast_cold, the oscillator bench at code 0 gave a tank amplitude
of 1.194 V and a running drain-to-gate peak of 1.509 V against the project's
1.5 V (`signoff sim signoff/wakeclk.toml oscillator --corner fast_cold
--samples 0`, core extracted; the run also gives the code-0 row).

## Cause

The pair's drain swings about VDD and its gate about VB, in anti-phase, so the
peak is about VDD - VB plus the two half swings. Both the amplitude and the
gate bias set it.

## Attempts

1. VB at 8/9 of VDD in place of 7/9 (one divider unit moved below VB, layout
   and schematic). With the schematic core the code-0 peak fell from 1.510 V
   to 1.374 V at fast_cold, and the tank amplitude at slow_cold rose from
   0.651 V to 0.682 V with 0.11 V more on the tail node, as the design
   review's G5 expected. But the detector, whose replica and hold followers sit
   on VB, no longer tripped: detector_trip missed at tt and slow_cold on the
   detector bench with its VB source at 8/9 of VDD. Not kept.
2. VB at 9/11 of VDD on the detector bench: detector_trip missed at
   slow_cold. Not built further.
3. VB at 0.8 VDD (ten units, two above VB; layout and schematic): the code-0
   peak was 1.480 V at fast_cold with the core extracted, and the amplitude at
   slow_cold 0.662 V. The detector bench tripped at tt, slow_cold, fast_cold
   and fast_hot but not at slow_hot. Not kept; VB stays at 7/9 of VDD, and
   the detector's range of VB is recorded here for later work.
4. A bank with a narrower top: the bank's capacitors and switches scaled to
   0.905 of their area and width and the fixed tuning grown to keep code 63
   where it was, so code 0 falls from 1.152 to 1.129 GHz at fast_cold while
   code 63 stays at 0.970 GHz. Slow dies trim toward code 0 and still find
   1.039 GHz there at slow_hot, above the 1.02 GHz that the range row asks.
   The code-0 peak is 1.463 V at fast_cold with the core extracted (tank
   amplitude 1.154 V). Kept.

The cost of attempt 4 is frequency at code 32: the untrimmed tt frequency
falls by about 1%, and the lower tank impedance at slow lowers the amplitude
at code 32 there (figures in the datasheet, from the sign-off run).
