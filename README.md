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

The oscillator starts from the EN edge. The detector trips once the gate swing
passes about 0.15 V a side, the qualifier counts 16 divided cycles with det
high, and the clock gate then passes whole CLKOUT pulses from the next low
phase of the divided clock.

## Results

The table is spec/table.md of the sign-off run `signoff run
signoff/wakeclk.toml` (signoff 1.6c) made for this landing on 2026-12-24; its
verdict was SIGNOFF OPEN, because the parts listed in signoff/pending are not
built yet. Every figure comes from the schematic (transistor netlists with
estimated wire loads, the qualifier cosimulated from its RTL) except phase
noise, which is a model estimate from .op, .noise and the analytical
expressions. Nothing is extracted yet, because the core is not drawn.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Frequency, untrimmed | 0.85 to 1.15 GHz | 0.954 and 1.051 GHz | slow_hot, fast_cold | schematic |
| Differential tank amplitude, peak | at least 0.6 V | 0.668 V | slow_cold | schematic |
| Peak drain-to-gate voltage | at most 1.5 V | 1.324 V | fast_cold | schematic |
| Common-mode loop gain at zero phase | at most 0.5 | 0.042 | fast_cold | schematic |
| EN to first qualified CLKOUT edge | at most 300 ns | 145 ns | slow_hot | schematic |
| EN to first qualified edge, 8 mismatch samples | at most 300 ns | 118 ns | tt, sample 7 | schematic |
| CLKOUT duty cycle | 45 to 55% | 49.73% | slow_cold | schematic |
| CLKOUT duty cycle, 8 mismatch samples | 45 to 55% | 49.49% | tt, sample 5 | schematic |
| Power-down current | at most 2 uA | 0.342 uA | fast_hot | schematic |
| Active power | at most 7 mW | 2.03 mW | tt | schematic |
| CLKOUT period over tank period, typical | 3.99 to 4.01 | 4.000 | tt | schematic |
| CLKOUT period over tank period | 3.99 to 4.01 | 4.000 | every corner | schematic |
| Phase noise at 1 MHz (stretch) | at most -118 dBc/Hz | -129.7 dBc/Hz | tt | model estimate |
| Start-up to 90% amplitude (stretch) | at most 60 ns | 50.8 ns | tt | schematic |

The project adds rows of its own, which the same run measured:

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| det low with 0.10 V a side | det at most 0.1 VDD | 1.4e-5 VDD | fast_hot | schematic |
| det high with 0.20 V a side | det at least 0.9 VDD | 1.0 VDD | slow_hot | schematic |
| Unloaded tank, drain impedance per side | 500 to 660 ohm | 503 and 614 ohm | slow_hot, fast_cold | schematic |
| Unloaded tank, mode Q | 17 to 21 | 17.8 and 19.7 | slow_hot, fast_cold | schematic |
| Buffer alone, ckdiv over gate period | 3.99 to 4.01 | 4.000 | every corner | schematic |
| Buffer alone, CLKOUT before clk_en or after EN falls | at most 0.1 V | 14 uV | fast_hot | schematic |
| Buffer alone, first CLKOUT high phase | at least 1.8 ns | 1.99 ns | slow_cold | schematic |

The model's start-up agreement, the qualifier's own bench, its reset test and
its flow are not built yet. They stand in signoff/pending with every other
part not built, and CI prints that list.

## Excess gain

We run the pair at an excess gain a = g_m1 R_T n (1 - n) of 2.8 at tt. The
noise bench takes g_m1 from .op of the pair and R_T = 1784 ohm, n = 0.498 from
an AC run of the loaded tank, which gives 2.81, and the stability bench's
differential loop gain at its zero-phase crossing reads 2.82. Over the corners
it spans 2.3 (slow_hot) to 3.4 (fast_cold).

The lower bound comes from start-up. The seed grows with a time constant of
2Q/(w0 (a - 1)), about 2.7 ns at a = 2.8 with the loaded mode Q of 15.4, and
the macro reaches 90% of its amplitude 51 ns after EN at tt, inside the 60 ns
stretch. Some 13 time constants of growth follow the bias settling, so at
a = 2 (4.9 ns) the start-up would take about 30 ns longer, and slow_hot would
drop towards a = 1.6.

