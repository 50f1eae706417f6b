# Amplitude spread

This file is written by design/sim_report.py from the logs of `make -j6 spread`,
which runs `signoff sim signoff/wakeclk.toml oscillator --corner CORNER --samples 0
--at iref=Nu --at trim_code=CODE` at every locked corner, IREF 40, 50 and 60 uA and
trim codes 0, 32 and 63. Each cell gives the differential tank amplitude over the
steady window and the pair's drain-to-gate peak over the whole run, start-up
included, in volts, as the oscillator bench printed them. The core is simulated
from its extracted layout and the other blocks from their schematics.

Written on 2026-12-25, from the sources of commit 6a0f305 with uncommitted changes.

| Corner | IREF | Code 0 | Code 32 | Code 63 |
|---|---|---|---|---|
| tt | 40 uA | 0.7602 / 1.201 | 0.732 / 1.201 | 0.6956 / 1.201 |
| tt | 50 uA | 0.7903 / 1.276 | 0.7776 / 1.201 | 0.754 / 1.201 |
| tt | 60 uA | 0.8248 / 1.354 | 0.8043 / 1.249 | 0.7922 / 1.201 |
| slow_cold | 40 uA | 0.8031 / 1.111 | 0.722 / 1.081 | 0.6052 / 1.081 |
| slow_cold | 50 uA | 0.8538 / 1.217 | 0.8127 / 1.094 | 0.763 / 1.081 |
| slow_cold | 60 uA | 0.8789 / 1.298 | 0.8589 / 1.178 | 0.8216 / 1.097 |
| slow_hot | 40 uA | 0.7172 / 1.081 | 0.6568 / 1.081 | 0.6004 / 1.081 |
| slow_hot | 50 uA | 0.768 / 1.157 | 0.7251 / 1.081 | 0.6746 / 1.081 |
| slow_hot | 60 uA | 0.7985 / 1.236 | 0.7713 / 1.114 | 0.7296 / 1.081 |
| fast_cold | 40 uA | 0.7758 / 1.321 | 0.7698 / 1.321 | 0.7554 / 1.321 |
| fast_cold | 50 uA | 0.8295 / 1.388 | 0.7933 / 1.321 | 0.7895 / 1.321 |
| fast_cold | 60 uA | 0.9804 / 1.461 | 0.8142 / 1.357 | 0.8085 / 1.321 |
| fast_hot | 40 uA | 0.6648 / 1.32 | 0.6707 / 1.32 | 0.6536 / 1.32 |
| fast_hot | 50 uA | 0.8171 / 1.32 | 0.6907 / 1.32 | 0.6934 / 1.32 |
| fast_hot | 60 uA | 0.9582 / 1.365 | 0.7986 / 1.32 | 0.7192 / 1.32 |

The lowest amplitude is 0.6004 V (slow_hot, 40 uA, code 63), against the tank amplitude's 0.6 V, and the highest drain-to-gate peak 1.461 V (fast_cold, 60 uA, code 0), against 1.5 V.
