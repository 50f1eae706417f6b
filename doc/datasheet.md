# wakeclk datasheet

wakeclk is a clock-source hard macro for IHP SG13G2 (sg13_lv devices). A 1 GHz differential Armstrong LC
oscillator, whose drain and gate tanks are coupled by a transformer, is divided by 4 and gives a microcontroller a
qualified 250 MHz CMOS clock within 300 ns of EN. While EN is low the macro draws at most 2 uA. The tank sets the
frequency untrimmed.

## How it wakes

```
EN      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
tank    ____.·:|||||||||||||||||||||||||||||||||||||||||||||||||||||||:·.______
det     ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
ckdiv   _______/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_________
READY   ____________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
CLKOUT  ______________________________________/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_____________
            |<- start-up ->|<- 2 sync + 16 ckdiv cycles ->|
            |<--------- EN to first qualified edge, 102 to 130 ns ---------->|
```

1. EN rises. The tail mirror copies IREF 24 times into the pair, and the gate-bias divider raises VB. The mirror
   gate settles in about 8 ns and VB in about 16 ns at tt.
2. The tank grows from the smallest imbalance (the benches seed it with 1 mV) with a time constant of
   2Q/(w0 (a - 1)), about 2.7 ns at an excess gain a of 2.8, and reaches 90% of its amplitude about 41 ns after EN.
3. The detector is held in reset for its arming delay (about 29 ns at tt), then trips once the gate swing passes
   about 0.15 V a side. det is a latched level.
4. The qualifier synchronises det to the divided clock in two flops and counts 16 consecutive ckdiv cycles with det
   high. A low det restarts the count.
5. READY rises, and the clock gate passes CLKOUT from the next low phase of ckdiv, so the first pulse is full width.
6. EN low opens the tail and the divider's top switch and resets the detector, the qualifier, the divider and the
   gate. CLKOUT is low within one divided period (at most 1.0 ns after EN in the runs below).

EN may fall at any time and rise again at once. A burst cut short during start-up or during the count starts again
from the beginning, and READY never rises early.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Supply of every block |
| VSS | ground | 0 V | Ground and substrate |
| EN | input | CMOS | High runs the macro, low is power-down |
| IREF | input | 50 to 60 uA | Reference current sunk by the macro from the user's source |
| CLKOUT | output | CMOS, 250 MHz | Qualified clock, low before READY and in power-down |
| READY | output | CMOS | High while CLKOUT is ungated |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 85 C |
| IREF | 50 to 60 uA |
| CLKOUT and READY load | a kit sg13g2_buf_4 input and 50 fF of wire (the benches' load) |
| EN during power-up | low until VDD is within its range |

Every binding row holds at IREF 50 uA (the sign-off run below) and at 60 uA. At 40 uA the tank amplitude misses
its 0.6 V at slow_cold (0.533 V) and slow_hot (0.551 V), and the power-down bench gives no value at those corners,
because READY never rises within its window. These IREF figures are from `make -j6 iref-range`, recorded in
doc/iref-range.md, with the core extracted.

The macro has no power-on reset. EN low resets the qualifier, the clock-gate latch, the divider and the detector's
latch, and precharges the detector's arming capacitor, so EN must be held low while VDD ramps. With EN low through a
1 us ramp, the first qualified edge came 114 ns after EN at tt (row powerup_enable_to_clock). One run with EN high
through the ramp qualified early, with VDD at 0.88 V and the tank at 88% of its amplitude (doc/notes/power-up-with-en-high.md).

## Electrical characteristics

Figures are the worst over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) unless a corner is
named. The source says which netlist made each one. "Extracted" means the drawn core from its layout extraction, with
the tank, the detector and the buffer as schematics with estimated wire loads and the qualifier cosimulated from its
RTL. Transistor figures are from the clean-clone sign-off run of signoff/wakeclk.toml (`bash .ci/run`) of commit
63fedac (signoff 1.6c, 2026-12-24), unless a row names another run.

