Design review
=============

The plan of wakeclk was reviewed before design work by reviewers who had not
written it and who worked from the specification and the plan alone. Each
finding below came with a failing case worked through by hand; the table keeps
the case, its severity, what we changed and which run now shows it. A second
reading of the plan added S1. A review of the first landing, made from its
netlists and the waveforms of a clean-clone sign-off run, added F1 to F5. A
review of the frequency-trim plan added T1 to T5, and a review of the drawn
core, the model and the logic added G1 to G7; both came in with the trim.
A review of the trim landing added H1 to H6: H1, the time that CI takes,
closed with the trim and opened again with the amplitude regulation, H2, H3
and H5 close with the regulation, and H4 and H6 come with the drawn trim
bank. A review of the amplitude regulation
plan added A1 to A5, which came in with the regulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The budget took 157 ohm at each drain, the figure of a parallel loss,
       while the tank has 3.14 ohm in series with each winding. The series
       tank gives about 548 ohm in the coupled mode, so the planned 4.5 mA
       tail would have swung 1.5 V a side.
     - high
     - One loss model, the series one, for every budget. The tail is 1.2 mA
       and the pair is sized for an excess gain near 3.
     - Rows tank_drain_impedance and tank_mode_q (benches/tank.sp) at every
       corner; the oscillator rows.
   * - R2
     - At slow_cold the pair's VGS left the tail too little headroom, and at
       slow_hot the triode onset of the pair capped the amplitude. No divider
       ratio met both with the old current.
     - high
     - Less current, so less overdrive, and VB at about 0.75 VDD. The oscillator
       bench prints the tail voltage (tail_v) beside the amplitude.
     - Oscillator bench at slow_cold and slow_hot (tank_amplitude, tail_v),
       and at the four crossing corners of doc/crossings.md.
   * - R3
     - With differential tuning alone the common mode holds only parasitic
       capacitance, and the transformer's anti-phase mode closes a
       common-mode loop with gain above 1 near 10 to 15 GHz.
     - high
     - Tuning split between capacitors to VSS and smaller differential ones,
       and no capacitor on the tail node.
     - Row common_mode_stability (benches/stability.sp) at every corner,
       worst over VB terminated with 10 fF to 100 pF; the oscillator bench's
       common-mode kick; the planted fault differential_tuning_only.
   * - R4
     - EN falling pulled VB to VSS at once while the tank rang down for about
       6 ns, so the pair saw up to 2 V from drain to gate at fast_cold.
     - high
     - EN low opens only the top switch of the divider, so VB decays through
       the bottom leg in about 20 ns.
     - Row drain_gate_peak: the oscillator bench drops EN inside its window
       and takes vdg_peak_v over the whole run.
   * - R5
     - The threshold was an IR drop that put the reference below the replica,
       and the shared bleed lifted the hold node, so det tripped with no
       swing at all.
     - medium
     - The reference is the replica's output raised by the threshold, and the
       replica runs at the current density of each hold follower.
     - Rows detector_quiet and detector_trip (benches/detector.sp) at every
       corner.
   * - R6
     - The hold capacitor kept the last burst's peak through power-down, and
       the StrongARM could keep a tripped decision, so a later burst was
       qualified on stale charge.
     - medium
     - EN low shorts the hold and reference nodes to VSS and holds the
       comparator in reset.
     - The stop bench's later burst, 100 ns after a stop while running,
       which gives no value unless det falls with EN and rises again (rows
       stop_restart_enable_to_clock and stop_restart_qualify at tt,
       slow_cold and fast_cold); the recount rows; pd_hold_v of the
       detector bench.
   * - R7
     - The 1 mV seed decays while the bias settles, and a .ic on an inductive
       node stores far more energy in the winding than in the capacitor.
     - medium
     - The bench injects the seed as a charge of 2.7 pF x 0.5 mV at each EN
       edge, too short for winding current.
     - Macro bench (startup_90_ns); the model bench's seed at every corner
       (row model_startup).
   * - R8
     - The old 4.5 mA tail gate took 15 to 27 ns to charge from IREF.
     - medium
     - The 1.2 mA tail, about 0.3 pF of mirror gate.
     - Macro bench at slow_cold, which prints the tail gate's settling time
       (tail_settle_ns) beside enable_to_clock_ns.
   * - R9
     - The thermal estimate used one winding's loss for R_T, and in steady
       state equation 17 fixes G_m1 R_T, so the excess gain cannot enter the
       flicker term through it.
     - medium
     - a = g_m1 R_T n (1 - n) with R_T from an AC run of the loaded tank; the
       flicker term takes the dc value of the effective ISF from the
       conduction angle, and the model sweeps a from 2 to 4.
     - tests/test_phase_noise.py; the noise bench at tt.
   * - R10
     - Thirteen whole-macro runs, faults that rerun macro rows and a power-down
       deck stepping at 1 GHz for 2 us took CI to the half-hour mark.
     - medium
     - The macro run stops 10 ns after its twelfth qualified edge (one
       burst since H1), the power-down deck lets its step grow once quiet up
       to a 50 ps ceiling, and the planted fault aims at the stability row.
     - The CPU time that each bench prints; the CI time of each landing.
   * - S1
     - No row failed when the clock was released early or its first pulse was
       a runt. A clock gate built open while ckdiv is high cuts the first
       pulse, and a gate left open from the first burst starts CLKOUT some
       70 ns early in the second, while divide_ratio and duty_pct still read
       right.
     - high
     - The macro bench, and the stop bench in its later burst, give no value
       unless CLKOUT stays low from EN until READY and again one divided
       period after EN falls,
       and its first high and low phases are at least 90% of the steady
       ones. The buffer's clock-gate latch is reset by EN low.
     - Every macro row (enable_to_clock, duty_cycle, function and their
       mismatch rows); tests/test_measure.py plants each case in a synthetic
       burst. One macro run at tt with the latch open while ckdiv is high gave
       a 1.47 ns first pulse and no value.
   * - F1
     - VB's divider was sized with its own 1.27 pF, but the gate tuning
       capacitors to VSS hang on VB through the gate windings. About 4 pF on
       3.3 kohm gave near 15 ns, and about 30 ns of the 51 ns start-up at tt
       waited for the bias.
     - medium
     - Nine matched 1 kohm rppd units (1.7 kohm at VB) and no capacitor of
       their own, so the gate capacitors give about 4.5 ns. In power-down VB
       still decays through the lower seven units in about 20 ns.
     - The macro bench's vb_settle_ns beside tail_settle_ns at every corner;
       doc/notes/vb-settling.md gives startup_90_ns and enable_to_clock_ns
       before and after at tt and slow_hot.
   * - F2
     - The shared mirror gate nbias carried about 20 mV peak to peak at twice
       the tank frequency, coupled from the tail node through the tail
       device, and the detector's and the buffer's mirrors copied it.
     - low
     - The detector and the buffer take nbias through a 1.6 ns rppd and
       cap_cmim low-pass, which leaves about 1 mV on their copies.
     - The oscillator bench's nbias_ripple_mv and copy_ripple_mv at every
       corner.
   * - F3
     - Nothing but EN low resets the macro. With EN high while VDD ramps,
       the qualifier, the clock-gate latch and the detector's latch start in
       any state and the arming capacitor is never precharged.
     - medium
     - EN must be held low while VDD ramps, stated in the README's port
       table. No power-on reset is added.
     - Row powerup_enable_to_clock (benches/powerup.sp): VDD ramps in 1 us
       with EN low, then EN rises and the macro qualifies normally.
       doc/notes/power-up-with-en-high.md records one run with EN high.
   * - F4
     - The detector's trip sat about 3 sigma inside the 0.20 V row under
       mismatch, and with a wider latch alone one of eight samples at tt did
       not trip at 0.20 V a side.
     - low
     - The StrongARM input pair is six times the first cut's area (12/0.2
       um), the latch pair 2/0.26 um, with the reference and arming
       capacitors resized to keep the reference settled before the first
       decision.
     - Rows detector_quiet_mismatch and detector_trip_mismatch, eight samples
       at tt, beside detector_quiet and detector_trip at every corner.
   * - F5
     - The buffer's 15% wider xn3o was said to make o2 and ck rest low, but
       by Pelgrom estimates the conversion offsets put the rest state high
       on about a third of dies.
     - low
     - The claim is dropped from the comment. Nothing downstream depends on
       the rest state.
     - None needed; doc/notes/buffer-rest-claim.md.
   * - T1
     - The planned bank switched 0.38 pF of 2.74 pF a node, 14% of the
       capacitance but only 7% of frequency end to end. At slow_hot code 0
       would reach 0.988 GHz and at fast_cold code 63 only 1.016 GHz, so the
       search would stop at a code end 1.2 to 1.6% from 1.000 GHz.
     - high
     - A bank of about 0.36 of the code-0 capacitance, its top held to about
       1.13 GHz at fast_cold (doc/notes/trim-code0-stress.md), with the fixed
       tuning shrunk so that code 32 stays near 1.00 GHz at tt.
     - Rows trim_range_high and trim_range_low (trim_curve) at every corner.
   * - T2
     - With the corrected bank, code 32 has its MSB's capacitance on through
       switches; at a switch Q of 30 the tank would lose about 8% of
       amplitude against a 13% margin at slow_cold, and the locked amplitude
       row judged at the worst code would fail at code 63.
     - high
     - Switches of minimum length with binary widths, the MSB section's Q
       about 170 at ss, 1.08 V, 85 C. The locked rows run at code 32 only;
       the amplitude at slow is judged again at the code that the search
       keeps. No extra tail current was needed.
     - Row trim_bank_q (the whole bank's Q at code 32, slow_hot);
       tank_amplitude at code 32 (locked) and trimmed_amplitude at every
       corner. The tank's drain impedance at slow is in signoff/pending
       (doc/notes/tank-impedance-with-bank.md).
   * - T3
     - The search keeps the largest code still at or above 250 MHz, so it
       can end a whole step high: 0.20% with 0.22% steps, 0.44% at the
       largest step the rows allow.
     - medium
     - The tester measures k + 1 as well and keeps the closer, and steps one
       code further where the two do not bracket the target
       (measure/trim.py).
     - Row trimmed_error at every corner; tests/test_trim.py.
   * - T4
     - Seven serial transients of about 2 minutes a corner, plus the
       oscillator at three codes, came to about 12 minutes of all 8 cores.
     - medium
     - The search runs on the curve from AC runs, scaled by one transient at
       code 32, the tester's first measurement; only codes k and k + 1 (one
       step more at most) and the corner's own supply and temperature run as
       transistor transients, four at most at the trim conditions.
     - The CPU time that trim_search prints; the CI time of the landing.
   * - T5
     - Sections to VSS alone move the common-mode capacitance by twice the
       share of the differential mode, so code 0 raises the common-mode
       resonance toward the case that oscillates.
     - low
     - Each section split like the fixed tuning, part to VSS and part across
       the pair of nodes.
     - Row trim_common_mode (cm_loop_gain_code_ends, codes 0 and 63) at every
       corner.
   * - G1
     - drain_gate_peak takes the maximum over the whole run, so at fast_cold
       it reads the static 1.321 V (VDD before EN, gates at 0 V), and the
       running peak, which the trim's code 0 raises, was not printed.
     - medium
     - The oscillator bench prints vdg_running_v over the steady window
       beside vdg_peak_v. At code 0 it first read 1.509 V at fast_cold; the
       bank's top was narrowed until it held (doc/notes/trim-code0-stress.md).
     - Rows drain_gate_running (code 32) and drain_gate_running_code0 at
       fast_cold; tests/test_measure.py.
   * - G2
     - The model bench, the noise bench and the stability deck each typed
       out the top level again to break the loop, so a bench could miss the
       bank.
     - high
     - circuits/wakeclk.spice holds wakeclk_open, the macro with the tank's
       gate windings and the bank on their own ports; wakeclk ties them to
       the pair's gates. The three benches instance wakeclk_open through
       measure/ngspice.py or the deck.
     - Rows model_startup, model_frequency, phase_noise and
       common_mode_stability, all with the bank present.
   * - G3
     - Six post scripts differed only in their bench's name.
     - low
     - One entry, benches/post.py, that takes the bench's name.
     - `duplicates` no longer lists them.
   * - G4
     - doc/crossings.md and doc/iref-range.md recorded runs made before the
       stability bench changed, and the bank changes the tank again.
     - low
     - Both rerun with the bank in, each naming the commit of its sources.
       The crossings meet every row but the tank's drain impedance where
       the passives are slow, ss_high_cold and ff_high_cold_slow_passives
       (491.8 and 492.1 ohm), as at the slow corners. At 40 uA the amplitude at slow misses as before (0.506 V);
       the power-down bench gave no value at slow until its step ceiling
       went to 50 ps (doc/notes/powerdown-bench-slow-start.md).
     - doc/crossings.md and doc/iref-range.md.
   * - G5
     - At slow_cold the tail node averaged 0.30 V and fell to 0.19 V at its
       trough, so the amplitude margin at slow looked set by the tail's
       headroom rather than by the reference.
     - medium
     - No tail current was added for the bank. Raising VB to 8/9 of VDD gave
       the tail 0.11 V and slow_cold 5% more amplitude, but the detector,
       whose replica sits on VB, stopped tripping at tt and slow_cold, and at
       0.8 VDD at slow_hot; VB stays at 7/9 of VDD and the detector's range
       of VB is recorded for later work (doc/notes/trim-code0-stress.md).
     - tank_amplitude at code 32 and trimmed_amplitude at every corner; the
       IREF range rerun.
   * - G6
     - The phase-noise figure was equation 22 alone, pair and tank, while the
       same bench estimated the tail's noise near 2 f0 and printed it apart.
     - medium
     - pn_1mhz_dbc sums every term that the bench estimates; the bench
       prints the pair-and-tank term and the tail term beside it, and the
       datasheet gives each.
     - Row phase_noise from the summed estimate; tests/test_phase_noise.py;
       the datasheet's phase-noise table.
   * - G7
     - A second phase-noise method, run outside the project, lies 3 to 4 dB
       below the equation-21 thermal term. Equation 21 is evaluated on the
       seed's single-ended equivalent, which holds half the oscillator's
       stored energy.
     - medium
     - The datasheet says on which circuit equation 21 is evaluated and what
       that means for the whole macro. A second method of the project's own
       measures each source's impulse sensitivity on the running macro
       (design/isf.py, `make isf`, outside CI).
     - doc/phase-noise-isf.md: -131.9 dBc/Hz at tt against the estimate's
       -126.7 dBc/Hz, about 3 dB of it from the single-ended equivalent and
       most of the rest from the pair's flicker term; its linearity and
       kT w0 / (2 Q E) checks hold.
   * - H1
     - CI took 58 minutes against its 30-minute aim. Thirteen whole-macro
       runs each ran two bursts at about 7 ps a step, because the
       qualifier's XSPICE devices cut ngspice's trtol from 7 to 1 for the
       whole circuit; every bench drove the static TRIM pins through kit
       buffers; the power-up bench ran its supply ramp at a 10 ps ceiling;
       and the long project runs started late, since signoff starts the runs
       in the order of the rows.
     - high
     - One burst in the macro bench, with the later burst after a stop moved
       to the stop bench under rows of its own; TRIM driven through 1 kohm
       from the code source; trtol set back to 7; the power-up ceiling at
       25 ps; the project rows ordered longest first. With the regulation
       every whole-macro run grew by about half, and the macro and mode
       benches went to a 20 ps ceiling, the oscillator bench to 10 ps, the
       trim search's transients to a harder kick and 33 ns, the noise
       bench's swing run to 10 ps and 200 ns, and the model's regulation run
       to a start from the operating point. Each step's CPU time and its
       effect on the figures are in doc/notes/simulation-time.md, with the
       profile that puts some 44% of every whole-macro step in the trim bank.
       The benches then took the core's own extraction with its parallel
       fingers merged (11 MOS in place of 134, layout/extract.py), and the
       bank's drive lost its kit cells (152 MOS in place of 179).
     - The CI time and the sign-off's CPU time of the clean-clone CI run
       named in the README (CI time): 186 CPU minutes, inside its aim, and
       1872 s, 72 s over the 30-minute aim, which stands in signoff/pending.
   * - H2
     - The amplitude was set open loop by IREF and by the tank's impedance,
       which grows with the square of the trim code's frequency. With the core
       extracted it kept only 7.5% of margin at slow_cold with 50 uA
       (0.645 V), missed at slow_cold and slow_hot with 40 uA (0.506 and
       0.523 V), and at fast_cold a wrong code 0 with 60 uA drove the pair to
       1.651 V from drain to gate.
     - high
     - Amplitude regulation: the tail in a fixed part F of 17 units and a
       regulated part R of 17, an integrating OTA loop and a fast attack path
       from the detector's hold node (circuits/regulator.spice, taps of the
       detector's replica divider), the two parts interleaved in the drawn
       core (doc/notes/core-split-tail-layout.md).
     - Rows amplitude_iref_low, amplitude_margin, drain_gate_peak_iref_high,
       enable_to_clock_iref_low, erased_code_start, regulation_static,
       regulation_overshoot and regulation_ringing (clean-clone CI run named in the README: 0.657 V at slow_hot with 40 uA, 0.725 V with 50 uA, 1.461 V at fast_cold with 60 uA and code 0, 5.7% from 40 to 60 uA); the spread in
       doc/amplitude-spread.md.
   * - H3
     - The power-down bench gave no value at slow_cold even at 50 uA: under
       its 1 ns step ceiling gear integration damped the 1 mV seed faster
       than the tank grew, and READY never rose.
     - medium
     - The deck's step ceiling is 50 ps through the whole run
       (doc/notes/powerdown-bench-slow-start.md).
     - The bench gave a value at all five corners (0.072 uA at tt, 0.0063
       at slow_cold, 0.019 at slow_hot, 0.30 at fast_cold, 1.145 at fast_hot,
       `signoff sim signoff/wakeclk.toml powerdown` at each, with the trim
       precharge in); the row stays at fast_hot.
   * - H4
     - The bank's eighteen drive cells leak about 0.7 uA at fast_hot with
       EN low.
     - medium
     - Partly fixed. A DC run of the bank alone shows that most of the leak
       is the gate oxide of the on switches, which hold VDD on their gates
       with EN low, not the cells. Two drives that gate the switches with EN
       cut the power-down current to 0.54 and 0.61 uA but slowed the start
       at slow_cold (start to 90% 71 to 72 ns against 49.9 ns), the second
       because the pair switches' channel charge lifts their floating
       cross-pair nodes when they turn on. The kept drive replaces the kit
       cells with plain devices and still holds the code with EN low
       (doc/notes/trim-drive-leakage.md).
     - powerdown_current at fast_hot (1.224 uA with the kept drive,
       `signoff sim signoff/wakeclk.toml powerdown --corner fast_hot`); the
       on switches' leakage stays until the cross-pair nodes have a path to
       VSS while the gates rise.
   * - H5
     - EN low grounds the bank's dividers, so after every EN rise the off
       nodes charged to VDD/2 through 0.23 Mohm, and the frequency over the
       200 ns after READY ran 0.058% (tt, code 30) and 0.081% (slow_cold,
       code 14) below the settled bank's, with off nodes down to -0.12 V.
     - low
     - A precharge of about 15 ns after EN rises drives every off node and
       divider mid node from a stiff half supply
       (doc/notes/trim-wake-precharge.md).
     - Rows trim_wake_frequency (within 0.02%) and trim_wake_off_nodes (at
       least -0.05 V) at slow_cold, code 14, from the trim_wake bench
       (-0.002% and -0.005 V in the run named in the README).
   * - H6
     - The tank's drain impedance at slow stays 2.7% under its 500 ohm, with
       the off-node bias in rppd, whose capacitance to the substrate adds
       loss.
     - low
     - Later work. rhigh at three lengths gave at best 496.7 ohm at
       slow_hot, and moved the bit weights enough to break the trim curve's
       monotonic row, so the bank needs sizing again around it
       (doc/notes/tank-impedance-with-bank.md). The bank's loss by part at
       slow_hot (benches/bank_loss.py, `make bank-loss`) is 2.39% of the
       tank's loss in the on switches and 1.53% in the bias resistors, of the
       2.8% that the row needs removed, so no bias resistor alone can meet it.
     - tank_drain_impedance at slow_cold and slow_hot, still in
       signoff/pending.
   * - A1
     - Every burst starts at F + R, so at fast_cold with 60 uA and code 0 the
       start would overshoot into the stress limit before a slow loop acts.
     - high
     - The attack pair, driven from the hold node against the limit tap one
       twelfth of the replica's VGS above the target, cuts the feed of R and
       pulls its mirror gate down within a few ns
       (doc/notes/regulator-attack-fed-r.md).
     - drain_gate_peak (locked, whole run, fast_cold) and
       drain_gate_peak_iref_high (60 uA, code 0) (1.321 V, the static peak before EN, and 1.461 V, 28 ns after EN).
   * - A2
     - A steering pair driven straight from the hold node has a static loop
       gain near 1 and leaves the amplitude near where the fixed tail puts it.
     - high
     - An OTA of DC gain near 50 integrating onto 0.25 pF sets R so that the
       hold node sits at the target tap (doc/notes/regulation-loop-stability.md
       for the five designs of the loop that were run).
     - regulation_static (+5.7% at fast_cold) and the step rows at every corner
       (overshoot at most 14.5% and ringing at most 3.4 time constants at slow_cold, slow_hot and fast_hot; 5.7 time constants at tt, and no value at fast_cold from a 67 MHz ripple of the attack path), two of which stay in signoff/pending.
   * - A3
     - F + R of 31 units gave too little amplitude at slow with 40 uA, and
       code 63 lowers the impedance by about 14%.
     - medium
     - F and R of 17 units each (34 in all), the wiring drawn for 2.04 mA;
       code 63 starts and qualifies at slow_hot with 40 uA.
     - amplitude_iref_low and erased_code_start (0.722 and 0.657 V at 40 uA; code 63 at slow_hot 150.0 ns from EN to clock).
   * - A4
     - The start-up model limited at the fixed tail and would settle high
       under regulation; the target settles after the hold node just after EN.
     - medium
     - The integrator is held at "R on" until the detector arms
       (doc/notes/regulator-hold-switch.md), and the model carries the target,
       the attack and the integrator in continuous time with its parameters
       from block runs (doc/notes/model-amplitude-loop.md).
     - model_startup at every corner (7.5% at worst, fast_cold, in the run named in the README).
   * - A5
     - A spread row over 5 corners, 3 currents and 3 codes would cost about
       120 CPU minutes in CI.
     - medium
     - `make spread` outside CI, with its results in doc/amplitude-spread.md.
     - The CI time and CPU time of the run named in the README (over its 30-minute and 200-CPU-minute aims, in signoff/pending).
   * - D1
     - At slow_hot, 40 uA and code 14 the comparator never decided within a
       ckdiv high phase, so no clock came.
     - high
     - Input pair 12/0.2 um, tail 8 um, nand2_2 clock gate
       (doc/notes/detector-decision-time.md).
     - enable_to_clock_kept_code_iref_low, detector_decision.
