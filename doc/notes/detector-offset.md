# Detector offset under mismatch

The threshold of the detector is about 58 mV between the hold node and the
reference at tt, and the trip sits near 0.15 V a side, so a 0.20 V swing gives
only about 36 mV of overdrive at the comparator. Before this change all eight
mismatch samples at tt passed both detector rows, but the margin was not known.

We first widened the NMOS latch pair from 0.5/0.13 um to 2/0.26 um and the
PMOS regenerative pair from 1 to 2 um. With that, sample 2 of the eight did not
trip at 0.20 V a side (`signoff sim signoff/wakeclk.toml detector --corner tt
--samples 8`, schematic). Averaged over 60 to 100 ns, its hold node sat 18 mV
above the reference at 0.20 V and 16 mV below it at 0.15 V (sample 1: 36 mV
and 1.7 mV). So the followers and the replica shifted its threshold by about
18 mV, and the comparator needed more than the remaining 18 mV. The input pair
(2/0.2 um PMOS) was the larger share, not the latch.

The input pair is now 4/0.4 um, four times the area, with the tail switch and
the resets widened to match. Its larger gates kick the reference harder, so the
reference capacitor went from 96 fF to 216 fF. At fast_hot that made det trip
with 0.10 V a side, because the slower reference was still 20 mV low when the
arming delay ended at about 16 ns. The reference capacitor is now 150 fF (about
4 ns), and the arming capacitor 216 fF, which holds the comparator in reset
for about 29 ns at tt and 23 ns at fast_hot.

After this, both rows pass at every corner and at all eight samples at tt
(rows detector_quiet_mismatch and detector_trip_mismatch). The arming delay at
slow_cold is now about 40 ns, which the macro's start-up covers.
