# Replica current density

In the first cut the replica sink was a single 1.2 um device and the offset current was fed from a 0.4 um device, while the bleed was 0.8 um. These widths scale differently from the 2 um fingers of the reference device, and the replica carried the difference of two of these currents. At slow_cold with no swing the hold node sat 9 mV above the replica, which used up most of the offset.

Every mirror is now built from repeated 0.4 um by 0.5 um units, and the mirrored offset current was later removed altogether. The divider current still returns through the replica, so the replica runs about 20% below the density of each hold follower and sits about 6 mV above the hold node with no swing at tt. That error is on the safe side and is part of the measured trip amplitude.
