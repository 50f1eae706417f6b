# CI took 58 minutes once the trim bank was in

The clean-clone CI run of the trim landing took 3478 s on 8 cores against the
30-minute aim (design review of the trim landing, H1). The bank makes every
whole-macro transient about 1.5 times as long, and the sign-off ran thirteen
of them, each of two bursts, at 9 to 12 minutes each.

What the time went to, read from the runs' logs and `rusage` lines (macro
bench at tt, core extracted, `signoff sim signoff/wakeclk.toml macro --corner
tt --samples 0`):

- ngspice prints "Reducing trtol to 1 for xspice 'A' devices": the
  qualifier's bridges and its d_cosim instance are XSPICE devices, and their
  presence cuts the truncation-error tolerance of the whole circuit from 7 to
  1. The step then stays near 7 ps through the whole run, set by the error
  control and not by the 10 ps ceiling; a 20 ps ceiling gave no gain.
- The bench ran two bursts, each to READY and twelve edges, 474 s of CPU
  and 55,487 time points. The second burst repeated what the first showed.
- Every bench drove the six TRIM pins through kit buffers, twelve more
  transistors switching on every step of the supply solution, for a static
  code.
- The power-up bench ran its 1.6 us with the 1 us supply ramp at a 10 ps
  ceiling (466 s at tt).
- signoff starts the runs in the order of the rows, and the long project runs
  (power-up, trim search, the stop bench) came after many short ones.

Fixes, each measured at tt against the run before it:

1. One burst in the macro bench: 474 s to 198 s. The second burst's purpose,
   a clean start after a stop, moved to the stop bench, which now powers down
   for 100 ns after the stop and starts again, and prints the later burst's
   enable_to_clock_ns and qualify_edges under rows of their own
   (stop_restart_enable_to_clock, stop_restart_qualify).
2. The benches drive the TRIM pins from the code source through 1 kohm each,
   without kit cells: 198 s to 182 s. The code is static in every bench but
   the trim benches' own, and those set it before the run.
3. `set xtrtol=7` in the sign-off's ngspice start-up commands (and in the IREF
   range and the command benches'), which ngspice reports as "Override trtol
   to 7": 182 s to 143 s. Against trtol 1 the figures moved by 0.04 ns of
   112.54 ns from EN to the first clock edge, 0.01 points of duty and 0.01 ns
   of start-up.
4. The power-up bench's ceiling from 10 ps to 25 ps: 466 s to 249 s, with EN
   to clock 0.4 ns later and start-up 0.7 ns later. At 50 ps it took 172 s but
   start-up moved 3.2 ns, so 25 ps was kept. The oscillator bench stays at
   5 ps: the gear integration's frequency error per 1 GHz was -0.033% at 5 ps,
   -0.13% at 10 ps and -0.52% at 20 ps, against a 0.25% trim row.
5. The project rows are ordered longest first.

The power-down bench then failed at fast_hot with trtol back at 7: under its
1 ns ceiling the error control took steps near 1 ns while the tank was still
at its 1 mV seed, gear damped the seed faster than it grew, and READY never
rose (3,235 time points in 3 us). Its ceiling is now 50 ps, twenty steps a
tank period (doc/notes/powerdown-bench-slow-start.md).

With these fixes the clean-clone CI run of 83d530e took 1429 s on 8 cores,
and its ngspice runs 144 CPU minutes in all, against 3478 s and about 300 CPU
minutes before. The longest runs are now trim_search (31 CPU minutes over five
corners, 7.2 at slow_cold) and the 13 whole-macro runs (29).

## With the amplitude regulation

