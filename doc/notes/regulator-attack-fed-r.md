# The attack pair fed R instead of cutting it

The first regulator had the attack pair's hold-side drain on nreg, to pull the
feed's current away from the regulated half of the tail. At fast_cold with
50 uA and code 32 the tank ran at 1.014 V with a drain-to-gate peak of 1.48 V
over the run, and the hold node sat 0.1 V above the limit tap, where the pair
should have held R off. This and the runs below are the oscillator bench on
the schematic core (`signoff sim CONFIG oscillator --corner fast_cold
--samples 0`, with a working configuration that listed the regulator among
the cells).

## Cause

At fast_cold the hold node is near 1.0 V, so the pair's common source sits
near 0.57 V, above nreg (0.38 V). The hold-side device then conducted from its
source into nreg, and the limit side's current from VDD reached R through it.

## Fix

The attack pair's hold-side drain now feeds a PMOS diode, and two mirror
outputs act on R. One sources the attack current into the feed mirror's diode,
so the mirror passes nothing on to nreg once the attack current exceeds the
steering current. The other, at half the current, pulls nreg down through an
NMOS mirror, because without a feed nreg only empties through its own
one-unit diode, and that slows as it empties. With both, the same corner ran at
0.853 V, and at fast_cold with 60 uA and code 0 the whole-run peak fell from
1.522 V to 1.443 V.
