# Start-up model and noise bench with the amplitude loop

The start-up model now carries the regulator: the tail is F + R r(t), where r is the steering pair's share of its unit, set by the integrator node, less what the attack pair takes. The model bench measures every loop parameter in block runs at the corner (a DC sweep of the forced integrator node, and a transient with the gates driven by a slow amplitude ramp). Four faults showed up on the way, all on the schematic core (`signoff sim build/helperC/scratch.toml model --corner tt --samples 0`, a scratch configuration that lists the regulator among the cells).

## Floating gates in the steering sweep

The first steering sweep used the macro with its loop broken at the gates, as the AC loop run does. Without the loop-break sources the pair's gates had no DC path, and the sweep read 0.634 mA with R off and 0.895 mA with R on, against 1.576 mA at the operating point. The sweep now runs on the closed macro, since a DC sweep can't oscillate, and reads 0.798 mA and 1.576 mA at tt (fixed share 0.507).

## OTA current with the integrator forced near VDD

The regulation run first forced the integrator node at the steering centre plus four widths (1.16 V at tt), so that R was whole. The OTA's PMOS output then had 40 mV across it and could only sink, so its current stayed between -5.8 and -12.4 uA over the whole ramp and had no zero to give the target. The node is now forced at the steering centre, where the output has headroom and half of R is on. The attack's logistic is fitted on the half that remains, which the bench's tests show recovers its begin and end within 10 mV.

## Tail current that grows with the gate swing

With the gates driven, the tail current rose from 1.475 mA at the foot of the ramp to 1.609 mA before the attack took any, and the R-off level was 0.87 to 0.89 mA against 0.798 mA in the quiet sweep. The growing swing lifts the tail node and the mirrors' drain voltage. Read against the quiet sweep's levels, this looked like R above its whole. The share is now read against the run's own largest current and its R-off level at the top of the ramp.

## A slow release from the attack

In the model's own tests the loop first stalled at 0.487 V against a target of 0.45 V. The attack alone held the envelope there, and the integrator, released from the supply at a rate proportional to the 37 mV error, needed more than a microsecond to reach the steering pair's range. The circuit shares the hazard, which is why its integrator is held at VB rather than VDD until the detector arms. The model holds the integrator at the level it has at the arming time (from the bias run), and the bench runs both start-ups until the model's envelope moves by less than 1% in 20 ns, not until it reaches its final value.

## A dip after the arming that the model does not show

In the clean-clone CI run of 45e02aa the model bench gave no value at
fast_cold: the transistors' start-up, run only as long as the model needed
(about 100 ns), had not settled. Once the detector arms and the integrator is
released, the transistors' amplitude fell from 0.86 V to 0.69 V and came back
to 0.80 V over some 50 ns, while the model settled at once near 0.80 V. Both
start-ups are now run at least 110 ns past the arming, so the transistors'
final amplitude is read after the dip; the model still leaves the dip out,
and its t90 comes before it.

The same run gave no value at fast_cold and fast_hot from the attack fit: the
cycle means of the tail current carry the loop's own ripple there, which broke
the steepest fall into pieces of four cycles, fewer than a fit needs. The
cycle means are now averaged again over four cycles (a divided period).
