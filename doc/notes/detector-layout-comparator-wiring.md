# Detector layout: comparator wiring

The first cut of layout/detector.py passed DRC and LVS but never tripped on its
own extraction (det_large_frac about 0 at slow_hot, against 0.99999 on the
schematic). The comparator did resolve the right way, but out_ref only rose to
0.64 V within a ckdiv half period, short of the sense inverter's threshold.

Two causes were found in the extracted netlist:

| Net | First cut | Cause | Fix |
|---|---|---|---|
| reference | 6.9 fF to ckdiv | the ckdiv riser ran beside the reference riser, so every rising edge kicked reference up just as the comparator sampled | ckdiv rises up the right side, clear of the rows |
| out_hold, out_ref | 18 and 12 fF, 7 fF between them | the tracks were adjacent in three channels, and the comparator's NMOS half, PMOS half and sense inverters were far apart | other tracks keep the two apart, and the three parts are aligned on one column |

With the fix the outputs carry about 10 fF each and the detector trips at
slow_hot (0.989, `signoff run signoff/detector.toml`), 43 ns after EN against
35 ns on the schematic. The schematic's wire estimates were 1 fF on each
output, so we should keep any later change to this corner of the layout short.

A channel track that meets a single via is shorter than the Metal2 minimum
area (M2.d, 0.144 um2). The script lengthens every such track to that area.

## Offset from unequal wiring on the comparator's two sides

With that fix the detector tripped with only 0.10 V a side at tt, fast_cold and
fast_hot, and at every tt mismatch sample (det_small_frac of 1 in the wakeclk
rows), while slow_cold and slow_hot stayed quiet. The waveforms showed hold
settling about 30 mV under reference, as on the schematic, and the StrongARM
then deciding the wrong way on every ckdiv edge. The comparator had picked up
a systematic offset from its wiring. We measured it by adding a DC source in
series with the hold-side gates of the input pair and finding the smallest
value that trips det at 0.10 V a side.

| Net pair or node | First cut | Effect on the trip point |
|---|---|---|
| out_ref to side_ref | 4.24 fF, adjacent Metal3 risers 0.24 um apart for 18 um | side_ref rises first in each evaluation and pulled out_ref up with it |
| hold to out_hold and side_hold | 1.9 and 1.2 fF, the hold riser between their risers | both outputs kick hold upwards while the comparator decides |
| side_hold and side_ref junctions | 1.36 against 0.76 um2 of drain, ABBA in one diffusion | side_hold owns both end strips |

The input pair is very sensitive to this, because its side nodes carry only a
few fF. One extra fF on side_hold moves the trip point by about 8 mV towards
a trip, and one on out_hold by about 4 mV. The first cut tripped with hold
8 mV below reference, against 35 mV on the schematic at tt.

The fix keeps the devices and their sizes:

- The input pair is drawn as two islands, side_hold, tail and side_ref, then
  side_ref, tail and side_hold, so every side net has two end strips and the
  pair is still common-centroid.
- The risers of side_hold, out_hold, out_ref and side_ref are placed in that
  order over the comparator, at least 1.3 um apart (`COMPARATOR_RISERS`).
- The hold riser moves to the right of the comparator, 2 um clear of side_ref,
  so hold no longer runs between the comparator's risers.

The trip point is now hold 23 mV above reference at tt, 17 mV at fast_cold and
14 mV at fast_hot (35, and 28 mV at fast_hot, on the schematic). The rest of
the difference is about 1 fF more on out_hold than on out_ref and 0.4 fF more
on side_hold than on side_ref. Balancing it with longer tracks on the reference
side gave 29 mV at tt but put about 0.7 fF more on out_ref, and det then no
longer tripped at slow_hot, where out_ref only just reaches the sense
inverter's threshold within a ckdiv half period. The first cut's trip at
slow_hot also owed something to the out_ref and side_ref coupling, which
helped out_ref up in exactly that case. Any later change here should be
checked against both detector_quiet at fast_hot and detector_trip at slow_hot.

The cells' Metal5 islands of reference and nbias_f carry text labels, so that
an extraction that names nets from labels keeps the names the benches probe.
