# The bank's drive and the power-down current

With EN low the macro draws 1.268 uA at fast_hot, and the bank some 0.79 uA
of it at code 32. The design review of the trim landing put this on the
eighteen kit cells of the drive (H4), but a DC run of the bank alone at
fast_hot shows that the cells and the precharge logic together leak only
about 0.15 uA. The rest is gate leakage of the switches that are on. The
drive lets tb follow the code with EN low, so at code 32 the MSB's switches,
some 1.9 mm of width, hold VDD on their gates with every other terminal at
VSS. The same DC run gave 0.79 uA at code 32, 0.15 uA at code 0 and 1.41 uA
at code 63, and 0.15 to 0.16 uA at every code with tb tied to VSS.

The kit's leakage also sets the lengths of any new drive. At fast_hot an off
sg13_lv PMOS of 1 um width leaks 4.3 nA at 0.13 um and 0.33 nA at 0.5 um,
while the NMOS leaks least at minimum length (1.9 nA at 0.13 um against 13 nA
at 0.5 um), so only PMOS devices that block VDD with EN low gain from length.

## Attempt 1, not kept

A drive that gates tb with EN. A shared inverter makes en_b and a PMOS header
(24 um at 0.25 um) gives the bank a supply that EN low cuts. Per bit, an
inverter at the pin (PMOS 0.5/0.5 um, NMOS 0.5/0.13 um) makes code_b, a
three-device gate from the cut supply gives tb = code and EN (1 um on bits 0
to 2, then 2, 4 and 8 um), and one PMOS from the supply, gated by tb, powers
the divider. The half source's PMOS went from 16 um at 0.13 um to 32 um at
0.25 um, the same strength at fast_hot with a third of its leakage. The bank
then had 158 MOS instances in place of 179.

With the bank on the schematic and the core extracted (`signoff sim
signoff/wakeclk.toml BENCH --corner C --samples 0` on a working copy):

- powerdown at fast_hot: 0.542 uA against 1.268 uA, the bank alone some
  56 nA at code 32;
- trim_wake at slow_cold, code 14: -0.0035% and -0.0052 V, against
  +0.0007% and -0.005 V;
- trim_curve at slow_hot and fast_cold: every trim row met, with figures
  within 0.001 GHz and 0.03 points of step of the kept bank's;
- macro at slow_cold: EN to clock 138.2 ns against 136.2 ns, but the start
  to 90% of the final amplitude 72.5 ns against 49.9 ns (with 40 uA 88.8
  against 62.0 ns).

The last is why it was not kept. An on bit's tb now rises after EN, through
the header and a gate of a few um into the MSB's gate capacitance of some
pF, and reaches about 1.05 V only 12 to 15 ns after EN. The tank starts
without the on sections and takes them on while it grows, and the on
sections' cross-pair nodes start some 0.1 V high and settle through their
bias resistors over hundreds of ns. The precharge pulse also leaked onto an
on bit's pg gate until tb caught up (0.58 V for 3 ns on bit 3, and 0.39 V for
about 1 ns with the wider gates above). A slower start moves the start-up
model's transistor reference and the stretch row on the start, so the drive
needs tb up within a nanosecond or two of EN, from drivers sized for the
switches' gate capacitance, before it can replace the kit cells.

The powerdown figure also shows that some 0.48 uA lies outside the bank, so
the review's aim of about 0.4 uA at fast_hot needs work on the other blocks
as well. The stop bench's ring-down, where the switches would now open when
EN falls, and the oscillator bench's code-0 stress rows were not run with
this drive.