The clean-clone CI run of 45e02aa, the first with the regulator, the bank's
precharge and the new rows, took 47 minutes and 288 CPU minutes of ngspice
(shared tools' runtimes script on its run folder). Every whole-macro run cost
about half again as much as in 83d530e: an oscillator run at tt took 219 s
with the precharge alone and 241 s with the regulator as well, four runs at
once (two working copies, `signoff sim ... oscillator --corner tt`), against
about 190 s a run in 83d530e, eight at once. Two savings went in: the step
bench's ceiling from 10 to 20 ps (38 to 31 CPU minutes over its six runs; at
tt the overshoot read 0.33 and 1.75% and the ringing 5.70 and 5.65 time
constants, at slow_cold 14.5 and 13.4% and 3.02 and 3.08), and the two
code-0 stress rows moved onto the 60 uA run of the whole-run stress row,
which saves one oscillator run (37 against 46 CPU minutes for the bench). The
model bench grew from 22 to 40 CPU minutes, because its fast corners now run
to the end and both start-ups run 110 ns past the arming. The run of 1529412
then took 2754 s and 287 CPU minutes, over both aims; they stay in
signoff/pending. Not tried: the trim search's 5 ps ceiling (its frequency
error at 10 ps was -0.13% against a 0.25% row), fewer mismatch samples
(locked rows), or a smaller macro netlist.

## Step ceilings and the trim search's kick

ngspice's `rusage all` on pairs of runs of one deck started together, so both
saw the same load, showed where a whole-macro step goes: about 3 Newton
iterations a time point at 5 and 10 ps and about 4 at 20 ps, with no rejected
points below 20 ps. reltol 1e-3 in place of 1e-4 took 3.0 in place of 3.1
iterations a point and 10% less time on a trim-search transient, so the
tolerance stays. The ceilings were then raised where a bench's figures do not
hang on gear's frequency error (-0.033% at 5 ps, -0.13% at 10 ps, -0.52% at
20 ps, from the method's own characteristic equation; the numerical damping
at 20 ps is a Q near 1000, against the tank's 15):

1. Macro and mode benches from 10 to 20 ps. Macro at slow_cold: 300 s to
   210 s of CPU for one run; EN to clock 135.8 to 136.2 ns (40 uA: 149.5 to
   150.0 ns), duty 49.74 to 49.78%. Stop bench: CLKOUT low after the stop
   1.01 to 1.014 ns and the later burst's EN to clock 137.8 to 138.3 ns at
   slow_cold, the ring-down's drain-to-gate peak 1.298 V at fast_cold both
   ways.
2. Oscillator bench from 5 to 10 ps: 390 s to 248 s at slow_hot; amplitude
   0.7259 to 0.7251 V there, frequency 0.95214 to 0.95129 GHz (the -0.09%
   that the step predicts), whole-run drain-to-gate peak at fast_cold with
   60 uA and code 0 1.463 to 1.461 V. The trim search times the tank at 5 ps
   and the wake bench compares two runs at one step, so the frequency row,
   0.85 to 1.15 GHz, is the only one that reads this bench's frequency.
3. Trim search: the kick from 1 to 10 mA for 50 ps, which leaves the tank
   near half its amplitude, and the transients stopped 33 ns after it in
   place of 60. The frequency of the last 20 cycles at code 32 was within
   0.005% of a 60 ns run's at slow_cold and fast_cold, and the 10 mA kick's
   settled frequency within 0.001% of the 1 mA kick's. A whole trim search at
   slow_cold with 40 ns: 724 s to 532 s of CPU, the same code (14), trimmed
   error +0.0129 to +0.0151%, drift -0.0226 to -0.0202%, amplitude 0.854 to
   0.858 V.
4. Not kept: the model bench at 20 ps. At fast_cold it took 610 s against
   624 s, and the transistors' start-up moved from 25.99 to 26.56 ns, which
   took the model's error from 7.5 to 9.5%.

The runs were single `signoff sim` runs and copies of their decks, on this
machine with six to ten other runs beside them. The macro and oscillator
times are of pairs that ran at the same time; the trim search's and the
model's were run some minutes apart, under loads that differed by a few runs,
so they are rougher.

The clean-clone CI run of 6a0f305, the first with items 1 to 3, took 2841 s
and 269 CPU minutes of ngspice: the spec runs 2218 s, at 7.3 cores busy on
average, and the planted faults 598 s after them, most of it the start-up
model's whole bench at slow_hot for the tank fault, whose row is a model
figure. Per-run CPU times moved by up to a third between this run and that
of 1529412 with no change to the deck (the macro runs took 185 s on average
at 20 ps against 190 s at 10 ps), so the counts of time points and Newton
iterations above are the firmer measure of what a change saves.

