# wakeclk datasheet

wakeclk is a clock-source hard macro for IHP SG13G2 (sg13_lv devices). A 1 GHz differential Armstrong LC
oscillator, whose drain and gate tanks are coupled by a transformer, is divided by 4 and gives a microcontroller a
qualified 250 MHz CMOS clock within 300 ns of EN. While EN is low the macro draws at most 2 uA. The tank sets the
frequency untrimmed, and a 6-bit trim code set once at test holds it within about 0.2% of 1.000 GHz.

## How it wakes

```
EN      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
tank    ____.·:|||||||||||||||||||||||||||||||||||||||||||||||||||||||:·.______
det     ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
ckdiv   _______/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_________
READY   ____________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
CLKOUT  ______________________________________/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_____________
            |<- start-up ->|<- 2 sync + 16 ckdiv cycles ->|
            |<--------- EN to first qualified edge, 103 to 131 ns ---------->|
```

1. EN rises. The tail mirror copies IREF 17 times into the pair as its fixed part F, and 17 times more as its
   regulated part R, whose mirror gate the regulator drives; every burst starts with both on. The gate-bias divider
   raises VB. The mirror gate settles in about 12 ns and VB in about 55 ns at slow_cold with 40 uA (macro bench,
   tail_settle_ns and vb_settle_ns).
2. The tank grows from the smallest imbalance (the benches seed it with 1 mV) with a time constant of
   2Q/(w0 (a - 1)), about 2.8 ns at an excess gain a of 2.7, and reaches 90% of its amplitude about 42.5 ns after EN.
3. As the amplitude nears its target, the regulator's fast path (the attack pair, driven from the detector's hold
   node against a tap one twenty-fourth of the replica's VGS above the target) turns R away, and has it away a
   little above the target, so the start does not overshoot into the pair's drain-to-gate limit. The detector is held
   in reset for its arming delay (about 38 ns at tt), and the regulator's integrator is held at "R on" until then;
   once armed, the integrator (an OTA onto 0.25 pF) sets R so that the hold node sits at its target tap, 17/24 of
   the replica's VGS above the replica, and the steady amplitude is about 0.7 to 0.85 V over the corners and the
   IREF range. The detector trips once the gate swing passes about 0.15 V a side. det is a latched level.
4. The qualifier synchronises det to the divided clock in two flops and counts 16 consecutive ckdiv cycles with det
   high. A low det restarts the count.
5. READY rises, and the clock gate passes CLKOUT from the next low phase of ckdiv, so the first pulse is full width.
6. EN low opens the tail and the divider's top switch, resets the regulator's integrator to "R on", and resets the detector, the qualifier, the divider and the
   gate. CLKOUT is low within one divided period (at most 1.0 ns after EN in the runs below).