| Parameter | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Oscillation frequency | 0.953 GHz (slow_hot) | 0.998 GHz | 1.050 GHz (fast_cold) | 0.85 to 1.15 GHz | extracted |
| Differential tank amplitude, peak | 0.679 V (slow_cold) | 0.847 V | | at least 0.6 V at slow | extracted |
| Peak drain-to-gate voltage | | | 1.321 V (fast_cold) | at most 1.5 V | extracted |
| Common-mode loop gain, worst VB termination | | 0.074 | 0.090 (fast_cold) | at most 0.5 | extracted |
| EN to first qualified CLKOUT edge | 102.7 ns | | 130.3 ns (slow_cold) | at most 300 ns | extracted |
| Same, 8 mismatch samples at tt | 111.1 ns | | 122.2 ns | at most 300 ns | extracted |
| CLKOUT duty cycle | 49.61% (mismatch) | | 50.28% (mismatch) | 45 to 55% | extracted |
| CLKOUT period over tank period | 4.000 | 4.000 | 4.000 | 3.99 to 4.01 | extracted |
| Start-up to 90% amplitude | | 40.8 ns | | at most 60 ns (stretch) | extracted |
| Power-down current | | | 0.362 uA (fast_hot) | at most 2 uA | extracted |
| Active power, clock running | | 2.11 mW | | at most 7 mW | extracted |
| Phase noise at 1 MHz | | -129.8 dBc/Hz | | at most -118 dBc/Hz (stretch) | model estimate |
| Start-up time, model against transistors | | 2.4% | 3.8% (slow_cold) | at most 15% | model and extracted |
| Core area | | 1129 um2 | | | layout |

The common-mode loop gain is the worst over VB, the gate windings' centre tap, terminated with 10 fF to 100 pF. The
worst case at every corner has VB shorted.

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench takes the
pair's operating point, its drain noise from .noise, the loaded tank from an AC run and the swing from a transient,
and evaluates the expressions of Phase noise analysis in CMOS differential Armstrong oscillator topology, Section 2
(`signoff sim signoff/wakeclk.toml noise --corner tt` in `make plots`). The start-up model's figures are from
`signoff sim signoff/wakeclk.toml model` at tt, slow_cold, slow_hot and fast_hot.

The qualifier's self-checking bench runs 7723 checks with no failure at both divided periods, its reset test finds no
unknown output in 188 samples, and the stock OpenROAD flow routes it with no violation, with +0.227 ns of setup and
+0.070 ns of hold slack over its slow and fast corners with a 5% derate (`signoff sim` of the logic and flow benches).

## Start-up

![Start-up envelope, model against transistors](startup_envelope.png)

The Verilog-A model (model/startup.va) integrates dA/dt = (w0/2Q)(a(t) - 1)A from the seed, with a(t) following
the bias after EN through two poles fitted to a transient of the core, and a smooth limiter at the amplitude that the
tail current and the tank resistance set. Its parameters come from block runs at the same corner. It gives the
start-up time within 4% of the transistors, but it reads the final amplitude 12 to 19% low at every corner, because
the limiter takes the tail's dc current while the oscillating pair draws a little more.

Start-up time to 90% amplitude on the model at typical process (`make sweep-startup`):

| VDD | -40 C | 27 C | 85 C |
|---|---|---|---|
| 1.08 V | 39.9 ns | 41.4 ns | 43.4 ns |
| 1.20 V | 37.9 ns | 39.4 ns | 41.4 ns |
| 1.32 V | 36.9 ns | 38.4 ns | 40.4 ns |

## Phase noise

![Phase-noise estimate against offset](phase_noise.png)

The estimate is flat against the excess gain, which the noise bench sweeps on the model at tt:

| Excess gain a | 1/f^3 corner | Flicker term at 1 MHz | Total at 1 MHz |
|---|---|---|---|
| 2.0 | 209 kHz | -137.1 dBc/Hz | -129.95 dBc/Hz |
| 3.0 | 245 kHz | -136.4 dBc/Hz | -129.81 dBc/Hz |
| 4.0 | 276 kHz | -135.9 dBc/Hz | -129.69 dBc/Hz |

## Layout

![Core layout](core_layout.png)

The core (pair, tail mirror, switches and gate-bias divider) measures 49.7 by 22.7 um. The pair is common-centroid
with dummies, the mirror's reference sits at the centre of the tail array, and the tank's nets leave on Metal5 at the
top edge. The transformer and the tuning capacitors lie outside the core and are not drawn yet.
