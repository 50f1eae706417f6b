# The planted fault differential_tuning_only is no longer caught

The planted fault moves all tuning capacitance of the tank into the two
differential capacitors, the slip of R3 in the design review. Until VB lost
its own 1.27 pF capacitor (F1), it gave a common-mode loop gain of 5.4 to 6.5
in the stability bench, against a limit of 0.5, and the row
common_mode_stability caught it.

In the clean-clone sign-off run of the landing that drew the core, the fault's
run gave at most 0.139 (fast_cold), so the row passed and the fault was not
caught. The common-mode loop of R3 closes through the gate windings' centre
tap. With the 1.27 pF capacitor, VB was an AC ground at 10 to 15 GHz. Without
it, VB sees the divider's 1.7 kohm and a few tens of fF, which opens that loop
even when the gates have no capacitance to VSS.

We did not put a capacitor back on VB to make the fault caught, because it
would slow VB again and serve only the test. The fault stays in the
configuration and is listed in signoff/pending as a miss.

Note that the tank is a lumped model with no winding capacitance to the
substrate. A drawn transformer will have some at its centre taps, and that
could close the loop again. The split tuning stays, and the stability bench
should be run again once the transformer has a model with that capacitance.
