# No clock at slow_hot with IREF 40 uA at the kept code

With IREF at 40 uA, the slow process's kept code 14 and the slow_hot corner,
the macro gave no READY and no CLKOUT edge at all. The whole-macro bench ran
600 ns with READY low (`signoff sim signoff/wakeclk.toml macro --corner
slow_hot --at iref=40u --at trim_code=14`, on 663ff09). At code 32 the same
case qualified late, and some mismatch samples never qualified.

## Cause

The comparator decided the right way but too slowly. From the waveforms of
that run, the hold node sat at 0.657 V and the reference at 0.518 V. In each
ckdiv high phase (about 2 ns with the tank trimmed to 1.0 GHz), out_ref rose
only to 0.71 V before the reset cleared it, so set_b dipped for a fraction of
a ns and the set-reset latch never flipped.

The StrongARM's PMOS input pair (4/0.4 um) had very little overdrive. At
40 uA the followers and the replica carry less current, so hold and the
reference sit higher, and at ss, 1.08 V and 85 C that leaves only 0.42 to
0.56 V of source-to-gate voltage. A DC run of one 4/0.4 um device at 0.56 V
gave 12.6 uA there.

The detector bench did not show this. It ran at 50 uA only and had no
figure for how long a decision takes.

## Fix

We kept the structure (followers onto the hold node, the replica divider and
a PMOS StrongARM) and made the comparator faster.

| Device | Before | After |
|---|---|---|
| Input pair, xmih and xmir | 4/0.4 um | 12/0.2 um, fingers of 3 um |
| Tail, xmt | 4/0.13 um | 8/0.13 um |
| Clock gate, xclock | sg13g2_nand2_1 | sg13g2_nand2_2 |

A 12/0.2 um device carries 3.8 to 4.6 times the current of 4/0.4 um over
those 0.42 to 0.56 V (58 against 12.6 uA at 0.56 V) and has 1.5 times the
gate area, so the offset does not grow. We
first chose sizes on the schematic with the drawn comparator's wiring added
as capacitors (8.7 and 7.6 fF on the outputs, about 7 fF on each side node).
For a gate sine of 0.20 V a side at slow_hot and 40 uA, the decision time
(ckdiv rising to set_b falling) was:

| Comparator | Decision |
|---|---|
| Before | none within the phase |
| Pair 8/0.2 um | 1.62 ns |
| Pair 8/0.2 um, tail 8 um | 1.49 ns |
| Pair 8/0.2 um, tail 8 um, nand2_2 | 1.39 ns |
| Pair 12/0.2 um, tail 8 um | 1.34 ns |
| Pair 12/0.2 um, tail 8 um, nand2_2 | 1.24 ns |

layout/detector.py draws the pair as two islands of four 3 um fingers
(hold, reference, reference, hold, then reference, hold, hold, reference), so
each side net still owns two end strips. The latch half, the risers and the
sense inverters moved right by 2.14 um to stay in line with the pair. The
comparator's nets now carry labels, so the detector bench can probe set_b on
the extraction. The block grew to 27.65 by 69.45 um.

## Checks

The detector bench now takes IREF as a parameter and prints decide_ns, the
decision time of the evaluation that starts at 162 ns. Two rows use it at
every corner with 40 uA, detector_trip_iref_low and detector_decision (at
most 1.5 ns). With the old comparator and the same labels, these gave no trip
at slow_hot and decision times of 2.10 ns at slow_hot and 1.85 ns at
slow_cold. With the new one, det trips at every corner and the slowest
decision is 1.05 ns at slow_hot (`signoff sim signoff/wakeclk.toml detector
--at iref=40u`, extracted detector).

On the extracted detector, the trip point is now nearer the intended 0.15 V a
side. It lies between 0.14 and 0.16 V at tt and fast_hot, against 0.12 to
0.14 V before, and between 0.16 and 0.18 V at slow_hot, as before.

In the whole macro with both blocks extracted, the failing case now qualifies
139.2 ns after EN. The same case at slow_cold takes 151.1 ns. At slow_hot,
40 uA and code 32, all eight mismatch samples qualify within 138 to 149 ns,
and code 63 takes 156.7 ns. The row enable_to_clock_kept_code_iref_low holds
the failing case.

## Two failures on the way

| Failure | Cause | Fix |
|---|---|---|
| DRC M2.d (Metal2 area) at two via pads in the row of gates, after the pair's row grew by 1 um | The pin points of the kit cells sit on half the 5 nm grid (1.6675 um and 0.4675 um), so a 0.38 um pad at such a point was snapped to 0.375 um on one side, 0.1425 um2 against 0.144 | The stub points are snapped to the grid before their pads are drawn |
| In the clean-clone CI run of d36e2b4 the fault detector_inputs_swapped was caught only because every detector run was voided | With the inputs swapped set_b never falls, the measure `decided` found nothing, and decide_ns rests on it, so signoff voided the run | The bench lists `decided` in may_fail, so its fallback of the whole ckdiv period stands; the fault then fails detector_trip (0.0011) and detector_decision (3.87 ns) with values |