The upper bound comes from flicker up-conversion. The model (Phase noise
analysis in CMOS differential Armstrong oscillator topology, Section 2,
equations 11 to 22) fixes G_m1 R_T in steady state, so a acts through the
conduction angle and the dc value of the effective ISF. Swept from a = 2 to 4
at tt, the 1/f^3 corner rises from 210 kHz to 276 kHz and the flicker term at
1 MHz from -137.0 to -135.8 dBc/Hz, while the thermal term stays at
-130.7 dBc/Hz. More gain therefore buys start-up time we do not need and
costs up-conversion, a wider pair and more gate capacitance.

## Layout of the core

The core (pair, tail mirror, switches and the gate-bias divider) is drawn by
layout/core.py, a gdstk script that `make layout` runs into
build/gds/core.gds. It measures 49.7 by 22.7 um.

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
- The tail mirror in one diffusion row, 24 two-finger tail units with the
  reference at the centre and a dummy at each end.
- The switches, and the nine divider units with a dummy at each side.

Substrate-tie rails lie above and below every row and close into a ring, so
every N+ area outside a well is within a few um of a tie (rule LU.b asks for
20 um). Lines wider than 0.3 um on Metal1 keep 0.22 um, lines wider than
0.39 um on Metal2 to Metal5 keep 0.24 um, and lines past 10 um keep 0.6 um.
The script derives these spaces from the rule values, and it draws no
TopMetal2. Wire widths and via counts follow the kit's current-density limits
(SG13G2 Open Source Process Specification, Section 2.15) for the 1.2 mA of
the tail.

The specification asks for a script of our own that measures LU.b and the
wide-line spacing. We did not write one, because the same specification also
says that the project writes no check of what signoff checks, and signoff's
DRC runs the kit's own rule deck, which holds both rules.

signoff/core.toml (kind analog) runs DRC, LVS, extraction and one row on the core alone, its
tail current with the drains held at VDD (benches/core_tail.sp), at tt,
slow_cold and fast_hot. In signoff/wakeclk.toml the core has its layout key,
so every bench simulates the extracted core, while the tank, the detector and
the buffer stay schematics with estimated wire loads.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Supply of every block |
| VSS | ground | 0 V | Ground and substrate |
| EN | input | CMOS | High runs the macro, low is power-down. EN must be held low while VDD ramps |
| IREF | input | 50 uA | Reference current sunk by the macro from the user's own source |
| CLKOUT | output | CMOS, 250 MHz | Qualified clock, low before READY and in power-down |
| READY | output | CMOS | High while CLKOUT is ungated |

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
pytest and gdstk, and the IHP SG13G2 PDK under $PDK_ROOT. The layout's PNG is
rendered with KLayout's Python module ($PYTHON_EXE). `signoff` judges every figure
against the specification's locked limits; only a run whose last line is
SIGNOFF PASS is signed off.

    make sim            # the whole macro at tt, two bursts from EN, with its figures
    make check          # pytest, then signoff run on each configuration in signoff/
    make layout         # build/gds/core.gds from layout/core.py
    make layout-png     # doc/core_layout.png from the GDS
    make -j4 crossings  # the crossing corners, outside CI, into doc/crossings.md

`make check` builds the qualifier for cosimulation (build/qualifier.vvp) and
the core's GDS, and installs pytest, numpy and gdstk with pip if they are
missing. `make tables` writes
the gm/ID tables into build/gmid/, and `python3 design/sizing.py` prints the
sizes derived from them.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file: tank, pair, tail, bias, core, detector, buffer and the top level wakeclk |
| rtl/ | The qualifier and its cosimulation wrapper |
| benches/ | ngspice decks, their post-processing scripts and the noise command bench |
| measure/ | Measurements of the benches (edges, loop gain, macro and oscillator figures) |
| model/ | The phase-noise expressions |
| design/ | gm/ID tables, sizing, and the crossing corners' configuration and report |
| layout/ | The core's gdstk script and its PNG renderer |
| signoff/ | The configurations of the macro and of the drawn core, the copied locked limits and the pending list |
| tests/ | pytest, with tests/cases/ (inputs we wrote) and tests/faults/ (planted faults) |
| doc/ | The design review table, the crossings, the layout PNG and notes on each design failure |
