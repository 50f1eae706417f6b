# VB settled three times slower than the divider alone

The gate-bias divider was sized with its own 1.27 pF capacitor in mind, which
gave 4.5 ns with its 3.5 kohm. VB also carries both gate tuning capacitors to
VSS (2 x 1.32 pF at tt) through the gate windings, so about 4 pF sat on the
divider and the time constant was near 15 ns. The tail node followed VB up, and
the tank only started to grow about 30 ns after EN.

The divider is now nine matched rppd units of 1 kohm, two above VB and seven
below, with no capacitor of its own. Its source resistance is about 1.7 kohm,
so the gate capacitors alone give about 4.5 ns, and the divider draws 125 uA
instead of 60 uA. In power-down the top switch opens and VB decays through the
seven lower units in about 20 ns, still four times the ring-down of the tank.
The macro bench now prints vb_settle_ns, the time until VB stays within 5% of
its final value once averaged over a tank period, beside tail_settle_ns.

| Figure | tt before | tt after | slow_hot before | slow_hot after |
|---|---|---|---|---|
| vb_settle_ns | 44.0 | 16.2 | | 20.1 |
| startup_90_ns | 50.8 | 40.8 | 73.2 | 52.1 |
| enable_to_clock_ns | 116 | 106 | 145 | 125 |

All eight figures are from the schematic, by `signoff sim signoff/wakeclk.toml
macro --samples 0` at each corner. The before runs used the design as it was
before this change, and its slow_hot deck did not yet save VB. The after runs
also had the mirror-gate filters of the detector and the buffer, but not the
detector's later arming delay.
