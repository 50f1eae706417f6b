# The trimmed frequency was low for some 200 ns after READY

EN low grounds the bank's dividers, so at every EN rise the inner nodes of the
off sections started at 0 V and charged to VDD/2 through their 0.23 Mohm bias
resistors, with time constants of some hundreds of ns at the MSB. Until they
settled, the off capacitance was larger than in steady state, and the
frequency after READY ran below the settled one that trimmed_error measures
from an operating point with EN high. The same nodes dipped to -0.12 V during
start-up, where the switches' junctions begin to conduct.

The trim_wake bench shows it: at a kept code it runs the macro from EN to
200 ns after READY and compares the mean frequency over those 200 ns with a
transient of the settled bank at the same code and step, and it gives the
lowest voltage of any off node over the run. Before the fix, with the core
extracted (`signoff sim signoff/wakeclk.toml trim_wake --corner tt --at
trim_code=30` and the same at slow_cold with code 14, at a 5 ps step):

| Corner, code | Mean over 200 ns after READY | First 50 ns | Lowest off node |
|---|---|---|---|
| tt, 30 | -0.058% | -0.081% | -0.122 V |
| slow_cold, 14 | -0.081% | -0.111% | -0.120 V |

Fix: a precharge. For about 15 ns after EN rises (an rppd and cap_cmim delay
on EN) a half-supply source of about 0.27 kohm, two equal rppd legs switched
from VDD and VSS, drives every off node and every divider's mid node through a
2 um NMOS switch each. A bit that is on passes no precharge, because its nodes
sit at VSS through its switches, and the half supply would otherwise be pulled
down. The same runs then gave +0.004% and +0.0003% over the 200 ns and
-0.006 V and -0.005 V at the lowest off node. The precharge switches' junctions
add to the off capacitance, and the settled frequency at the kept code fell by
0.04% at tt and 0.07% at slow_cold, which the trim search takes up.

The sign-off row runs the bench at slow_cold with code 14, where the error was
largest, at a 10 ps step for both runs to save CPU time: +0.002% and
-0.005 V there, and +0.007% and -0.006 V at tt with code 30, each run about
7 CPU minutes.
