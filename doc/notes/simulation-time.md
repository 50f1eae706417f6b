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