Where a step goes, from `rusage all` on a trim-search transient at slow_cold
(3 iterations a point, 149 s): 86% is the devices' load, and the LU factor
and solve take under a tenth. The same deck with every rppd replaced by an
ideal resistor took 130 s, and with the trim bank removed 83 s. The bank's
179 MOS instances and 63 rppd resistors are thus some 44% of every
whole-macro step. Its drive (84 MOS, in eighteen kit cells and the
precharge gates) is the part that can shrink without touching the tank.

Two more changes on the same footing:

5. The noise bench's swing run at 10 ps for 200 ns, with the trim search's
   10 mA kick, in place of 5 ps for 300 ns: 677 s to 342 s at tt. The phase
   noise at 1 MHz moved from -126.738 to -126.733 dBc/Hz, the steady excess
   gain from 2.664 to 2.667, and the loop's crossover, taken at the swing's
   integrator level, from 13.5 to 13.1 MHz.
6. The model bench's regulation run from the operating point with EN high,
   where the detector is armed (the run checks it), and at a 20 ps ceiling:
   23,239 to 14,882 time points at fast_cold. The target moved from 0.8137
   to 0.8167 V, the attack's ends from 0.6708 and 0.8309 to 0.6713 and
   0.8334 V, and the start-up error stayed 7.508%. The slew figure, an
   extrapolation to the OTA's saturation, moved from 279 to 180 V/us and
   did not move the start-up.

Not kept: the step bench from the operating point with the same kick, the
step at 100 ns and the run stopped at 250 ns. The loop had not settled by the
step: at tt the response gave no value (16.4 mV against a ripple of 3.7 mV
before the step), the overshoot at slow_cold went from 13.4 to 20.6%, and the
static change with 40 to 60 uA read 19.3% there, against 4.4% at fast_cold.
The bench keeps its EN edge, its step at 150 ns and its 300 ns.

The clean-clone CI run of 4ce5594, with items 5 and 6 as well, took 2763 s
and 288 CPU minutes: the spec runs 2269 s and the faults 455 s, the tank
fault's model bench now the shorter by its regulation run. Its runs of
unchanged decks took more CPU than the same decks in the run of 6a0f305 (the
macro runs 216 s on average against 185 s, the detector bench 4.6 against 1.9
minutes), so the two runs' totals cannot show items 5 and 6. Both aims stay
open. The next cuts are in the circuit the benches simulate rather than in
the benches: the trim bank's drive and bias (design review of the trim
landing, H4 and H6), whose first drive was not kept
(doc/notes/trim-drive-leakage.md).

## Merged fingers in the core's extraction

The extraction that signoff makes of the core lists every finger as its own
device: 134 MOS instances, of which the pair's two sides are 22 each and the
tail's two parts 34 each, for 13 distinct devices, two of them end dummies with every terminal on vss. Each instance costs a full
PSP evaluation at every Newton iteration. `make extract` now extracts the
core with Magic and ext2spice's `merge conservative`, which writes each group
of parallel fingers as one instance with M set (layout/extract.py), and
signoff/wakeclk.toml names that netlist as the core's extraction
(`extracted`). The script also drops the dummies, MOS and rppd, whose
terminals are all on one net, as signoff's LVS does, so the core simulates as
11 MOS and 9 rppd. signoff checks that the netlist matches the schematic. The wiring is
capacitance only, so the fingers share their nets exactly and the node
capacitances are the same to the last digit (142.4 fF in all). The merged
device takes one finger's source and drain areas, so the outer strip at each
row end loses some 0.3 um2 of junction.

The kit's models take M as a multiplier of the whole device. Their Vt and
mobility mismatch scale with 1/sqrt(M W L), as for the separate fingers, but
the width and length mismatch (4 and 2 nm sigma) is drawn once for the merged
device, as for one device of many fingers, where separate fingers would
average it. For the pair's 22 fingers of 0.13 um that is about 1.5% of
current a sigma against 0.3%, so the mismatch rows now see the core's
mismatch somewhat larger than before, never smaller.

`signoff sim signoff/wakeclk.toml BENCH --corner C --samples 0`, against the
same rows of the clean-clone CI run of 89b063c:

