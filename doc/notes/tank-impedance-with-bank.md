# The tank's drain impedance fell under 500 ohm at slow with the trim bank

The tank bench measured the tank alone until the trim bank came in. The bank
adds its capacitance in place of part of the fixed tuning, so the tank alone
would now resonate near 1.15 GHz and read far above its 660 ohm and Q of 21.
The bench therefore measures the tank with its bank at code 32, the untrimmed
code, with EN high and the code driven through kit cells, as the oscillator
runs it.

With the first bank, the drain impedance was 542.9 ohm at tt, 495.9 ohm at
slow_cold and 493.9 ohm at slow_hot, against at least 500 ohm; the mode Q was
17.3 at slow_hot against at least 17. Before the bank it was 503 ohm at
slow_hot. The bank as kept, with its top narrowed and more fixed tuning
(doc/notes/trim-code0-stress.md), runs the tank about 1% lower and gives
534.6 ohm at tt, 488.3 ohm at slow_cold and 486.5 ohm at slow_hot, Q 17.2 at
slow_hot.
These and the attempts below are `signoff sim signoff/wakeclk.toml tank
--corner C --samples 0` runs of the schematic tank and bank.

## Cause

At code 32 the MSB's sections are on, about 0.4 pF a node through switches
with a Q of about 170 at slow, and the five lower bits are off, their
capacitors in series with the switches' junctions and held at VDD/2 through
rppd. Both add loss to a tank whose own Q is about 18.

## Attempts

1. MSB switches twice as wide (870 um to VSS, 390 um across): 500.8 ohm at
   slow_hot, 501.8 ohm at slow_cold, met. But the wider switch's off
   capacitance took the MSB's weight from 32.3 to 22.4 LSB, so the curve was
   no longer monotonic and its largest step was 1.92% (trim_curve at
   slow_hot). Not kept; keeping the weight would need a larger MSB capacitor
   again, with more off capacitance.
2. Bias resistors of the off nodes twice as long (870 um): 485.8 ohm at
   slow_hot. The rppd's own capacitance to the substrate adds more loss than
   its lower conductance saves.
3. Bias resistors half as long (218 um): 491.5 ohm at slow_hot, and 498.4 ohm
   with the wider MSB switches of attempt 1. The conductance now costs more
   than the capacitance saves.

The attempts were made on the first bank. The row stays in signoff/pending
with the kept design's figure, 486.5 ohm at slow_hot; the best figure of a
design that kept the trim rows met was 493.9 ohm, with the first bank, whose
code 0 broke the running drain-to-gate limit. The locked rows that the impedance serves hold: the tank amplitude
at slow is judged by the oscillator bench at code 32.

## The off-node bias in rhigh (design review of the trim landing, H6)

rhigh has about five times rppd's sheet resistance, so a bias resistor of the
same value has a fifth of the area and of the capacitance to the substrate.
Three lengths were tried on the kept bank, every other size unchanged, each a
`signoff sim signoff/wakeclk.toml tank --corner slow_hot,slow_cold` run of a
working copy (schematic tank and bank):

1. 76.5 um, about 0.23 Mohm as before: 495.2 ohm at slow_hot and 499.4 ohm at
   slow_cold, mode Q 17.31.
2. 40 um, about 0.12 Mohm: 488.3 and 494.5 ohm. The conductance costs more
   than the capacitance saves, as with rppd.
3. 153 um, about 0.45 Mohm: 496.7 and 499.7 ohm, mode Q 17.42.

None meets 500 ohm at slow_hot. The third also moves the trim curve, because
the bias resistors' capacitance is part of each off section's capacitance
and the bit weights were sized with it: the curve was no longer monotonic at
any corner, its largest step read 0.445% at slow_cold (at most 0.44), and code
0 rose from 1.037 to 1.050 GHz at slow_hot and from 1.127 to 1.141 GHz at
fast_cold (trim_curve at the five corners). rhigh therefore needs the bank's
capacitors and the fixed tuning sized again, and code 0's stress checked at
the new top; that is not done, and the bank keeps rppd.

## Where the bank's loss goes

benches/bank_loss.py (`make bank-loss`) runs the tank bench's circuit at
resonance, takes every bank device's terminal voltages there, and weights
them with the device's own admittance matrix at its operating point, from an
AC run of a copy of the device alone. At slow_hot and code 32, with the kept
bank (rppd bias, schematic tank and bank, run of 7d13ca0), the bank takes 3.98% of the power
put into the drains:

| Part | Share of the loss | Drain impedance with the part lossless |
|---|---|---|
| Switches on | 2.39% | 497.8 ohm |
| Bias resistors | 1.53% | 493.4 ohm |
| Capacitors (the MIM's series resistance) | 0.056% | 486.2 ohm |
| Switches off | 0.006% | 485.9 ohm |
| Precharge switches | 0.0007% | 485.9 ohm |
| The whole bank | 3.98% | 506.0 ohm |

The drain impedance is 485.9 ohm, as the tank bench reads it, so the other
96% of the loss is the tank's own. The row needs 2.8% of the loss removed,
more than either the switches or the bias resistors carry alone, so no
change of the bias resistors can meet it; the on switches would have to lose
about half of their loss as well, at the cost of off capacitance that the
trim range sets (attempt 1 above).
