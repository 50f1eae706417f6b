# Phase noise from impulse sensitivity functions

The noise bench (benches/noise.py) estimates the phase noise from the
expressions of Phase noise analysis in CMOS differential Armstrong oscillator
topology, Section 2, fed with block simulations. As a second and independent
method we measure each noise source's impulse sensitivity function (ISF) on
the running macro and weight it with the source's noise along the cycle, as in
A general theory of phase noise in electrical oscillators (Hajimiri and Lee),
Sections III and IV. design/isf.py does this as a command bench of
design/isf.toml, and `make isf` runs it beside the noise bench and writes this
page. It is not part of `make check` or CI.

## Method

The whole macro runs at tt from the netlists that signoff supplies: the
schematic blocks with the core's extraction, as every bench has them. After
200 ns the amplitude loop has settled, and one run then takes 160 small charge
impulses, 4.06 ns apart (4 cycles and 1/32 cycle), so that each source's 32
impulses walk once around the cycle. Their phases are read from the tank's
rising zero crossings in a second run, which has the same sources at zero
amplitude and so takes the same time steps until the first impulse. Each
impulse's phase step is the change of the mean delay of the tank's zero
crossings against the unkicked run, from 2 cycles after the impulse to just
before the next one. The sensitivity in rad/C is that step over the impulse's
charge.

| Port | Kicked between | Charge | Noise weighted |
|---|---|---|---|
| pair_p | dp and tail | 5 fC | channel of the pair device on dp |
| tail | tail and VSS | 10 fC | channels of the fixed and regulated tail parts |
| pair_n | dn and tail | 5 fC | channel of the pair device on dn |
| winding_d | across rdp | 50 fC | rdp, and rdn by symmetry |
| winding_g | across rgp | 50 fC | rgp, and rgn by symmetry |

A current across a winding's series resistor is the Norton form of a flux
impulse in series with the winding, so the windings' loss is kicked as flux. A
third run repeats the pair_p and tail impulses at half size, to check that the
steps scale with the charge.

Each device's channel noise comes from ngspice .noise of the device line as
the netlist has it, held at the node voltages of the unkicked run at each
impulse's phase. A white part S and a 1/f part S_fl are fitted to its
densities at 1 MHz and 1 GHz. With the sensitivity s(x) at phase x, each
source gives

    L_white = mean(s^2 S) / (2 dw^2)
    L_flicker = mean(s sqrt(S_fl))^2 / (2 dw^2)

at dw = 2 pi 1 MHz, the means taken over the cycle. The second line is how the
ISF's DC value up-converts 1/f noise. Where an ISF is quoted without units it
is normalised to q_max = 2E/V, the charge of the differential tank at its
amplitude V with stored energy E. The trim bank's switches, the regulator's
OTA and the detector are not kicked.

## Results

The run was `signoff sim design/isf.toml isf --corner tt --samples 0 --out
/tmp/isf_final` at commit 5b65d0c-dirty, corner tt, with 1813 s of ngspice CPU
time for the ISF bench. The noise bench's figures
come from `signoff sim signoff/wakeclk.toml noise --corner tt --samples 0` on
the same commit.

| Term at 1 MHz (dBc/Hz) | Noise bench | ISF | Difference (dB) |
|---|---|---|---|
| pair thermal and tank | -129.94 | -134.17 | -4.23 |
| pair flicker | -135.66 | -155.64 | -19.98 |
| tail, fixed part | -132.65 | -137.54 | -4.89 |
| tail, regulated part | -136.56 | -140.59 | -4.03 |
| loop (OTA and detector) | -141.35 | not kicked | |
| sum | -126.73 | -131.88 | -5.15 |

The ISF sum lies 5.15 dB below the noise bench's estimate, outside the 3 dB
that we expect between the two methods. Most of the difference has two causes.

