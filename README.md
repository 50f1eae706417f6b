# wakeclk

wakeclk is a clock-source hard macro for IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 85 C). A 1 GHz differential Armstrong LC oscillator, whose drain
and gate tanks are coupled by a transformer, is divided by 4 and gives a
microcontroller a qualified 250 MHz CMOS clock within 300 ns of EN. While EN is
low the macro draws at most 2 uA, so the MCU can sleep between bursts.

```
                 VDD                                  VB (gate-winding centre tap)
                  |                                    |
        +---------+------------------------------------+---------+
        | tank: lumped transformer, 5 nH, k 0.85, cap_cmim tuning |
        +---+------------+---------------------+------------+----+
            dp           dn                    gp           gn
        +---+------------+--------------------+   +----------------------+
 IREF ->| core: pair, tail mirror, VB divider |   | detector: followers, |--det--+
   EN ->| EN low cuts the tail and the divider|   | hold cap, StrongARM  |       |
        +------------------------------------+   +----------^-----------+       v
                                 gp gn                      | ckdiv     +-----------------+
                 +--------------------------------------+   |           | qualifier (RTL, |
                 | buffer: CML, CMOS, Johnson /4,       |---+---------->| cosimulated)    |
                 | clock-gate latch, CLKOUT driver      |<--clk_en------|                 |
                 +------------------+-------------------+               +--------+--------+
                                  CLKOUT                                      READY
```

The core and the detector are drawn (layout/), and every whole-macro bench
simulates their extractions; the tank, the trim bank, the regulator and the
buffer are still schematics.

The trim bank (circuits/trim.spice) hangs on dp, dn, gp and gn beside the
tank's tuning capacitors and is set by the static code on TRIM5 ... TRIM0.
The regulator (circuits/regulator.spice) sits between the detector and the
core: it reads the detector's hold node against taps of its replica divider
and drives the gate nreg of the tail's regulated part, beside the fixed part
on nbias.

The oscillator starts from the EN edge. The detector trips once the gate swing
passes about 0.15 V a side, the qualifier counts 16 divided cycles with det
high, and the clock gate then passes whole CLKOUT pulses from the next low
phase of the divided clock.

## Results

The figures below are spec/table.md of the clean-clone sign-off runs of
signoff/wakeclk.toml, signoff/core.toml and signoff/detector.toml (`bash
.ci/run`) of commit d36e2b4 (signoff 1.6c, 2026-12-26), over its 30-minute aim
(section CI time). In those runs the core and the detector are simulated from
their extracted layouts, and the tank, the trim bank, the regulator and the
buffer from their schematics with estimated wire loads, with the qualifier
cosimulated from its RTL and the trim code at 32,
the untrimmed code, unless a row says otherwise. signoff words such a row "met
on the schematic" because some blocks are schematics. doc/datasheet.md holds
the electrical table and the trim procedure.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Frequency, untrimmed | 0.85 to 1.15 GHz | 0.950 and 1.041 GHz | slow_hot, fast_cold | extracted |
| Differential tank amplitude, peak | at least 0.6 V | 0.722 V | slow_hot | extracted |
| Peak drain-to-gate voltage, whole run | at most 1.5 V | 1.321 V | fast_cold | extracted |
| Common-mode loop gain at zero phase, worst VB termination | at most 0.5 | 0.092 | slow_cold | extracted |
| EN to first qualified CLKOUT edge | at most 300 ns | 142.5 ns | slow_cold | extracted |
| EN to first qualified edge, 8 mismatch samples | at most 300 ns | 122.6 ns | tt, sample 4 | extracted |
| CLKOUT duty cycle | 45 to 55% | 49.57 and 50.22% | slow_cold, fast_hot | extracted |
| CLKOUT duty cycle, 8 mismatch samples | 45 to 55% | 49.68% | tt, sample 7 | extracted |
| Power-down current | at most 2 uA | 1.239 uA | fast_hot | extracted |
| Active power | at most 7 mW | 2.36 mW | tt | extracted |
| CLKOUT period over tank period, typical and every corner | 3.99 to 4.01 | 4.000 | every corner | extracted |
| Model start-up against transistors | at most 15% | 6.4% | slow_hot | model and extracted |
| Qualifier bench, failed checks | 0 | 0 | | RTL in Icarus |
| Qualifier reset test, unknown outputs | 0 | 0 | | RTL in Icarus |
| Qualifier routed, violations | 0 | 0 | | stock OpenROAD flow |
| Qualifier setup and hold slack, 5% derate | at least 0 ns | 0.227 and 0.070 ns | slow, fast | stock OpenROAD flow |
| Phase noise at 1 MHz, every term (stretch) | at most -118 dBc/Hz | -126.8 dBc/Hz | tt | model estimate |
| Start-up to 90% amplitude (stretch) | at most 60 ns | 35.6 ns | tt | extracted |

