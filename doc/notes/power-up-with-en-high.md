# Power-up with EN already high

The macro has no power-on reset. Only EN low resets the qualifier, the
clock-gate latch, the divider and the detector's latch, and precharges the
arming capacitor. If the EN line defaults high, all of these can start in any
state while VDD ramps. If qualified started at 1, READY would be high and
CLKOUT would run from the first ckdiv edge, on about 25 mV a side of gate
swing.

We did not add a power-on reset. EN must be held low while VDD ramps, and the
README's port table says so. The row powerup_enable_to_clock (benches/powerup.sp)
ramps VDD from 0 in 1 us with EN low and raises EN 20 ns after the ramp. At tt
the first qualified edge came 114.1 ns after EN, with the clock checks of the
macro bench and 18 ckdiv edges from det to READY (`signoff sim` of the
powerup bench at tt, extracted core).

To see what the macro does against that condition, one run of a copy of the
deck (not part of the project) let EN follow VDD up the same 1 us ramp, at tt
with the extracted core. A 1 mV seed every 100 ns stood in for noise.

| Event | Time | VDD | Tank, share of final amplitude |
|---|---|---|---|
| Tank at 10% | 643 ns | 0.77 V | 10% |
| det rises | 657 ns | 0.79 V | 57% |
| READY rises | 733 ns | 0.88 V | 88% |
| First CLKOUT edge, full width | 737 ns | 0.89 V | |
| Tank at 90% | 777 ns | 0.93 V | 90% |

READY and CLKOUT came up some 40 ns before the tank reached 90% of its
amplitude, with VDD still under the 1.08 V minimum. In this run the latches
came up low and the qualifier counted its 18 edges normally. That is not
proof of a safe power-up. The cosimulated qualifier sees its inputs through
bridges with a fixed 0.6 V threshold, so it reads EN as low until VDD passes
about 0.6 V, which acts like a power-on reset that the real logic will not
have, and the transistor latches of a symmetric simulation start low.