| Bench, corner | CPU before | CPU after | Figure before | Figure after |
|---|---|---|---|---|
| oscillator, tt (three runs) | 164, 162, 165 s | 127, 124, 127 s | 0.99376 GHz, 0.7776 V | 0.99379 GHz, 0.7776 V |
| noise, tt | 242 s | 188 s | -126.733 dBc/Hz | -126.732 dBc/Hz |
| model, fast_cold | 492 s | 364 s | 7.508% | 7.497% |

The oscillator's "before" runs were made beside the "after" runs of a first
version, at the same load; the other "before" figures come from the CI run,
under a different load. The first working netlists failed in two ways, which
doc/notes/extraction-pre-layout.md records.

## The kept drive and the drawn detector

The bank's drive in plain devices (152 MOS in place of 179, no kit cell) and
the merged core came to a quarter less CPU for a macro run in a paired run at
tt (`signoff sim signoff/wakeclk.toml macro --corner tt --samples 0`, the
three runs of the bench started together from 0d4640c and from the working
copy): 207.4, 208.3 and 207.2 s against 165.8, 158.0 and 156.1 s, with every
figure the same to the fourth digit.

The clean-clone CI run of 93c90b4, the first with the detector drawn and its
extraction in every macro run, took 211 ngspice CPU minutes against 235 in
the run of 89b063c: the spec runs 1702 s and the planted faults 397 s. The
detector's extraction holds 711 capacitors (130 of them zero) and many
internal nets, against nine wire estimates in its schematic, and its own
bench went from 4.4 to 7.3 CPU minutes over its 13 runs; the whole-macro runs
kept only part of their saving (macro 40.0 to 34.3 minutes, model 36.6 to
30.8, regulation_step 33.4 to 28.3, trim_search 26.0 to 24.1). So the drawn
blocks cost simulation time that the merge won back, and CI stays over its
30-minute aim. Not tried: a capacitance threshold in the extraction, which
would drop the 435 capacitors under 0.05 fF (5.6 fF in all) but touches the
comparator's balance, whose trip point moves 8 mV a femtofarad.

The clean-clone CI run of 8e4b50e, with the detector's fault and the step
bench's envelope mended and nothing else changed in the circuits, took 1872 s
and 186 CPU minutes: the spec runs 1499 s and the faults 355 s. The two runs
of the same circuits differed by 25 CPU minutes (211 against 186), the
machine's own spread again; the detector bench took 6.4 CPU minutes there.
The CPU aim of 200 minutes is met, and the 30-minute aim is missed by 72 s.

The clean-clone CI run of d36e2b4, with the faster comparator and its new rows
(one whole-macro run at slow_hot and five detector runs at 40 uA), took 3149 s
and 317 CPU minutes: the spec runs 2539 s and the faults 586 s. The five
largest benches each took 1.6 to 1.8 times their CPU time of the run of
8e4b50e (macro 30.7 to 56.2 minutes with one run more, model 28.4 to 45.2,
regulation_step 24.1 to 43.6, trim_search 22.2 to 35.5, oscillator 17.8 to
32.3), and the detector bench 10.9 minutes over its 18 runs. Two checks on the
same machine after that run:

| Run | CPU time |
|---|---|
| Buffer bench at tt, alone | 70.7 s |
| Same, eight copies side by side | 88 to 116 s |
| Same, in the CI run | 87.9 s |
| Macro bench at tt, detector of 663ff09, two runs side by side | 180.8 s |
| Same, present detector | 160.3 s |
| Macro bench at tt, in the CI run | 233.7 s |

So a run here takes about 1.5 times as long with every core busy, and the
faster comparator does not slow a whole-macro run. Both aims are missed in
this run, the CPU aim by 117 minutes as measured under that load. We did not
run the sign-off on two cores.

The clean-clone CI run of 615db6c, the same circuits with the comparator's
column placed by a computed edge (sub-aF changes in the extraction), took
2752 s and 283 CPU minutes: the spec runs 2266 s and the faults 459 s. Every
figure lies within 0.2% of that of d36e2b4 (regulation_static 5.529 against
5.537%, the largest change). So two runs of the same circuits a few hours apart differed by 34 CPU
minutes. The four model runs are four of the five longest (8.1 to 9.9
minutes each), so the model bench is the next place to cut.