The amplitude regulation moved the figures that IREF and the trim code set.
Against the landing before it: the tank amplitude at slow_cold went from
0.645 to 0.813 V with 50 uA (clean-clone run of 83d530e), and at slow_cold and
slow_hot with 40 uA from 0.506 and 0.523 V (the IREF range run recorded in
doc/iref-range.md before this landing) to 0.722 and 0.657 V; EN to clock at
the worst corner (slow_cold) went from 130.5 to 136.2 ns (83d530e against
4ce5594), since the detector arms later and the start is held near the
target; and the power-down current at fast_hot from 1.078 to 1.268 uA, the
regulator's and the bank precharge's leakage. Since then the bank's drive
lost its kit cells (power-down 1.225 uA), and the detector is drawn: its
extraction's wiring slows the comparator, and EN to clock at slow_cold went
from 136.2 to 142.7 ns (4ce5594 against 8e4b50e; 136.2 ns with the new drive
alone, `signoff sim signoff/wakeclk.toml macro --corner slow_cold`).

The project adds rows of its own, which the same run measured:

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| det low with 0.10 V a side, every corner and 8 samples | at most 0.1 VDD | 8.1e-4 VDD | slow_hot | extracted |
| det high with 0.20 V a side, every corner and 8 samples | at least 0.9 VDD | 1.000 VDD | fast_cold | extracted |
| det high with 0.20 V a side, IREF 40 uA, every corner | at least 0.9 VDD | 1.000 VDD | fast_cold | extracted |
| Comparator decision from ckdiv rising, 0.20 V a side, IREF 40 uA, every corner | at most 1.5 ns | 1.05 ns | slow_hot | extracted |
| Tank with its bank at code 32, drain impedance per side | 500 to 660 ohm | 485.9 and 589.8 ohm, missed (signoff/pending) | slow_hot, fast_cold | schematic |
| Tank with its bank at code 32, mode Q | 17 to 21 | 17.2 and 19.0 | slow_hot, fast_cold | schematic |
| Buffer alone, ckdiv over gate period | 3.99 to 4.01 | 3.9997 | slow_hot | schematic |
| Buffer alone, CLKOUT before clk_en or after EN falls | at most 0.1 V | 14 uV | fast_hot | schematic |
| Buffer alone, first CLKOUT high phase | at least 1.8 ns | 1.99 ns | slow_cold | schematic |
| Running drain-to-gate peak, code 32 | at most 1.5 V | 1.102 V | fast_cold | extracted |
| Running drain-to-gate peak, code 0, IREF 60 uA | at most 1.5 V | 1.278 V | fast_cold | extracted |
| Largest voltage across a bank device's terminals while running, code 0, IREF 60 uA | at most 1.5 V | 1.329 V | fast_cold | extracted |
| Trim curve at code 0 | at least 1.02 GHz | 1.036 GHz | slow_cold | extracted, AC |
| Trim curve at code 63 | at most 0.98 GHz | 0.969 GHz | fast_hot | extracted, AC |
| Largest step between adjacent codes | at most 0.44% | 0.312% | slow_cold | extracted, AC |
| Trim curve monotonic | 1 | 1 | every corner | extracted, AC |
| Common-mode loop gain at codes 0 and 63 | at most 0.5 | 0.115 | slow_cold | extracted |
| Bank's Q at code 32 and 1 GHz | at least 50 | 153 | slow_hot | schematic |
| Trimmed at 1.2 V and 27 C, error against 1.000 GHz | within 0.25% | -0.103% | slow_cold, slow_hot | extracted |
| Trimmed, drift to the corner's supply and temperature | within 0.5% | -0.105% | slow_hot | extracted |
| Trimmed, tank amplitude at the kept code | at least 0.6 V | 0.717 V | fast_hot | extracted |
| Kept code from EN: frequency over the 200 ns after READY against the settled bank | within 0.02% | -0.002% | slow_cold, code 14 | extracted |
| Kept code from EN: lowest off-node voltage | at least -0.05 V | -0.005 V | slow_cold, code 14 | extracted |
| Tank amplitude, IREF 40 uA | at least 0.6 V | 0.655 V | slow_hot | extracted |
| Tank amplitude, IREF 50 uA, at slow | at least 0.69 V | 0.722 V | slow_hot | extracted |
| Drain-to-gate peak over the whole run, IREF 60 uA, code 0 | at most 1.5 V | 1.451 V | fast_cold | extracted |
| EN to clock, IREF 40 uA | at most 300 ns | 153.1 ns | slow_cold | extracted |
| Kept code 14, IREF 40 uA: EN to clock | at most 300 ns | 139.2 ns | slow_hot | extracted |
| Code 63, IREF 40 uA: EN to clock | at most 300 ns | 156.7 ns | slow_hot | extracted |
| Amplitude change, IREF 40 to 60 uA in steady state | within 10% | +5.5%, fast_cold only; over 10% at slow_cold, slow_hot and fast_hot | fast_cold | extracted |
| Step of IREF 50 to 55 uA: overshoot | at most 20% | 12.6% at slow_cold; no value at fast_cold (open) | | extracted |
| Same step: ringing, in loop time constants | at most 5 | 5.93 at tt (open); no value at fast_cold (open) | | extracted |
| EN falls during start-up and rises again: EN to clock | at most 300 ns | 142.3 ns | slow_cold | extracted |
| EN falls during the count and rises again: EN to clock | at most 300 ns | 140.7 ns | slow_cold | extracted |
| ckdiv edges from det to READY after either abort | at least 18 | 18 | tt, slow_cold | extracted |
| EN falls while the clock runs: CLKOUT low after | at most 4 ns | 1.000 ns | slow_cold | extracted |
| Same, drain-to-gate peak through the ring-down | at most 1.5 V | 1.295 V | fast_cold | extracted |
| EN rises again 100 ns after that stop: EN to clock | at most 300 ns | 140.3 ns | slow_cold | extracted |
| Same, ckdiv edges from det rising again to READY | at least 18 | 18 | tt, slow_cold, fast_cold | extracted |
| VDD ramp with EN low, then EN to clock | at most 300 ns | 120.7 ns | tt | extracted |
| Model frequency | 0.85 to 1.15 GHz | 0.950 GHz | slow_hot | model |
| Core alone, both tail parts (signoff/core.toml) | 1.13 to 1.99 mA | 1.333 and 1.727 mA | slow_cold, fast_hot | extracted core |
| Core alone, fixed part (signoff/core.toml) | 0.59 to 1.01 mA | 0.689 and 0.882 mA | slow_cold, fast_hot | extracted core |
| Detector alone, det high with 0.20 V a side (signoff/detector.toml) | at least 0.9 VDD | 1.001 VDD | slow_hot | extracted detector |

