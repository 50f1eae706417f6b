# Ripple on the shared mirror gate

The tail node swings at twice the tank frequency, and the 96 um tail device
couples it into its own gate through its gate-drain capacitance. The mirror
gate nbias, which the detector and the buffer copy, carried 21 mV peak to peak
at 2 GHz in steady state (oscillator bench, tt, schematic). At a gm/ID near 8
that is about 17% of current ripple in each copy.

A capacitor on nbias would cut it, but it would also slow the tail's start-up,
because the 50 uA reference would have to charge it. So we filter the copies
instead. The detector and the buffer each take nbias through an rppd of about
11 kohm into a 150 fF cap_cmim (1.6 ns), and their mirrors hang on that node.
The oscillator bench prints both figures.

| Figure | Schematic core | Extracted core |
|---|---|---|
| nbias_ripple_mv (shared gate) | 21.4 | 25.6 |
| copy_ripple_mv (detector's copy) | 1.08 | 1.28 |

Both columns are from `signoff sim signoff/wakeclk.toml oscillator --corner tt
--samples 0`, before and after the core got its layout key.
