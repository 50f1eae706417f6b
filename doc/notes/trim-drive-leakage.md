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

## Attempt 2

The drive now gates tb with EN in two stages and has no kit cells. Per bit, a
three-device gate makes gate_b: a PMOS from VDD on the code pin, a PMOS from
VDD on EN, and an NMOS on the code pin from gate_b down to en_b. A shared
inverter makes en_b, and its 10 um NMOS pulls every on bit's gate_b low when EN
rises. An inverter from gate_b drives tb. Its PMOS is 0.25 um long because it
is off across VDD in power-down, and at fast_hot against slow_cold it gives
about four times the drive per nA of leakage that 0.13 um does. The PMOS
widths follow each bit's gate load (1928 um of switch at the MSB):

| Bit | Switch gate width | tb PMOS | tb NMOS | gate_b devices |
|---|---|---|---|---|
| 5 | 1928 um | 60 um | 10 um | 5 um |
| 4 | 964 um | 30 um | 5 um | 2.5 um |
| 3 | 482 um | 15 um | 2.5 um | 1.2 um |
| 2 | 241 um | 8 um | 1.2 um | 0.6 um |
| 1 | 120 um | 4 um | 0.6 um | 0.6 um |
| 0 | 60 um | 2.5 um | 0.5 um | 0.6 um |

The divider's top is a 1 um PMOS per bit, gated by the code pin, from a shared
rail that a PMOS gated by en_b (6 um at 0.25 um) holds at VDD while EN is
high. The precharge gate is unchanged except that its PMOS and NMOS take the
code pin in place of tb, so an on bit's pg stays low while tb rises. The
shared precharge logic is the same circuit, with xhalfp at 36 um and 0.35 um
in place of 16 um and 0.13 um (the same drive at a quarter of the
leakage), xprep at 0.25 um, and the pre_b NAND's NMOS at 1 um to drive
xhalfp's larger gate. The bank has 158 MOS instances in place of 179, 74 of
them in the drive.

A transient of the bank alone behind the macro's EN buffer (40 fF on eni) at
slow_cold puts every on bit's tb above 0.9 VDD 0.94 to 1.13 ns after eni
crosses VDD/2 at code 63, and 1.01 ns for the MSB at code 32. An on bit's pg
peaks at 0.06 V, the same coupling as before. When EN falls, tb is below 0.1 V
some 1.3 to 1.6 ns after eni. A DC run of the bank alone at fast_hot with EN
low gives 0.124 uA at codes 0, 32 and 63, against 0.147, 0.787 and 1.407 uA
for the kept bank. About 70 nA of it is the tb PMOS, 21 nA the en_b NMOS and
15 nA xhalfp.

With the bank on the schematic and the core extracted (`signoff sim
signoff/wakeclk.toml BENCH --corner C --samples 0`, with the options shown, on
a working copy):

| Bench and corner | Figure | Kept bank | Attempt 2 |
|---|---|---|---|
| powerdown, fast_hot | power-down current | 1.268 uA | 0.607 uA |
| macro, slow_cold | EN to clock | 136.2 ns | 135.3 ns |
| macro, slow_cold | start to 90% of final amplitude | 49.9 ns | 71.2 ns |
| macro, slow_cold, 40 uA | EN to clock | 150.0 ns | 149.0 ns |
| macro, slow_cold, 40 uA | start to 90% of final amplitude | 62.0 ns | 86.9 ns |
| trim_wake, slow_cold, `--at trim_code=14` | frequency after READY | -0.002% | -0.003% |
| trim_wake, slow_cold, `--at trim_code=14` | lowest off node | -0.0049 V | -0.0101 V |
| trim_curve, slow_hot | code 0, code 63 | 1.03698, 0.88115 GHz | 1.03682, 0.88121 GHz |
| trim_curve, slow_hot | largest step, Q at code 32 | 0.3127%, 152.6 | 0.3111%, 152.6 |
| trim_curve, fast_cold | code 0, code 63 | 1.12664, 0.96965 GHz | 1.1265, 0.96971 GHz |
| trim_curve, fast_cold | largest step, Q at code 32 | 0.2822%, 202.6 | 0.2839%, 202.7 |
| oscillator, fast_cold, `--at iref=60u --at trim_code=0` | bank switch stress | 1.327 V | 1.325 V |
| oscillator, fast_cold, `--at iref=60u --at trim_code=0` | drain-to-gate peak, whole run | 1.461 V | 1.457 V |
| mode_stop, fast_cold | EN fall to CLKOUT low | 0.501 ns | 0.522 ns |
| mode_stop, fast_cold | drain-to-gate peak in the ring-down | 1.298 V | 1.292 V |
| mode_stop, fast_cold | EN to clock after the stop | 106.7 ns | 106.7 ns |
| macro, tt | EN to clock | 116.1 ns | 117.1 ns |
| macro, tt | start to 90% of final amplitude | 35.3 ns | 37.3 ns |

Every trim row stays met, and both trim_curve runs stay monotonic. The
oscillator bench now writes the drive's new nets (the code pins, en_b, rail,
and each bit's gate_b and high), because its stress row covers every MOS in
the bank.