signoff/core.toml and signoff/detector.toml passed DRC, LVS and their rows in
the same run (SIGNOFF PASS). signoff/wakeclk.toml ended SIGNOFF OPEN:
everything that failed stands in signoff/pending. The tank's drain impedance
at slow misses its 500 ohm by 2.8% from the bank's loss, after three recorded
attempts (doc/notes/tank-impedance-with-bank.md). The amplitude loop's step
response gives no value at fast_cold, where the attack path holds the
amplitude in a ripple of some 5 mV, and rings for 5.9 time constants at tt,
after seven recorded designs (doc/notes/regulation-loop-stability.md). The
planted faults are the layout faults core_mirror_strap_over_dummies and
detector_pair_island_copied (caught by LVS), the circuit faults
differential_tuning_oversized (caught by the model's frequency row),
detector_inputs_swapped (made in the detector's schematic and layout alike,
caught by detector_trip), trim_bus_reversed (caught
by trim_monotonic) and regulator_attack_inputs_swapped (caught by
regulation_static), and the logic fault qualifier_count_15 (caught by the
qualifier's bench). differential_tuning_only is no longer caught, because the
bank's capacitors to VSS now hold the common mode without the fixed ones; it
stays in as a listed miss (doc/notes/fault-differential-tuning-missed.md).

## CI time

The clean-clone CI run of 615db6c took 2752 s on 8 cores, 16 minutes over its
30-minute aim, and its ngspice runs used 283 CPU minutes in all (shared tools'
runtimes script), over the 200 that a 2-core machine can take within CI's hard
stop. The spec runs took 2266 s and the planted faults 459 s after them. The
largest shares are the whole-macro bench (53), the start-up model (42), the
step bench (35), the trim search (30) and the oscillator bench (29). The
longest single runs are the model at slow_cold (9.9), fast_cold (9.0) and tt
(8.6), then the wake bench at slow_cold (8.4). The same circuits took 3149 s
and 317 CPU minutes in the run of d36e2b4 a few hours earlier, and 1872 s and
186 CPU minutes in the run of 8e4b50e before the faster comparator. On this
machine eight runs side by side each take about 1.5 times as long as one alone
(the buffer bench at tt: 70.7 s alone, 88 to 116 s eight at a time), and in
two runs side by side a whole-macro run at tt took 160 s with the present
detector and 181 s with the detector of 663ff09, so the faster comparator does
not slow a run. Its new rows add one macro run and five detector runs. The
next cut is the model bench, whose four runs are four of the five longest.
Both aims stay open in signoff/pending; what was tried is in
doc/notes/simulation-time.md.

## Excess gain

We run the pair at an excess gain a = g_m1 R_T n (1 - n) of 3.37 at the
start, with both tail parts on, and 2.67 in steady state at tt, where the
amplitude loop leaves 1.14 mA of the tail (noise bench, clean-clone CI run of
d36e2b4, R_T = 1670 ohm and n = 0.499 from an AC run of the loaded tank, trim
code 32).

The lower bound comes from start-up. The seed grows with a time constant of
2Q/(w0 (a - 1)), about 2 ns at a = 3.4 with the loaded mode Q of 14.6, and
the macro reaches 90% of its amplitude 35.6 ns after EN at tt (53.5 ns at
slow_hot), inside the 60 ns stretch. The regulation gives the start its higher
gain and takes it back in steady state, where flicker up-conversion sets the
upper bound.

The upper bound comes from flicker up-conversion. The model (Phase noise
analysis in CMOS differential Armstrong oscillator topology, Section 2,
equations 11 to 22) fixes G_m1 R_T in steady state, so a acts through the
conduction angle and the dc value of the effective ISF. Swept from a = 2 to 4
at tt in the same run, the 1/f^3 corner rises from 235 kHz to 308 kHz and the
flicker term at 1 MHz from -136.1 to -135.0 dBc/Hz, while the thermal term
stays at -130.0 dBc/Hz. More gain therefore buys start-up time we do not need
and costs up-conversion, a wider pair and more gate capacitance.

## Layout of the core

The core (pair, tail mirror, switches and the gate-bias divider) is drawn by
layout/core.py, a gdstk script that `make layout` runs into
build/gds/core.gds. It measures 69.3 by 23.8 um (1652 um2). `make extract`
then extracts it with Magic into build/extracted/core.spice
(layout/extract.py), with the parallel fingers merged into one device each,
and the macro's benches simulate that netlist. signoff checks that it matches
the schematic, and signoff/core.toml still judges the core on signoff's own
extraction.

![Core layout](doc/core_layout.png)

The script draws every device itself rather than placing the kit's PCells,
because the pair and the mirror share diffusion between fingers, keep dummies
at the row ends and carry their routing tracks over the fingers. The finger,
rppd and tap geometry copies what the kit's PCells draw. From the top, the
rows are:

- Metal5 pads for gp, dp, dn, gn and vb at the top edge, where the tank's nets
  leave toward the transformer outside the core.
- The pair, common-centroid as A B B A half devices of 11 fingers, with two
  dummy fingers at each end, its drain and tail tracks on Metal2.
- The tail mirror in one diffusion row: 17 units of the fixed part (gate
  nbias) and 17 of the regulated part (gate nreg), two fingers each,
  alternating finger by finger and mirrored about the axis so that each part
  has its centroid there, with the two references side by side at the centre
  and a dummy at each end. Each part finger has its own gate contact below the
  row, on its own track.
- The switches, and the nine divider units with a dummy at each side.

Substrate-tie rails lie above and below every row and close into a ring, so
every N+ area outside a well is within a few um of a tie (rule LU.b asks for
20 um). Lines wider than 0.3 um on Metal1 keep 0.22 um, lines wider than
0.39 um on Metal2 to Metal5 keep 0.24 um, and lines past 10 um keep 0.6 um.
The script derives these spaces from the rule values, and it draws no
TopMetal2. Wire widths and via counts follow the kit's current-density limits
(SG13G2 Open Source Process Specification, Section 2.15) for 34 units of
60 uA (2.04 mA), the largest tail that the IREF range gives, with one side of
the pair carrying all of it; the vss pin sits on the axis so the ring's two
halves share the current.

The specification asks for a script of our own that measures LU.b and the
wide-line spacing. We did not write one, because the same specification also
says that the project writes no check of what signoff checks, and signoff's
DRC runs the kit's own rule deck, which holds both rules.

signoff/core.toml (kind analog) runs DRC, LVS, extraction and one row on the core alone, its
tail current with the drains held at VDD (benches/core_tail.sp), at tt,
slow_cold and fast_hot. In signoff/wakeclk.toml the core has its layout key,
so every bench simulates the extracted core.

## Layout of the detector

The detector is drawn by layout/detector.py into build/gds/detector.gds, 27.7
by 69.5 um (1920 um2). From the bottom edge, where its ports sit on Metal3:
the 24 rppd units of the divider in one row with a dummy at each end; an NMOS
row with the hold followers and the replica common-centroid (R P N R R N P R)
between dummies, and the 5 uA sinks; an NMOS row with the switches, the
clamps and the comparator's latch half; a PMOS row with the supply switches
and the comparator's input pair, two islands of four fingers (hold,
reference, reference, hold, then reference, hold, hold, reference) with a
dummy at each end; then the kit's inverters and NAND gates. The four MIM
capacitors sit over the rows on Metal5 and TopMetal1.
The comparator's four output and side nets rise on Metal3 in a fixed order
and 1.3 um apart, and the hold net rises clear of them, because a femtofarad
of imbalance there moves the trip point by some 8 mV
(doc/notes/detector-layout-comparator-wiring.md).

![Detector layout](doc/detector_layout.png)

signoff/detector.toml runs DRC, LVS, extraction and the trip at slow_hot on the
detector alone, and plants a layout fault that LVS catches (the second input
island's gates copied from the first). In signoff/wakeclk.toml the detector has
its layout key as well, and the benches take its extraction by
layout/extract.py. The tank, the trim bank, the regulator and the buffer stay
schematics with estimated wire loads. A first cut of the bank's layout was
drawn but is not in the project: its extraction adds some 134 fF to each tank
node and moves the bit weights, so the bank must be planned again around its
wiring.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Supply of every block |
| VSS | ground | 0 V | Ground and substrate |
| EN | input | CMOS | High runs the macro, low is power-down. EN must be held low while VDD ramps |
| IREF | input | 40 to 60 uA, 50 uA nominal | Reference current sunk by the macro from the user's own source |
| CLKOUT | output | CMOS, 250 MHz | Qualified clock, low before READY and in power-down |
| READY | output | CMOS | High while CLKOUT is ungated |
| TRIM5 ... TRIM0 | input | CMOS, static | Frequency trim code, TRIM5 the MSB; 32 (100000) is the untrimmed code and a higher code lowers the frequency. Change it only while EN is low: a change while EN is high moves the frequency at once, with READY still high |

The trim code is found once at test, at 27 C and 1.2 V, and written to TRIM
before every EN; doc/datasheet.md gives the production procedure.

The last high phase of CLKOUT can be cut short when EN falls, so the MCU should
switch its clock away before it clears EN.

The macro has no power-on reset. EN low is what resets the qualifier, the
clock-gate latch, the divider and the detector's latch, and what precharges
the detector's arming capacitor. If EN is already high while VDD ramps, those
can start in any state, and READY and CLKOUT may run before the tank reaches
its amplitude. The EN driver must therefore hold EN low until VDD is within
its range.

## Setting up and running

The project needs the sign-off tool `signoff` on the PATH, with ngspice 45
(with d_cosim and Icarus support), Icarus Verilog, Python 3 with numpy,
pytest and gdstk, OpenVAF, Yosys and OpenROAD with OpenROAD-flow-scripts at
$FLOW_HOME, and the IHP SG13G2 PDK under $PDK_ROOT. The layout's PNG is
rendered with KLayout's Python module ($PYTHON_EXE). `signoff` judges every figure
against the specification's locked limits; only a run whose last line is
SIGNOFF PASS is signed off.

    make sim            # the whole macro at tt, one burst from EN, with its figures
    make check          # pytest, then signoff run on each configuration in signoff/
    make layout         # build/gds/core.gds and detector.gds from layout/core.py and layout/detector.py
    make extract        # the drawn blocks' extractions for the macro's benches, in build/extracted/
    make layout-png     # doc/core_layout.png from the GDS
    make detector-png   # doc/detector_layout.png from the GDS
    make -j4 crossings  # the crossing corners, outside CI, into doc/crossings.md
    make -j6 iref-range # the binding rows at IREF 40 and 60 uA, into doc/iref-range.md
    make -j6 spread     # the amplitude over five corners, IREF 40, 50, 60 uA and codes 0, 32, 63, into doc/amplitude-spread.md
    make isf            # phase noise at tt from impulse sensitivity functions, outside CI, into doc/phase-noise-isf.md
    make plots          # the datasheet's start-up and phase-noise plots
    make trim-plot      # the datasheet's trim curves from a sign-off run's trim_curve runs
    make sweep-startup  # the model's start-up over supply and temperature
    make bank-loss      # the trim bank's loss by part at resonance, slow_hot, code 32
    make logic-bench    # the qualifier's bench and reset test
    make flow           # the qualifier through the stock OpenROAD flow

`make check` builds the qualifier for cosimulation (build/qualifier.vvp) and
the core's GDS, and installs pytest, numpy and gdstk with pip if they are
missing. `make tables` writes
the gm/ID tables into build/gmid/, and `python3 design/sizing.py` prints the
sizes derived from them.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file: tank, trim bank, pair, tail, bias, core, detector, buffer and the top level wakeclk |
| rtl/ | The qualifier and its cosimulation wrapper |
| tb/ | The qualifier's self-checking bench and reset test |
| flow/ | The qualifier's stock OpenROAD flow script, its config.mk and SDC |
| benches/ | ngspice decks, their one post-processing entry, and the command benches (noise, model, trim_curve, trim_search, logic, flow) |
| measure/ | Measurements of the benches (edges, loop gain, macro and oscillator figures), the benches' ngspice runs, and the trim curve and the tester's search |
| model/ | The Verilog-A start-up model, its netlist helpers and sweep, and the phase-noise expressions |
| design/ | gm/ID tables, sizing, and the crossing corners' configuration and report |
| layout/ | The core's and the detector's gdstk scripts, the extraction for simulation and the PNG renderer |
| signoff/ | The configurations of the macro and of the drawn core, the copied locked limits and the pending list |
| tests/ | pytest, with tests/cases/ (inputs we wrote) and tests/faults/ (planted faults) |
| doc/ | The datasheet, the design review table, the crossings and IREF runs, the plots and notes on each design failure |
