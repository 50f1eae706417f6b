# The planted fault differential_tuning_only went uncaught

The planted fault moves all of the tank's tuning capacitance into the two
differential capacitors. This is the R3 slip from the design review. While VB
still had its own 1.27 pF capacitor, the fault gave a common-mode loop gain of
5.4 to 6.5 in the stability bench against a limit of 0.5, and the
common_mode_stability row caught it.

After F1 removed that capacitor, the fault gave at most 0.139 (fast_cold) in
the clean-clone sign-off run of the landing that drew the core. The row
passed, so the fault went uncaught, and it stood in signoff/pending as a
listed miss.

## Cause

The common-mode loop closes through the centre tap of the gate windings, which
is VB. The stability bench left VB with only the divider's 1.7 kohm and a few
tens of fF, because the lumped transformer has no capacitance at its centre
tap. That termination is the most favourable one the loop can see, and it
opened the loop even with no gate capacitance to VSS. A drawn transformer has
capacitance from its centre-tap metal to the substrate. The VB wire from the
core adds more, and a user may decouple VB. So the bench judged the common mode
at a boundary the product never has.

We did not put a capacitor back on VB to get the fault caught. It would slow
VB again, and it would serve only the test.

## Fix

The stability bench now sweeps a capacitance from VB to ground in its
common-mode runs. The sweep runs from the macro's own 10 fF wire load through
30, 100 and 300 fF and 1, 3 and 10 pF to 100 pF, which is an AC short above
0.1 GHz. cm_loop_gain is the worst case. The differential runs keep the wire
load, because VB is a virtual ground in that mode.

`signoff sim signoff/wakeclk.toml stability --corner C` on the extracted core
gave these figures:

| Corner | Product, worst | Its VB load | Fault, worst |
|---|---|---|---|
| tt | 0.074 | 100 pF | 4.19 |
| slow_cold | 0.085 | 100 pF | 4.94 |
| slow_hot | 0.075 | 100 pF | 4.90 |
| fast_cold | 0.090 | 100 pF | 4.18 |
| fast_hot | 0.075 | 100 pF | 8.92 |

With the fault at fast_cold, 30 fF on VB is enough to reach 0.64, and 300 fF
gives 4.2 near 11.8 GHz. With the split tuning, the product stays below 0.1
from the wire load to the short, so it does not depend on how VB is
terminated.

The fault is caught again. A configuration with only this bench, its row and
the fault passed its fault check (`signoff run` of a development
configuration, 22 s). In the clean-clone sign-off run of commit 63fedac, the
faults check passed 4 of 4 and the common-mode row read 0.074 to 0.090.

## Again uncaught with the trim bank

The trim bank puts switched capacitors from every tank node to VSS, part of
each section, as the plan asks (design review, T5). With the fault, the fixed
tuning has no capacitor to VSS, but the bank's capacitors still hold the
common mode. With the first bank the stability bench gave 0.10 at tt and 0.12
at fast_cold at code 32, and trim_curve gave 0.20 at code 0 and fast_cold
(`signoff sim` of each bench on a copy with the patch, core extracted). With
the bank as kept, the sign-off fault check in the clean-clone run of db4dcf2
gave 0.117 to 0.138 over the five corners (worst at fast_cold), all under
0.5. The slip no longer makes the common mode oscillate, so no row
fails and the fault is a listed miss in signoff/pending again. It stays in.
We did not take the bank's capacitors to VSS out, which the fault would need
to be caught, because that is the weaker design that T5 names.