The power-down current falls to less than half, and EN to clock at slow_cold
is a little faster, but the start to 90% amplitude is as slow as in attempt
1, so this drive misses the start-speed aim as well. The fast tb does not help
because the delay is not the cause. An on bit's switches now turn on with EN,
and the channel charge of each pair switch comes out of its cross-pair nodes
(ap, an), which have no path to VSS other than their 0.23 Mohm bias
resistors. In the bank-alone transient at code 32 the MSB's nodes jump to
about 0.2 V when tb rises and are still at 0.19 V 15 ns later, so the MSB's
pair switches are weak through the whole amplitude build-up. A trial run of
the macro bench at slow_cold with ideal 1 kohm switches from the MSB's four
cross-pair nodes to VSS, closed from 5 to 20 ns, gave back the kept bank's
envelope (0.74 V at 50 ns and the overshoot at 60 ns, against 0.61 V and none
without them). Closed from 5 to 8 ns only, the same switches gave a start to
90% of 49.3 ns and EN to clock of 136.1 ns, so the nodes need the path only
while tb rises.

Some smaller figures also moved the wrong way. The lowest off node in the
wake run is -0.0101 V against -0.0049 V, EN to clock at tt is 1 ns later, and
EN fall to CLKOUT low at fast_cold is 0.02 ns later. With EN high at
slow_cold the off bits' mid sits 11 to 25 mV below VDD/2, against 3 to 13 mV
with the kit cells, because the rail and the 1 um divider PMOS drop more than
the AND gate's output did.

A drive that gates tb with EN therefore needs a low-impedance path to VSS on
the on bits' cross-pair nodes while tb rises. The precharge switches are the
natural path, with pg high on the on bits while half is still at VSS, but that
breaks the rule that an on bit's pg stays low after EN, and the precharge
would have to start a few ns later. A clamp device in trim_section would do
the same but changes the section. Until one of these is settled, attempt 2 is
not a replacement for the kept drive.

## Attempt 3, kept

The kept drive now does the kit cells' job with plain devices, and tb still
follows the code pin with EN low, so the on switches stay on in power-down
and the start is as before. Per bit: an inverter at the pin (PMOS 1 um, NMOS
0.5 um) makes tb_n, an inverter from tb_n drives tb (PMOS 2 um at 0.25 um,
NMOS 2 um), and one PMOS gated by tb (4 um) feeds the divider from a shared
rail. A shared inverter makes en_b, and a PMOS gated by en_b (12 um at
0.25 um) holds rail at VDD while EN is high. The precharge gate and the
shared precharge logic are unchanged. The bank has 152 MOS instances in place
of 179, and no kit cell.

Two sizes were learnt the hard way in the wake run at slow_cold with code 14
(`signoff sim signoff/wakeclk.toml trim_wake --corner slow_cold --at
trim_code=14`), whose row reads the frequency in the 200 ns after READY
against its settled value (within 0.02%):

| Variant | Frequency after READY |
|---|---|
| Kept kit cells (clean-clone CI run of 89b063c) | -0.002% |
| tb drive of 1 and 0.5 um, the precharge logic of attempt 2 | -0.0067% |
| Stronger divider PMOS and rail, same tb drive | -0.0087% |
| tb drive of 2 and 2 um, same precharge logic | -0.0066% |
| tb drive of 2 and 2 um, the kept precharge logic | -0.002% |

The off nodes dip by some 0.2 V when the precharge ends and recover through
their bias resistors over hundreds of ns. With attempt 2's precharge logic
(xhalfp at 0.35 um, xprep at 0.25 um) the dip grew, from 0.14 to 0.21 V on
bit 0's drain section, which the wake figure shows. We did not trace how,
and the kept sizes stay. The tb inverter is wider than the kit's inv_1, so
that an off bit's tb holds against the swing that couples into the switch
gates, though the runs above do not separate that effect.

With the core extracted and the bank on the schematic (`signoff sim
signoff/wakeclk.toml BENCH --corner C --samples 0`):

| Bench and corner | Figure | Kit cells | Attempt 3 |
|---|---|---|---|
| powerdown, fast_hot | power-down current | 1.268 uA | 1.224 uA |
| macro, slow_cold | EN to clock, start to 90% | 136.2, 49.9 ns | 136.2, 49.89 ns |
| macro, slow_cold, 40 uA | EN to clock, start to 90% | 150.0, 62.0 ns | 150.0, 62.03 ns |
| trim_wake, slow_cold, code 14 | frequency after READY, lowest off node | -0.002%, -0.0049 V | -0.002%, -0.005 V |
| oscillator, fast_cold, 60 uA, code 0 | bank switch stress, drain-to-gate peak, running peak | 1.327, 1.461, 1.280 V | 1.327, 1.460, 1.280 V |
| trim_curve, slow_hot | code 0, code 63, largest step, Q at code 32 | 1.03698, 0.88115 GHz, 0.3127%, 152.6 | 1.0370, 0.88125 GHz, 0.3112%, 152.7 |
| trim_curve, fast_cold | code 0, code 63, largest step, Q at code 32 | 1.12664, 0.96965 GHz, 0.2822%, 202.6 | 1.1266, 0.96974 GHz, 0.2844%, 202.7 |
| mode_stop, fast_cold | EN fall to CLKOUT low, ring-down peak, later EN to clock | 0.501 ns, 1.298 V, 106.7 ns | 0.486 ns, 1.295 V, 106.7 ns |

The trim_curve and mode_stop runs were made with attempt 2's precharge logic
and a weaker tb drive, before the last two rows of the wake table; neither
bench depends on either. The power-down current falls only by the kit cells'
share, because the on switches' gate leakage stays, so H4 stays open for the
power-down current. The oscillator bench saves the drive's new nets (the
code pins, en_b, rail, and each bit's tb_n and high), because its stress row
covers every MOS in the bank.