EN may fall at any time and rise again at once. A burst cut short during start-up or during the count starts again
from the beginning, and READY never rises early.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Supply of every block |
| VSS | ground | 0 V | Ground and substrate |
| EN | input | CMOS | High runs the macro, low is power-down |
| IREF | input | 40 to 60 uA | Reference current sunk by the macro from the user's source |
| CLKOUT | output | CMOS, 250 MHz | Qualified clock, low before READY and in power-down |
| READY | output | CMOS | High while CLKOUT is ungated |
| TRIM5 ... TRIM0 | input | CMOS, static | Frequency trim code, TRIM5 the MSB. 32 (100000) is the untrimmed code; a higher code adds capacitance and lowers the frequency. Change it only while EN is low |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 85 C |
| IREF | 40 to 60 uA |
| CLKOUT and READY load | a kit sg13g2_buf_4 input and 50 fF of wire (the benches' load) |
| EN during power-up | low until VDD is within its range |

Every binding row holds at IREF 50 uA (the sign-off run below) and at 60 uA, where the IREF range rerun measured it.
At 40 uA the tank amplitude misses its 0.6 V at slow_cold (0.506 V) and slow_hot (0.523 V), and start-up to 90%
takes 60.2 and 64.4 ns there, over the 60 ns that the stretch row sets at tt. These IREF figures are
from `make -j6 iref-range` with the trim bank at code 32, recorded in doc/iref-range.md, with the core extracted. In
that rerun the power-down bench gave no value at slow_cold and slow_hot at 40 and at 60 uA: READY never rose within
its 3 us window, because under a 1 ns step ceiling the integration damped the tank's seed. With a 50 ps ceiling the
same four runs gave 0.0063 uA at slow_cold and 0.019 uA at slow_hot (doc/notes/powerdown-bench-slow-start.md). The sign-off run judges power-down current at fast_hot only.
At 60 uA and fast_cold the running drain-to-gate peak is already 1.454 V at code 32; code 0 at 60 uA was not run.

The macro has no power-on reset. EN low resets the qualifier, the clock-gate latch, the divider and the detector's
latch, and precharges the detector's arming capacitor, so EN must be held low while VDD ramps. With EN low through a
1 us ramp, the first qualified edge came 113 ns after EN at tt (row powerup_enable_to_clock, run of 83d530e). One run with EN high
through the ramp qualified early, with VDD at 0.88 V and the tank at 88% of its amplitude (doc/notes/power-up-with-en-high.md).

## Electrical characteristics

Figures are the worst over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) unless a corner is
named, with the trim code at 32, the untrimmed code. The source says which netlist made each one. "Extracted" means
the drawn core from its layout extraction, with the tank, the trim bank, the detector and the buffer as schematics
with estimated wire loads and the qualifier cosimulated from its RTL. Transistor figures are from the clean-clone
sign-off run of signoff/wakeclk.toml (`bash .ci/run`) of commit 83d530e (signoff 1.6c, 2026-12-25), unless a row
or a section names another run.

| Parameter | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Oscillation frequency, untrimmed (code 32) | 0.952 GHz (slow_hot) | 0.995 GHz | 1.043 GHz (fast_cold) | 0.85 to 1.15 GHz | extracted |
| Oscillation frequency, trimmed at 27 C and 1.2 V | 0.9994 GHz (slow_hot) | 0.9995 GHz | 1.0015 GHz (fast_cold) | | extracted |
| Differential tank amplitude, peak | 0.645 V (slow_cold) | 0.811 V | | at least 0.6 V at slow | extracted |
| Peak drain-to-gate voltage | | | 1.321 V (fast_cold) | at most 1.5 V | extracted |
| Same, running, at code 32 and code 0 | | | 1.284 and 1.463 V (fast_cold) | at most 1.5 V (project) | extracted |
| Common-mode loop gain, worst VB termination | | 0.052 | 0.064 (fast_cold) | at most 0.5 | extracted |
| EN to first qualified CLKOUT edge | 103.4 ns (fast_hot) | 112.6 ns | 130.5 ns (slow_cold) | at most 300 ns | extracted |
| Same, 8 mismatch samples at tt | 112.6 ns | | 119.6 ns | at most 300 ns | extracted |
| CLKOUT duty cycle | 49.74% (slow_cold) | 49.99% | 50.29% (fast_hot) | 45 to 55% | extracted |
| CLKOUT period over tank period | 4.000 | 4.000 | 4.000 | 3.99 to 4.01 | extracted |
| Start-up to 90% amplitude | | 42.5 ns | 57.0 ns (slow_hot) | at most 60 ns at tt (stretch) | extracted |
| Power-down current | | | 1.078 uA (fast_hot) | at most 2 uA | extracted |
| Active power, clock running | | 2.13 mW | | at most 7 mW | extracted |
| Phase noise at 1 MHz, every term | | -127.4 dBc/Hz | | at most -118 dBc/Hz (stretch) | model estimate |
| Start-up time, model against transistors | 0.6% (fast_hot) | 3.6% | 6.4% (slow_cold) | at most 15% | model and extracted |
| Core area | | 1652 um2 | | | layout |

The trimmed row is the trim_search bench's: the code kept at each process at 27 C and 1.2 V, run at the corner's own
supply and temperature (section Frequency trim). The power-down current was 0.362 uA before the trim bank came in;
the difference is the leakage of the bank's switches and kit cells at fast_hot, since nothing in the bank conducts
with EN low.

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