The noise bench evaluates equation 21 and its tail estimate on the paper's
single-ended equivalent (its Figure 3), with R_T, C_p and V_tank of one half
of the differential tank, as the datasheet's Phase noise section says. Its tank term alone is -132.82
dBc/Hz, while the Leeson floor of the whole tank, with both halves' loss
(0.368 mW) and energy (0.86 pJ), is -135.83 dBc/Hz. Both halves' noise adds in
power, but so does their stored energy, and L goes as P/E^2, so the whole
oscillator sits 3 dB below one half. The ISF bench measures the whole macro,
and its own stored energy (0.851 pJ) matches the noise bench's. Referred to
the whole oscillator in the same way, the noise bench's thermal, tail and
regulated terms drop by 3.01 dB and its sum becomes -129.09 dBc/Hz, or -130.51
dBc/Hz without its flicker and loop terms, against the ISF sum of -131.88
dBc/Hz.

The pair's flicker term comes from the DC value of its effective ISF. The
noise bench models the ISF from the tank's harmonics and the square-law
current pulse and gets a ratio of squared mean to mean square of 0.0317. The
measured effective ISF of the dp device gives 2.82e-03, so the pair's 1/f^3
corner falls to 16.7 kHz. A mean this small, about 5.3% of the rms, is at the
edge of what the method resolves, because whatever is left of each impulse's
amplitude disturbance inside the window biases it. Even ten times the measured
ratio would leave the pair's flicker 14 dB under the ISF sum.

The windings carry 79% of the loss that R_T implies. The rest (the trim bank's
on switches, the pair and the loads on the tank) is not kicked, which leaves
the ISF tank term up to about 1.0 dB low. The regulated tail part's low-
frequency noise would in any case be held down by the amplitude loop below its
crossover, and the loop's own OTA and detector noise is not kicked. It is
-141.35 dBc/Hz in the noise bench.

| ISF term | dBc/Hz |
|---|---|
| pair_p_thermal | -140.89 |
| pair_p_flicker | -158.53 |
| pair_n_thermal | -140.86 |
| pair_n_flicker | -158.78 |
| tail_fixed_thermal | -137.55 |
| tail_fixed_flicker | -166.92 |
| tail_regulated_thermal | -140.59 |
| tail_regulated_flicker | -184.44 |
| winding_d | -139.63 |
| winding_g | -139.57 |

## Checks

| Check | Result | Expected |
|---|---|---|
| Half-size steps over full-size ones, least squares, pair_p | 0.4997 | 0.5 within a few percent |
| Half-size steps over full-size ones, least squares, tail | 0.4957 | 0.5 within a few percent |
| Half-size steps, rms deviation from half the full-size ones, pair_p and tail | 0.5%, 2.8% | a few percent |
| Windings' term against kT w0 / (2 Q E) of their own loss | -136.59 against -136.77 dBc/Hz (+0.18 dB) | within about 1 dB |
| Phase that settles after the windows, a share of an rms step per impulse | 0.03% | well under the ISF's mean |
| Pushing from the tail ISF's mean, MHz/A | 445.8 | 564 from the noise bench's AC runs |

The Leeson form uses the stored energy E and the windings' AC loss from the
unkicked run, with Q = w0 E / P.

## Notes from the run

- period 1.0062 ns (1.0074 ns from the AC loop placed the impulses), 160 impulses 4.061 ns apart, phase-step changes of up to 0.00193 rad
- tank energy 0.8513 pJ, winding loss 0.2907 mW, Q of the windings 18.3, differential amplitude 0.7822 V, q_max 2.177 pC
- the tank term counts the four winding resistors, the dn and gn ones by symmetry from the dp and gp kicks
- the loop's OTA and detector noise and the trim bank's switches are not kicked
- pair_p ISF x q_max: rms 0.443, mean -0.005374
- tail ISF x q_max: rms 0.2577, mean 0.006097
- pair_n ISF x q_max: rms 0.4439, mean -0.006458
- ngspice took 1813.1 s of CPU time
