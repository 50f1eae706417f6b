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
            |<--------- EN to first qualified edge, 108 to 143 ns ---------->|
```

1. EN rises. The tail mirror copies IREF 17 times into the pair as its fixed part F, and 17 times more as its
   regulated part R, whose mirror gate the regulator drives; every burst starts with both on. The gate-bias divider
   raises VB. The mirror gate settles in about 12 ns and VB in about 30 ns at slow_cold with 40 uA (macro bench,
   tail_settle_ns and vb_settle_ns).
2. The tank grows from the smallest imbalance (the benches seed it with 1 mV) with a time constant of
   2Q/(w0 (a - 1)), about 2 ns at the start's excess gain a of 3.4 (F + R), and reaches 90% of its amplitude about 36 ns after EN at tt.
3. As the amplitude nears its target, the regulator's fast path (the attack pair, driven from the detector's hold
   node against a tap two twenty-fourths of the replica's VGS above the target) turns R away, and has it away a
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

### Amplitude regulation

The tail is a fixed part F of 17 units of IREF and a regulated part R of 17 more. Each burst starts with both on, so
the excess gain at start is 3.37 at tt, against 2.67 in steady state, where the loop leaves about 1.14 mA of the
1.7 mA (noise bench, tt, run of d36e2b4). Two paths set R. The attack pair compares the detector's hold node with a tap
at 19/24 of the replica's VGS and cuts R within a few ns as the amplitude passes the target, which bounds the start-up
overshoot. The integrator, an OTA of DC gain near 50 onto 0.25 pF, is held at "R on" until the detector arms and then
moves R until the hold node sits at the target tap, 17/24 of the replica's VGS above the replica; its crossover is
about 12.6 MHz at tt. Because the taps are shares of the followers' VGS, the regulated amplitude tracks the detector's
own measure over process and temperature, from about 0.69 V at fast_hot to 0.79 V at fast_cold and 0.81 V at
slow_cold with 50 uA. Where the fixed part alone gives more than the target (fast_cold with 60 uA and code 0) R stays away and the
amplitude is F's; where F + R gives less (slow_hot with 40 uA) R stays whole.

The loop's response to a small step of IREF (50 to 55 uA) in steady state has an overshoot of 0.1 to 12.6% at tt,
slow_cold, slow_hot and fast_hot. It rings for 2.8 to 3.5 of its time constants (4.1 to 4.8 ns) at slow_cold,
slow_hot and fast_hot, and for 5.93 at tt, over the 5 that the row allows (clean-clone CI run of d36e2b4). At fast_cold the attack path holds the
amplitude with the integrator at the top of its range and settles into a 67 MHz ripple of about 20 mV peak to peak
(2.5% of the amplitude), so the step's response has no value there; the two stability rows are open
(signoff/pending, doc/notes/regulation-loop-stability.md).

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

Every binding row holds at IREF 50 uA (the sign-off run below), and the amplitude regulation holds the rows that IREF
moves over 40 to 60 uA. In the clean-clone CI run of d36e2b4, with the core and the detector extracted, the tank
amplitude at 40 uA is 0.714 V at slow_cold and 0.655 V at slow_hot (at least 0.6 V), and at 50 uA 0.809 and 0.722 V
(at least 0.69 V, 15% over the locked row). EN to the first qualified edge with 40 uA is 153.1 ns at slow_cold with
code 32, and 139.2 ns at slow_hot with code 14, the code that the trim keeps on a slow die (at most 300 ns). From 40 to
60 uA in steady state the amplitude at fast_cold rises 5.5% (at most 10%, a row at fast_cold only), while at
slow_cold, slow_hot and fast_hot it rises more than 10%. At fast_cold with 60 uA and the wrong code 0 the
drain-to-gate peak over the whole run is 1.451 V (at most 1.5 V), in the start-up's overshoot. Before the regulation the same 40 uA cases gave 0.506 and 0.523 V, and 60 uA with code 0 drove the pair to
1.651 V. The spread of the amplitude over the five corners, 40, 50 and 60 uA and codes 0, 32 and 63 is recorded in
doc/amplitude-spread.md (`make spread`, the oscillator bench of 6a0f305, extracted core). Its lowest amplitude is
0.600 V at slow_hot with 40 uA and code 63, and its highest drain-to-gate peak 1.461 V at fast_cold with 60 uA and
code 0. With 50 uA, code 63 gives 0.675 V at slow_hot, under the 0.69 V that the margin row asks at code 32.

Codes 0 and 63 are wrong codes for most dies and do no harm. Code 0 has the least capacitance and the highest tank
impedance; at fast_cold with 60 uA the fixed part alone (17 units) sets 0.977 V of amplitude there with R turned away,
and the bank's switches see at most 1.329 V across any terminal pair. Code 63, which an erased trim word reads, has the
lowest impedance; at slow_hot with 40 uA the macro still starts and qualifies, 156.7 ns from EN to the first edge.

The power-down bench gives a value at every corner with its 50 ps step ceiling (doc/notes/powerdown-bench-slow-start.md);
the sign-off run judges power-down current at fast_hot only.

The macro has no power-on reset. EN low resets the qualifier, the clock-gate latch, the divider and the detector's
latch, and precharges the detector's arming capacitor, so EN must be held low while VDD ramps. With EN low through a
1 us ramp, the first qualified edge came 121 ns after EN at tt (row powerup_enable_to_clock, run of d36e2b4). One run with EN high
through the ramp qualified early, with VDD at 0.88 V and the tank at 88% of its amplitude (doc/notes/power-up-with-en-high.md).

## Electrical characteristics

Figures are the worst over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) unless a corner is
named, with the trim code at 32, the untrimmed code. The source says which netlist made each one. "Extracted" means
the drawn core and detector from their layout extractions, with the tank, the trim bank, the regulator and the buffer
as schematics with estimated wire loads and the qualifier cosimulated from its RTL. Transistor figures are from the
clean-clone sign-off run of signoff/wakeclk.toml (`bash .ci/run`) of commit d36e2b4 (signoff 1.6c, 2026-12-26),
unless a row or a section names another run.

| Parameter | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Oscillation frequency, untrimmed (code 32) | 0.950 GHz (slow_hot) | 0.993 GHz | 1.041 GHz (fast_cold) | 0.85 to 1.15 GHz | extracted |
| Oscillation frequency, trimmed at 27 C and 1.2 V | 0.9979 GHz (slow_hot) | 1.0009 GHz | 1.0009 GHz (tt) | | extracted |
| Differential tank amplitude, peak | 0.691 V (fast_hot) | 0.777 V | 0.809 V (slow_cold) | at least 0.6 V | extracted |
| Same, IREF 40 uA, at slow | 0.655 V (slow_hot) | | 0.714 V (slow_cold) | at least 0.6 V (project) | extracted |
| Same, IREF 50 uA, at slow | 0.722 V (slow_hot) | | 0.809 V (slow_cold) | at least 0.69 V (project) | extracted |
| Amplitude change, IREF 40 to 60 uA in steady state | | | 5.5%, fast_cold only; over 10% at slow_cold, slow_hot and fast_hot | within 10% at fast_cold (project) | extracted |
| Peak drain-to-gate voltage | | | 1.321 V (fast_cold) | at most 1.5 V | extracted |
| Same, running, at code 32 (50 uA) and code 0 (60 uA) | | | 1.102 and 1.278 V (fast_cold) | at most 1.5 V (project) | extracted |
| Same, whole run, IREF 60 uA, code 0 | | | 1.451 V (fast_cold) | at most 1.5 V (project) | extracted |
| Common-mode loop gain, worst VB termination | | 0.072 | 0.092 (slow_cold) | at most 0.5 | extracted |
| EN to first qualified CLKOUT edge | 108.0 ns (fast_cold) | 120.6 ns | 142.5 ns (slow_cold) | at most 300 ns | extracted |
| Same, IREF 40 uA | | | 153.1 ns (slow_cold) | at most 300 ns (project) | extracted |
| Same, IREF 40 uA, kept code 14 | | | 139.2 ns (slow_hot) | at most 300 ns (project) | extracted |
| Same, IREF 40 uA, code 63 | | | 156.7 ns (slow_hot) | at most 300 ns (project) | extracted |
| Same, 8 mismatch samples at tt | 116.6 ns | | 122.6 ns | at most 300 ns | extracted |
| CLKOUT duty cycle | 49.57% (slow_cold) | 49.87% | 50.22% (fast_hot) | 45 to 55% | extracted |
| CLKOUT period over tank period | 4.000 | 4.000 | 4.000 | 3.99 to 4.01 | extracted |
| Start-up to 90% amplitude | 25.3 ns (fast_cold) | 35.6 ns | 53.5 ns (slow_hot) | at most 60 ns at tt (stretch) | extracted |
| Power-down current | | | 1.239 uA (fast_hot) | at most 2 uA | extracted |
| Active power, clock running | | 2.36 mW | | at most 7 mW | extracted |
| Phase noise at 1 MHz, every term | | -126.8 dBc/Hz | | at most -118 dBc/Hz (stretch) | model estimate |
| Start-up time, model against transistors | 0.9% (fast_hot) | 5.7% | 6.4% (slow_hot) | at most 15% | model and extracted |
| Core area | | 1652 um2 | | | layout |
| Detector area | | 1920 um2 | | | layout |

The trimmed row is the trim_search bench's: the code kept at each process at 27 C and 1.2 V, run at the corner's own
supply and temperature (section Frequency trim). The power-down current was 0.362 uA before the trim bank came in and 1.078 uA with it;
the regulator and the bank's precharge added their leakage at fast_hot (1.268 uA), since nothing in either conducts
with EN low, and the bank's drive in plain devices in place of kit cells took it to 1.225 uA. The detector's wider
comparator adds its leakage, 1.239 uA in the run named above. Of the bank's part,
some 0.79 uA at code 32, most is gate leakage of the on switches, whose gates stay at VDD with EN low
(doc/notes/trim-drive-leakage.md).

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
Tank frequency, with the core and the detector extracted and the amplitude
regulated, from the clean-clone CI run of d36e2b4:

| Corner | Untrimmed, code 32 | Code kept (k) | Trimmed error at 1.2 V, 27 C | At the corner's supply and temperature | Drift | Tank amplitude at the kept code |
|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 0.993 GHz | 29 (29) | +0.089% | 1.00089 GHz | 0.000% | 0.793 V |
| slow_cold (1.08 V, -40 C) | 0.951 GHz | 14 (13) | -0.103% | 0.99872 GHz | -0.026% | 0.868 V |
| slow_hot (1.08 V, 85 C) | 0.950 GHz | 14 (13) | -0.103% | 0.99793 GHz | -0.105% | 0.774 V |
| fast_cold (1.32 V, -40 C) | 1.041 GHz | 50 (50) | -0.029% | 1.00019 GHz | +0.047% | 0.801 V |
| fast_hot (1.32 V, 85 C) | 1.040 GHz | 50 (50) | -0.029% | 0.99947 GHz | -0.024% | 0.717 V |

The untrimmed column is the oscillator bench's, whose 10 ps step reads about
0.1% low (doc/notes/simulation-time.md); the trim search times the tank at
5 ps. The limits are the project's own: trimmed error within 0.25% (about half
of the largest step allowed plus the counter's 0.04%), drift within 0.5%, and
a tank amplitude of at least 0.6 V. Over the five corners the trimmed
frequency lies within 0.998 to 1.001 GHz, against 0.950 to 1.041 GHz
untrimmed. At fast the search needed its extra step (status "stepped"). The
transistors run 0.43 to 0.47% above the AC curve at the kept code
(trim_model_error_pct), which is why the search scales the curve by the
code-32 transient. The bench took 313 to 491 s of CPU time a corner.

The curve's other figures from the same run: the largest step is 0.28 to
0.31%, the curve is monotonic at every corner, the common-mode loop gain at
codes 0 and 63 is at most 0.115 (slow_cold), and the whole bank's Q at code 32
and 1 GHz is at least 153 (slow_hot).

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

The plot is from `make plots` on commit 63be07a (the model bench at tt, with the core and the detector extracted).

The Verilog-A model (model/startup.va) integrates dA/dt = (w0/2Q)(a(t) - 1)A from the seed, with a(t) following
the bias after EN through two poles fitted to a transient of the core, and a smooth limiter at the amplitude that the
tail current and the tank resistance set. The tail is F plus the share of R that the loop leaves: the integrator, held
until an arming ramp ends, the steering pair's tanh and the attack's logistic, all in continuous time, with every
parameter from block runs at the same corner (a DC sweep of the forced integrator node, and a transient with the gates
driven by a slow amplitude ramp). It gives the start-up time within 6.4% of the transistors at every corner (0.9% at
fast_hot to 6.4% at slow_hot, clean-clone CI run of d36e2b4). It leaves out the dip of the transistors' amplitude after the arming at the fast corners (about 15% at
fast_cold for some 50 ns), which comes after t90.

Start-up time to 90% amplitude on the model at typical process (`make sweep-startup`):

| VDD | -40 C | 27 C | 85 C |
|---|---|---|---|
| 1.08 V | 39.9 ns | 41.4 ns | 43.4 ns |
| 1.20 V | 37.9 ns | 39.4 ns | 41.4 ns |
| 1.32 V | 36.9 ns | 38.4 ns | 40.4 ns |

## Phase noise

![Phase-noise estimate against offset](phase_noise.png)

The plot is from `make plots` on commit 63be07a (the noise bench at tt).

The estimate sums every source that the noise bench estimates: the pair's
flicker noise (equation 20), the pair's and the tank's thermal noise
(equation 21), which together give equation 22, the tail's fixed part's noise
near 2 f0, which the seed's expressions leave out because they assume a
noiseless bias, and the amplitude loop's two terms: the regulated part's own
noise (near 2 f0, and at the offset through frequency pushing, less what the
loop takes out inside its bandwidth), and the detector's and the OTA's noise,
which the loop turns into tail current inside its 12.6 MHz bandwidth and
pushing turns into phase. Each term at 1 MHz, at tt:

| Term | At 1 MHz |
|---|---|
| Pair flicker, equation 20 | -135.7 dBc/Hz |
| Pair and tank thermal, equation 21 | -130.0 dBc/Hz |
| Equation 22, the two above | -128.9 dBc/Hz |
| Tail near 2 f0 | -132.7 dBc/Hz |
| Regulated part's noise | -136.5 dBc/Hz |
| Detector and OTA noise through the loop | -141.5 dBc/Hz |
| Estimate, every term | -126.8 dBc/Hz |

These are from the noise bench at tt in the clean-clone CI run of d36e2b4
(`bash .ci/run`), with the core and the detector extracted and the trim bank at
code 32; the 1/f^3 corner is 262 kHz, the steady excess gain 2.67 and the
start's 3.37.

Equation 21 is evaluated on the seed's single-ended equivalent (its Figure 3:
V_tank = V_1 / n, R_T = R_1 + R_2 and C_p of one side), not on the whole
macro. That circuit holds half of the oscillator's stored energy, while in the
macro the noise of both halves adds to the whole energy, so for the whole macro
the thermal term would lie about 3 dB lower. The figure here is therefore
conservative in its thermal term.

A second method, independent of the seed's expressions, measures each noise
source's impulse sensitivity function on the running macro at tt and weights
it with the source's noise along the cycle (`make isf`, outside CI;
doc/phase-noise-isf.md). Its sum at 1 MHz is -131.9 dBc/Hz against the
estimate's -126.7 dBc/Hz, 5.2 dB lower. About 3 dB of that is the
single-ended equivalent above. The rest is mostly the pair's flicker term,
which the measured sensitivity puts 20 dB under the estimate's, and the tank's
loss outside the windings, which the method does not kick. Its own checks hold:
half-size impulses give 0.50 of the phase steps, and its windings' term lies
0.18 dB from kT w0 / (2 Q E). The run was made on the schematic blocks with
the extracted core, at 5b65d0c with the method added.

The estimate is flat against the excess gain, which the noise bench sweeps on
the model at tt:

| Excess gain a | 1/f^3 corner | Flicker term at 1 MHz | Estimate at 1 MHz |
|---|---|---|---|
| 2.0 | 235 kHz | -136.1 dBc/Hz | -126.81 dBc/Hz |
| 3.0 | 274 kHz | -135.5 dBc/Hz | -126.72 dBc/Hz |
| 4.0 | 308 kHz | -135.0 dBc/Hz | -126.65 dBc/Hz |

## Layout

![Core layout](core_layout.png)

The core (pair, tail mirror with its fixed and regulated parts, switches and gate-bias divider) measures 69.3 by 23.8 um. The pair is common-centroid
with dummies, the tail's fixed and regulated parts alternate finger by finger about the axis with both references at the centre, and the tank's nets leave on Metal5 at the
top edge.

![Detector layout](detector_layout.png)

The detector measures 27.7 by 69.5 um. Its hold followers and replica are
common-centroid in one row, the comparator's input pair is two islands of four
fingers (hold, reference, reference, hold, then reference, hold, hold,
reference) with dummies, and the divider's 24 units share one row with a dummy
at each end. Every figure in this datasheet
from a whole-macro bench of the run named below simulates the core's and the
detector's extractions. The transformer, the tuning capacitors and the trim
bank lie outside both blocks and are not drawn yet; the bank, the regulator
and the buffer are schematics with their wire loads estimated in the top level.