## Frequency trim

A 6-bit switched-capacitor bank sits on the tank: each bit switches equal
sections on the drain and the gate resonators, each split between capacitors
to VSS and capacitors across the pair, through NMOS switches whose off nodes
are held at VDD/2. Kit inverters buffer the pins, which draw no static current;
with EN low the bank draws nothing. Untrimmed (code 32) the frequency spreads
with the process, almost all of it from cap_cmim's corner, while supply and
temperature move it by well under 0.5%. One trim at 27 C and 1.2 V therefore
holds the frequency over the whole operating range.

![Trim curve at the five corners](trim_curve.png)

The curves are the trim_curve bench's at the five corners, from the AC runs of
the loaded tank with the core extracted, in the clean-clone sign-off run of
commit db4dcf2 (`make trim-plot` on that run's folder). They show the tank's
small-signal resonance; the running frequency lies about 0.35 to 0.40% above it
(trim_model_error_pct below). The cold and hot curves of each process lie on top of
each other: temperature moves the resonance by far less than a step.

### Production procedure

The tester runs this once a die, at wafer or final test:

1. Hold the die at 27 C and VDD at 1.2 V, sink IREF at 50 uA and load CLKOUT
   as in the operating conditions.
2. With EN low, write code 32 (TRIM5 high, the rest low). Raise EN and wait for
   READY, which rises within 300 ns.
3. Count the rising edges of CLKOUT against the tester's own reference for a
   gate time of 10 us: 2,500 cycles at 250 MHz, so one count is 0.04%.
4. Successive approximation from the MSB, the code k starting at 0: for each
   bit from TRIM5 down to TRIM0, set the bit (k plus the bit), write the code
   with EN low, raise EN, wait for READY and count. Keep the bit if the count
   gives 250.0 MHz or more, clear it otherwise. The first of these
   measurements is code 32, the count of step 3.
5. The search ends at k, the largest code still at or above 250.0 MHz. Measure
   k + 1 the same way and keep whichever of k and k + 1 is closer to
   250.0 MHz. If the two do not bracket 250.0 MHz (both above or both below,
   which a monotonic bank only gives through a counting error or at a code
   end), measure one code further in the direction of 250.0 MHz and keep the
   closest of the three.
6. Store the kept code in the microcontroller's non-volatile trim word. The
   firmware writes it to TRIM5 ... TRIM0 before every EN.

That is seven measurements, eight at most, of 10 us each with READY in under
0.3 us and EN low for 20 ns between them (the gap that the restart bench
qualifies through): under 100 us a die. The kept code
lies within half of its local step plus the counter's 0.04% of 250.0 MHz.

### Trimmed frequency at each corner

The trim_search bench runs the procedure at each corner's process, 1.2 V and
27 C: the search on the trim curve (scaled by a transistor run at code 32, the
tester's first measurement), then transistor transients of the whole macro at
k and k + 1 (and one code further where they do not bracket 1.000 GHz), and
one more at the kept code and the corner's own supply and temperature. The
slow and fast corners share their process, so they trim to the same code.
Tank frequency, with the core extracted, from the clean-clone sign-off run of
commit db4dcf2:

| Corner | Untrimmed, code 32 | Code kept (k) | Trimmed error at 1.2 V, 27 C | At the corner's supply and temperature | Drift | Tank amplitude at the kept code |
|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 0.995 GHz | 30 (29) | -0.049% | 0.99951 GHz | 0.000% | 0.829 V |
| slow_cold (1.08 V, -40 C) | 0.953 GHz | 14 (13) | +0.037% | 1.00003 GHz | -0.034% | 0.742 V |
| slow_hot (1.08 V, 85 C) | 0.952 GHz | 14 (13) | +0.037% | 0.99937 GHz | -0.100% | 0.751 V |
| fast_cold (1.32 V, -40 C) | 1.043 GHz | 50 (50) | +0.104% | 1.00153 GHz | +0.050% | 0.904 V |
| fast_hot (1.32 V, 85 C) | 1.042 GHz | 50 (50) | +0.104% | 1.00084 GHz | -0.020% | 0.885 V |

The limits are the project's own: trimmed error within 0.25% (about half of
the largest step allowed plus the counter's 0.04%), drift within 0.5%, and a tank
amplitude of at least 0.6 V. Over the five corners the trimmed frequency lies
within 0.999 to 1.002 GHz, against 0.952 to 1.043 GHz untrimmed. At slow the search
needed its extra step (status "stepped"): codes 13 and 14 both ran above
1.000 GHz. The transistors run 0.38 to 0.40% above the AC curve at the kept
code (trim_model_error_pct), which is why the search scales the curve by the
code-32 transient. The bench took 343 to 579 s of CPU time a corner.

The curve's other figures from the same run: the largest step is 0.29 to
0.33%, the curve is monotonic at every corner, the common-mode loop gain at
codes 0 and 63 is at most 0.079 (slow_cold), and the whole bank's Q at code 32
and 1 GHz is at least 150 (slow_hot).

### TRIM while EN is high

The bank's switches follow the pins at once, so a change of TRIM while EN is
high moves the tank's frequency within a few cycles, and CLKOUT with it. The
qualifier does not count again, so READY stays high through the change. A
newly opened switch leaves its off nodes to settle to VDD/2 through their bias
resistors, and a change of the MSB alone moves the frequency by about 8%. These
statements are from the circuit; no bench changes TRIM while the macro runs.
Change TRIM only while EN is low.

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

The estimate sums every source that the noise bench estimates: the pair's
flicker noise (equation 20), the pair's and the tank's thermal noise
(equation 21), which together give equation 22, and the tail's noise near
2 f0, which the seed's expressions leave out because they assume a noiseless
bias. Each term at 1 MHz, at tt:

| Term | At 1 MHz |
|---|---|
| Pair flicker, equation 20 | -136.1 dBc/Hz |
| Pair and tank thermal, equation 21 | -130.4 dBc/Hz |
| Equation 22, the two above | -129.4 dBc/Hz |
| Tail near 2 f0 | -131.7 dBc/Hz |
| Estimate, every term | -127.4 dBc/Hz |

These are from the noise bench at tt in the clean-clone sign-off run of commit
db4dcf2 (`bash .ci/run`), with the core extracted and the trim bank at
code 32; the 1/f^3 corner is 247 kHz and the excess gain 2.71.

Equation 21 is evaluated on the seed's single-ended equivalent (its Figure 3:
V_tank = V_1 / n, R_T = R_1 + R_2 and C_p of one side), not on the whole
macro. That circuit holds half of the oscillator's stored energy, while in the
macro the noise of both halves adds to the whole energy, so for the whole macro
the thermal term would lie about 3 dB lower. The design review records a
second method, run outside the project, that lies 3 to 4 dB below this term.
The figure here is therefore conservative in its thermal term; a second method
of the project's own is later work.

The estimate is flat against the excess gain, which the noise bench sweeps on
the model at tt:

| Excess gain a | 1/f^3 corner | Flicker term at 1 MHz | Estimate at 1 MHz |
|---|---|---|---|
| 2.0 | 220 kHz | -136.6 dBc/Hz | -127.44 dBc/Hz |
| 3.0 | 257 kHz | -135.9 dBc/Hz | -127.35 dBc/Hz |
| 4.0 | 289 kHz | -135.4 dBc/Hz | -127.28 dBc/Hz |

## Layout

![Core layout](core_layout.png)

The core (pair, tail mirror with its fixed and regulated parts, switches and gate-bias divider) measures 69.3 by 23.8 um. The pair is common-centroid
with dummies, the tail's fixed and regulated parts alternate finger by finger about the axis with both references at the centre, and the tank's nets leave on Metal5 at the
top edge. The transformer, the tuning capacitors and the trim bank lie outside the core and are not drawn yet; the bank is a schematic with its wire loads estimated in the top level.
