#!/usr/bin/env python3
"""Phase noise from impulse sensitivity functions of the running macro, after A general theory of phase noise in electrical oscillators (Hajimiri and Lee), Sections III and IV."""

import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import ngspice, startup  # noqa: E402
from measure import isf  # noqa: E402
from measure.ngspice import BenchError  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from measure.waveform import MeasureError, crossings, mean_period  # noqa: E402

OFFSET_HZ = 1e6
KELVIN = 273.15
EN_HIGH = "ven en_ramp 0 {vdd}"
DUT = "xdut.xmacro"

# The noise bench's kick and settling time: the loop holds the amplitude
# within 1% over 20 cycles after 200 ns.
SETTLE_RUN = 200e-9
KICK = 10e-3
STEP = 10e-12

# Impulse train. Consecutive impulses are 4 cycles and 1/32 cycle apart, so
# 32 of them walk once around the cycle. The amplitude disturbance has died
# down 2 cycles after an impulse, and the delay is averaged from there to a
# fifth of a cycle before the next one.
PHASES = 32
CYCLES_APART = 4
RAMP = 10e-12
MEASURE_SETTLE_CYCLES = 2.0
MEASURE_GUARD_CYCLES = 0.2
QUIET_CYCLES = 20

# Injection ports: (name, node the current leaves, node it enters, charge,
# impulses). A current across a winding's series resistor is the Norton form
# of a flux in series with it, so the windings take their kicks across rdp
# and rgp, with larger charges because the resistor takes most of the
# current. A third run repeats the first LINEARITY_PORTS ports at half size.
PORTS = (
    ("pair_p", f"{DUT}.dp", f"{DUT}.xcore.tail", 5e-15, PHASES),
    ("tail", f"{DUT}.xcore.tail", "0", 10e-15, PHASES),
    ("pair_n", f"{DUT}.dn", f"{DUT}.xcore.tail", 5e-15, PHASES),
    ("winding_d", f"{DUT}.xtank.ndp", "vdd", 50e-15, PHASES),
    ("winding_g", f"{DUT}.xtank.ngp", f"{DUT}.vb", 50e-15, PHASES),
)
LINEARITY_PORTS = 2
CHARGE_PORTS = ("pair_p", "tail", "pair_n")

# the devices whose channel noise is weighted: port, gate net and channel nets
DEVICES = (
    ("pair_p", "pair_p", "gp", {"dp", "tail"}),
    ("pair_n", "pair_n", "gn", {"dn", "tail"}),
    ("tail_fixed", "tail", "nbias", {"tail", "vss"}),
    ("tail_regulated", "tail", "nreg", {"tail", "vss"}),
)
NODES = {
    "dp": f"{DUT}.dp", "dn": f"{DUT}.dn", "gp": "xdut.gp", "gn": "xdut.gn",
    "tail": f"{DUT}.xcore.tail", "nbias": f"{DUT}.nbias", "nreg": f"{DUT}.nreg", "vb": f"{DUT}.vb",
}
WINDINGS = ("ldp", "ldn", "lgp", "lgn")
WHITE_HZ = 1e9


def spice_number(text):
    """A SPICE value with its scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subckt(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subckt {name}")
    return match.group(0)


def tank_elements(netlist):
    """Winding inductances and series resistances, and the couplings, of the tank cell."""
    text = subckt(netlist, "tank")
    values = {}
    for name in WINDINGS + ("rdp", "rdn", "rgp", "rgn"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
        if not match:
            raise BenchError(f"the tank has no element {name}")
        values[name] = spice_number(match.group(1))
    couplings = []
    for match in re.finditer(r"^k\S*\s+(l\S+)\s+(l\S+)\s+(\S+)", text, re.M | re.I):
        couplings.append((match.group(1).lower(), match.group(2).lower(), spice_number(match.group(3))))
    if len(couplings) != 2:
        raise BenchError(f"the tank has {len(couplings)} couplings, two expected")
    return values, couplings


def channel_device(netlist, gate, channel):
    """The MOSFET line of the core whose gate and channel sit on these nets, in the schematic or the extraction."""
    for line in netlist.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "sg13_lv_nmos" not in line.lower():
            continue
        drain, gate_net, source = (field.lower() for field in fields[1:4])
        if gate_net == gate and {drain, source} == channel:
            return fields
    raise BenchError(f"no device with its gate on {gate} and channel on {sorted(channel)}")


# Impulse runs

def schedule(period):
    spacing = (CYCLES_APART + 1 / PHASES) * period
    count = sum(port[4] for port in PORTS)
    impulses = SETTLE_RUN + spacing * (1 + np.arange(count))
    return spacing, impulses


def port_slices():
    slices, start = {}, 0
    for name, *_, count in PORTS:
        slices[name] = slice(start, start + count)
        start += count
    return slices


def impulse_sources(impulses, scale):
    lines = []
    slices = port_slices()
    for name, leave, enter, charge, _ in PORTS:
        peak = scale * charge / RAMP
        points = ["0 0"]
        for time in impulses[slices[name]]:
            points.append(f"{time - RAMP:.9e} 0 {time:.9e} {peak:.9e} {time + RAMP:.9e} 0")
        lines.append(f"i{name} {leave} {enter} pwl({' '.join(points)})")
    return "\n".join(lines)


def kicked_run(folder, name, impulses, scale, stop, probes):
    # ISF_REUSE=1 reads the runs that a folder already holds, to rework the analysis only
    if os.environ.get("ISF_REUSE") == "1" and (folder / f"{name}.dat").exists():
        return read_wrdata(folder / f"{name}.dat")
    loads, _ = ngspice.macro(EN_HIGH)
    names = " ".join(probes)
    body = loads + f"""
ikick {DUT}.dn {DUT}.dp pulse(0 {KICK} 1n 10p 10p 40p)
{impulse_sources(impulses, scale)}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(probes.values())}
tran {STEP} {stop:.9e} 0 {STEP}
""" + "".join(f"let {label} = {expression}\n" for label, expression in probes.items()) + f"""wrdata {name}.dat {names}
.endc
"""
    ngspice.simulate(folder, "isf", name, body)
    return read_wrdata(folder / f"{name}.dat")


def tank_voltage(data):
    return vector(data, "dp").real - vector(data, "dn").real


def edges_of(data):
    """Zero crossings of the tank once the start-up kick has rung down, the run's last half cycle left out."""
    time = vector(data, "time").real
    edges = isf.zero_crossings(time, tank_voltage(data))
    return edges[(edges > SETTLE_RUN / 2) & (edges < time[-1] - 0.5e-9)]


TANK_PROBES = {"dp": f"v({DUT}.dp)", "dn": f"v({DUT}.dn)"}
REFERENCE_PROBES = {net: f"v({node})" for net, node in NODES.items()}
REFERENCE_PROBES.update({f"i_{name}": f"i(l.{DUT}.xtank.{name})" for name in WINDINGS})


def start_period(folder):
    """Period of the loop's AC resonance, as the noise bench finds it, to place the impulses."""
    noise = ngspice.bench_module("noise")
    frequency, gain, _ = noise.loop(folder)
    return 1.0 / startup.peak_frequency(frequency, gain)


# Device noise along the cycle

def held_noise(folder, role, fields, voltages):
    """White and 1 MHz flicker densities of one device's channel current at each bias point."""
    nets = [field.lower() for field in fields[1:5]]
    terminals = [f"held_{net}" for net in nets]
    terminals[0] = "sense"
    params = " ".join(fields[5:])
    lines = [f"xheld {' '.join(terminals)} {params}", f"vsense sense held_{nets[0]} 0", "hsense out 0 vsense 1"]
    gate = nets[1]
    for net in dict.fromkeys(nets):
        lines.append(f"vhold_{net} held_{net} 0 dc {voltages[net][0]:.6f}" + (" ac 1" if net == gate else ""))
    control = ["set wr_singlescale", "set wr_vecnames"]
    for k in range(len(voltages[gate])):
        for net in dict.fromkeys(nets):
            control.append(f"alter vhold_{net} dc = {voltages[net][k]:.6f}")
        control += [f"noise v(out) vhold_{gate} dec 1 {OFFSET_HZ:g} {WHITE_HZ:g}",
                    f"setplot noise{2 * k + 1}",
                    f"wrdata {role}_{k}.dat onoise_spectrum"]
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    ngspice.simulate(folder, "isf", f"held_{role}", body)

    white, flicker = [], []
    for k in range(len(voltages[gate])):
        data = read_wrdata(folder / f"{role}_{k}.dat")
        frequency = vector(data, "frequency").real
        density = vector(data, "onoise_spectrum").real ** 2
        low, high = density[0], density[-1]
        if not (math.isclose(frequency[0], OFFSET_HZ, rel_tol=1e-6) and math.isclose(frequency[-1], WHITE_HZ, rel_tol=1e-6)):
            raise BenchError(f"the held {role} noise run did not sweep {OFFSET_HZ:g} to {WHITE_HZ:g} Hz")
        coefficient = max(low - high, 0.0) / (1 / OFFSET_HZ - 1 / WHITE_HZ)
        white.append(high - coefficient / WHITE_HZ)
        flicker.append(coefficient / OFFSET_HZ)
    return np.array(white), np.array(flicker)


# Tank energy and loss

def tank_energy(data, start, stop, elements, couplings):
    """Stored energy of the oscillation and the AC power lost in the windings' resistors, over [start, stop]."""
    time = vector(data, "time").real
    keep = (time >= start) & (time <= stop)
    currents = {}
    for name in WINDINGS:
        current = vector(data, f"i_{name}").real[keep]
        currents[name] = current - np.mean(current)
    magnetic = sum(0.5 * elements[name] * currents[name] ** 2 for name in WINDINGS)
    for first, second, k in couplings:
        magnetic = magnetic + k * math.sqrt(elements[first] * elements[second]) * currents[first] * currents[second]
    loss = sum(elements["r" + name[1:]] * currents[name] ** 2 for name in WINDINGS)
    # equal electric and magnetic energy on average at resonance
    return 2 * float(np.mean(magnetic)), float(np.mean(loss))


def bench():
    folder = ngspice.bench_folder()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + KELVIN
    elements, couplings = tank_elements(netlist)

    period_guess = start_period(folder)
    spacing, impulses = schedule(period_guess)
    stop = impulses[-1] + spacing + QUIET_CYCLES * period_guess
    half_count = sum(port[4] for port in PORTS[:LINEARITY_PORTS])
    half_stop = impulses[half_count - 1] + 1.5 * spacing

    # the unkicked run, the kicked one, then half size, one after the other
    reference = kicked_run(folder, "reference", impulses, 0.0, stop, REFERENCE_PROBES)
    kicked = kicked_run(folder, "kicked", impulses, 1.0, stop, TANK_PROBES)
    half = kicked_run(folder, "half", impulses, 0.5, half_stop, TANK_PROBES)

    time = vector(reference, "time").real
    reference_edges = edges_of(reference)
    rises = crossings(time, tank_voltage(reference), 0.0, "rise")
    lock = rises[(rises > SETTLE_RUN - 40 * period_guess) & (rises < impulses[-1] + spacing)]
    period = mean_period(lock)
    settle = MEASURE_SETTLE_CYCLES * period
    guard = MEASURE_GUARD_CYCLES * period

    delays = isf.edge_delays(reference_edges, edges_of(kicked), period)
    steps = isf.phase_steps(reference_edges, delays, period, impulses, spacing, settle, guard)
    phases = isf.cycle_phases(impulses, rises, period)
    slices = port_slices()

    # linearity: half-size steps against full-size ones, least squares
    early = reference_edges[reference_edges < impulses[half_count - 1] + spacing]
    half_edges = edges_of(half)
    half_delays = isf.edge_delays(early, half_edges[half_edges < early[-1] + period / 4], period)
    half_steps = isf.phase_steps(early, half_delays, period, impulses[:half_count], spacing, settle, guard)
    linearity = {}
    for name, *_ in PORTS[:LINEARITY_PORTS]:
        full_steps, half_part = steps[slices[name]], half_steps[slices[name]]
        ratio = float(np.dot(half_part, full_steps) / np.dot(full_steps, full_steps))
        spread = float(np.sqrt(np.mean((half_part - 0.5 * full_steps) ** 2) / np.mean((0.5 * full_steps) ** 2)))
        linearity[name] = (ratio, spread)

    # what settles after the windows: the phase at the end against the sum of steps
    quiet = reference_edges > impulses[-1] + spacing + (QUIET_CYCLES - 5) * period
    before = (reference_edges > impulses[0] - spacing + settle) & (reference_edges < impulses[0] - guard)
    end_phase = -2 * math.pi / period * (np.mean(delays[quiet]) - np.mean(delays[before]))
    slow_share = float(end_phase / np.sum(steps) - 1)

    # sensitivities in rad/C, one port a row
    sensitivity = {}
    port_phases = {}
    for name, _, _, charge, _ in PORTS:
        sensitivity[name] = steps[slices[name]] / charge
        port_phases[name] = phases[slices[name]]

    # bias points of the devices at each impulse, from the unkicked run
    at = {}
    for net, node in NODES.items():
        at[net] = np.interp(impulses, time, vector(reference, net).real)
    at["vss"] = np.zeros_like(impulses)

    terms = {}
    densities = {}
    for role, port, gate, channel in DEVICES:
        fields = channel_device(netlist, gate, channel)
        voltages = {net: at[net][slices[port]] for net in at}
        white, flicker = held_noise(folder, role, fields, voltages)
        densities[role] = (white, flicker)
        terms[f"{role}_thermal"] = isf.white_term(port_phases[port], sensitivity[port], white, OFFSET_HZ)
        terms[f"{role}_flicker"] = isf.flicker_term(port_phases[port], sensitivity[port], flicker, OFFSET_HZ)

    # winding resistors, the unkicked windings mirrored by the circuit's symmetry
    for port, resistors in (("winding_d", ("rdp", "rdn")), ("winding_g", ("rgp", "rgn"))):
        density = 4 * isf.BOLTZMANN * temperature / elements[resistors[0]] * np.ones(PHASES)
        terms[port] = 2 * isf.white_term(port_phases[port], sensitivity[port], density, OFFSET_HZ)

    # textbook floor of the windings' loss
    window_start = SETTLE_RUN - 40 * period
    energy, loss = tank_energy(reference, window_start, SETTLE_RUN, elements, couplings)
    leeson = isf.leeson_floor(temperature, loss, energy, OFFSET_HZ)
    tank_term = terms["winding_d"] + terms["winding_g"]

    # normalised ISFs, q_max = 2 E / V of the differential tank
    amplitude = float(np.max(np.abs(tank_voltage(reference)[(time > window_start) & (time < SETTLE_RUN)])))
    q_max = 2 * energy / amplitude
    pushing = isf.cycle_mean(port_phases["tail"], sensitivity["tail"]) / (2 * math.pi)

    total_thermal = sum(value for name, value in terms.items() if not name.endswith("_flicker"))
    total = sum(terms.values())

    print(f"note: period {period * 1e9:.5g} ns ({period_guess * 1e9:.5g} ns from the AC loop placed the impulses), "
          f"{impulses.size} impulses {spacing * 1e9:.4g} ns apart, phase-step changes of up to "
          f"{np.max(np.abs(steps)):.3g} rad")
    print(f"note: tank energy {energy * 1e12:.4g} pJ, winding loss {loss * 1e3:.4g} mW, Q of the windings "
          f"{2 * math.pi / period * energy / loss:.3g}, differential amplitude {amplitude:.4g} V, q_max {q_max * 1e12:.4g} pC")
    print("note: the tank term counts the four winding resistors, the dn and gn ones by symmetry from the dp and gp kicks")
    print("note: the loop's OTA and detector noise and the trim bank's switches are not kicked")
    for name in CHARGE_PORTS:
        gamma = sensitivity[name] * q_max
        print(f"note: {name} ISF x q_max: rms {math.sqrt(isf.cycle_mean(port_phases[name], gamma ** 2)):.4g}, "
              f"mean {isf.cycle_mean(port_phases[name], gamma):.4g}")
    for name, (ratio, spread) in linearity.items():
        print(f"isf_linearity_{name}_ratio = {ratio:.4f}")
        print(f"isf_linearity_{name}_spread = {spread:.4f}")
    pair_flicker = terms["pair_p_flicker"] + terms["pair_n_flicker"]
    pair_thermal = terms["pair_p_thermal"] + terms["pair_n_thermal"]
    print(f"isf_pair_corner_1f3_khz = {OFFSET_HZ * pair_flicker / pair_thermal / 1e3:.4g}")
    print(f"note: phase at the end of the kicked run {end_phase:.4g} rad, sum of the steps {np.sum(steps):.4g} rad")
    print(f"isf_slow_share = {slow_share:.4f}")
    print(f"isf_pushing_mhz_a = {pushing / 1e6:.4g}")
    print(f"isf_tank_1mhz_dbc = {10 * math.log10(tank_term):.2f}")
    print(f"isf_leeson_1mhz_dbc = {10 * math.log10(leeson):.2f}")
    for name, value in terms.items():
        print(f"isf_{name}_1mhz_dbc = {10 * math.log10(value):.2f}")
    print(f"isf_thermal_1mhz_dbc = {10 * math.log10(total_thermal):.2f}")
    print(f"isf_1mhz_dbc = {10 * math.log10(total):.2f}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")

    table = ["# phase (rad), sensitivity (rad/C) of each port, then the white and 1 MHz densities (A^2/Hz) of each device"]
    for k in range(PHASES):
        row = [f"{port_phases[name][k]:.5f} {sensitivity[name][k]:.6e}" for name, *_ in PORTS]
        row += [f"{densities[role][0][k]:.6e} {densities[role][1][k]:.6e}" for role, *_ in DEVICES]
        table.append(" ".join(row))
    (folder / "isf.dat").write_text("\n".join(table) + "\n")


# Report

ESTIMATE_TERMS = (
    ("pair thermal and tank", "pn_thermal_1mhz_dbc", ("pair_p_thermal", "pair_n_thermal", "winding_d", "winding_g")),
    ("pair flicker", "pn_flicker_1mhz_dbc", ("pair_p_flicker", "pair_n_flicker")),
    ("tail, fixed part", "pn_tail_1mhz_dbc", ("tail_fixed_thermal", "tail_fixed_flicker")),
    ("tail, regulated part", "pn_regulated_1mhz_dbc", ("tail_regulated_thermal", "tail_regulated_flicker")),
    ("loop (OTA and detector)", "pn_loop_1mhz_dbc", ()),
)


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise BenchError(f"{path} holds no figures")
    return values


def decibel_sum(values):
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


DOCUMENT = """# Phase noise from impulse sensitivity functions

The noise bench (benches/noise.py) estimates the phase noise from the
expressions of Phase noise analysis in CMOS differential Armstrong oscillator
topology, Section 2, fed with block simulations. As a second and independent
method we measure each noise source's impulse sensitivity function (ISF) on
the running macro and weight it with the source's noise along the cycle, as
in A general theory of phase noise in electrical oscillators (Hajimiri and
Lee), Sections III and IV. design/isf.py does this as a command bench of
design/isf.toml, and `make isf` runs it beside the noise bench and writes this
page. It is not part of `make check` or CI.

## Method

The whole macro runs at {corner} from the netlists that signoff supplies: the
schematic blocks with the core's extraction, as every bench has them. After
{settle:.0f} ns the amplitude loop has settled, and one run then takes
{impulses} small charge impulses, {spacing:.2f} ns apart ({cycles} cycles and
1/32 cycle), so that each source's 32 impulses walk once around the cycle.
Their phases are read from the tank's rising zero crossings in a second run,
which has the same sources at zero amplitude and so takes the same time steps
until the first impulse. Each impulse's phase step is the
change of the mean delay of the tank's zero crossings against the unkicked
run, from {measure_settle:g} cycles after the impulse to just before the next one. The
sensitivity in rad/C is that step over the impulse's charge.

| Port | Kicked between | Charge | Noise weighted |
|---|---|---|---|
| pair_p | dp and tail | 5 fC | channel of the pair device on dp |
| tail | tail and VSS | 10 fC | channels of the fixed and regulated tail parts |
| pair_n | dn and tail | 5 fC | channel of the pair device on dn |
| winding_d | across rdp | 50 fC | rdp, and rdn by symmetry |
| winding_g | across rgp | 50 fC | rgp, and rgn by symmetry |

A current across a winding's series resistor is the Norton form of a flux
impulse in series with the winding, so the windings' loss is kicked as flux.
A third run repeats the pair_p and tail impulses at half size, to check that
the steps scale with the charge.

Each device's channel noise comes from ngspice .noise of the device line as
the netlist has it, held at the node voltages of the unkicked run at each
impulse's phase. A white part S and a 1/f part S_fl are fitted to its
densities at 1 MHz and 1 GHz. With the sensitivity s(x) at phase x, each
source gives

    L_white = mean(s^2 S) / (2 dw^2)
    L_flicker = mean(s sqrt(S_fl))^2 / (2 dw^2)

at dw = 2 pi 1 MHz, the means taken over the cycle. The second line is how
the ISF's DC value up-converts 1/f noise. Where an ISF is quoted without
units it is normalised to q_max = 2E/V, the charge of the differential tank
at its amplitude V with stored energy E. The trim bank's switches, the
regulator's OTA and the detector are not kicked.

## Results

The run was `{command}` at commit {commit}, corner {corner}, with
{cpu:.0f} s of ngspice CPU time for the ISF bench. The noise bench's figures
come from its own run in {noise_folder}.

| Term at 1 MHz (dBc/Hz) | Noise bench | ISF | Difference (dB) |
|---|---|---|---|
{rows}

The ISF sum lies {agreement}. Most of the difference has two causes.

The noise bench evaluates equation 21 and its tail estimate on the paper's
single-ended equivalent (its Figure 3), with R_T, C_p and V_tank of one half
of the differential tank, as the datasheet's Phase noise section says. Its tank term alone is
{bench_half:.2f} dBc/Hz, while the Leeson floor of the whole tank, with both
halves' loss ({bench_loss:.3g} mW) and energy ({bench_energy:.3g} pJ), is
{bench_whole:.2f} dBc/Hz. Both halves' noise adds in power, but so does their
stored energy, and L goes as P/E^2, so the whole oscillator sits 3 dB below
one half. The ISF bench measures the whole macro, and its own stored energy
({isf_energy:.3g} pJ) matches the noise bench's. Referred to the whole
oscillator in the same way, the noise bench's thermal, tail and regulated
terms drop by 3.01 dB and its sum becomes {referred:.2f} dBc/Hz, or
{referred_no_flicker:.2f} dBc/Hz without its flicker and loop terms, against
the ISF sum of {isf_total:.2f} dBc/Hz.

The pair's flicker term comes from the DC value of its effective ISF. The
noise bench models the ISF from the tank's harmonics and the square-law
current pulse and gets a ratio of squared mean to mean square of
{bench_ratio:.4f}. The measured effective ISF of the dp device gives
{isf_ratio:.2e}, so the pair's 1/f^3 corner falls to {corner_1f3:.3g} kHz. A mean
this small, about {mean_share:.1%} of the rms, is at the edge of what the method
resolves, because whatever is left of each impulse's amplitude disturbance
inside the window biases it. Even ten times the measured ratio would leave
the pair's flicker {flicker_margin:.0f} dB under the ISF sum.

The windings carry {winding_share:.0%} of the loss that R_T implies. The rest
(the trim bank's on switches, the pair and the loads on the tank) is not
kicked, which leaves the ISF tank term up to about {missing_loss:.1f} dB low.
The regulated tail part's low-frequency noise would in any case be held down
by the amplitude loop below its crossover, and the loop's own OTA and
detector noise is not kicked. It is {loop:.2f} dBc/Hz in the noise bench.

| ISF term | dBc/Hz |
|---|---|
{terms}

## Checks

| Check | Result | Expected |
|---|---|---|
| Half-size steps over full-size ones, least squares, pair_p | {pair_ratio:.4f} | 0.5 within a few percent |
| Half-size steps over full-size ones, least squares, tail | {tail_ratio:.4f} | 0.5 within a few percent |
| Half-size steps, rms deviation from half the full-size ones, pair_p and tail | {pair_spread:.1%}, {tail_spread:.1%} | a few percent |
| Windings' term against kT w0 / (2 Q E) of their own loss | {tank:.2f} against {leeson:.2f} dBc/Hz ({tank_difference:+.2f} dB) | within about 1 dB |
| Phase that settles after the windows, a share of an rms step per impulse | {slow:.2%} | well under the ISF's mean |
| Pushing from the tail ISF's mean, MHz/A | {pushing:.4g} | {bench_pushing:.4g} from the noise bench's AC runs |

The Leeson form uses the stored energy E and the windings' AC loss from the
unkicked run, with Q = w0 E / P.

## Notes from the run

{notes}
"""


def write_report(isf_folder, noise_folder, output):
    isf_log = Path(isf_folder) / "command.log"
    noise_log = Path(noise_folder) / "command.log"
    ours = figures(isf_log)
    theirs = figures(noise_log)
    notes = [line[6:] for line in isf_log.read_text().splitlines() if line.startswith("note: ")]
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    command = os.environ.get("ISF_COMMAND", "make isf")
    cpu = re.search(r"ngspice took ([0-9.]+) s", isf_log.read_text())

    rows = []
    for label, estimate, names in ESTIMATE_TERMS:
        if names:
            term = decibel_sum([ours[f"isf_{name}_1mhz_dbc"] for name in names])
            rows.append(f"| {label} | {theirs[estimate]:.2f} | {term:.2f} | {term - theirs[estimate]:+.2f} |")
        else:
            rows.append(f"| {label} | {theirs[estimate]:.2f} | not kicked | |")
    total_difference = ours["isf_1mhz_dbc"] - theirs["pn_1mhz_dbc"]
    rows.append(f"| sum | {theirs['pn_1mhz_dbc']:.2f} | {ours['isf_1mhz_dbc']:.2f} | {total_difference:+.2f} |")
    totals = ("isf_1mhz_dbc", "isf_tank_1mhz_dbc", "isf_leeson_1mhz_dbc", "isf_thermal_1mhz_dbc")
    terms = [f"| {name[4:-9]} | {value:.2f} |" for name, value in ours.items()
             if name.startswith("isf_") and name.endswith("_1mhz_dbc") and name not in totals]
    spacing_match = re.search(r"(\d+) impulses ([0-9.]+) ns apart", isf_log.read_text())

    # the noise bench's half tank against the whole one
    inputs = tomllib.loads((Path(noise_folder) / "phase_noise_inputs.toml").read_text())
    omega = 2 * math.pi * OFFSET_HZ
    kt = isf.BOLTZMANN * inputs["temperature_k"]
    bench_half = kt / (inputs["V_tank_v"] ** 2 * inputs["C_p_f"] ** 2 * omega ** 2 * inputs["R_T_ohm"])
    bench_energy = inputs["C_p_f"] * inputs["V_tank_v"] ** 2
    bench_loss = inputs["V_tank_v"] ** 2 / inputs["R_T_ohm"]
    bench_whole = isf.leeson_floor(inputs["temperature_k"], bench_loss, bench_energy, OFFSET_HZ)
    halved = -10 * math.log10(2)
    referred_terms = [theirs["pn_thermal_1mhz_dbc"] + halved, theirs["pn_tail_1mhz_dbc"] + halved,
                      theirs["pn_regulated_1mhz_dbc"] + halved]
    referred = decibel_sum(referred_terms + [theirs["pn_flicker_1mhz_dbc"], theirs["pn_loop_1mhz_dbc"]])
    energy = float(re.search(r"tank energy ([0-9.]+) pJ", isf_log.read_text()).group(1)) * 1e-12
    loss = float(re.search(r"winding loss ([0-9.]+) mW", isf_log.read_text()).group(1)) * 1e-3

    # effective ISF of the dp device for its flicker, from the bench's table
    table = np.loadtxt(Path(isf_folder) / "isf.dat")
    port = [name for name, *_ in PORTS].index("pair_p")
    device = [role for role, *_ in DEVICES].index("pair_p")
    phases, sensitivity = table[:, 2 * port], table[:, 2 * port + 1]
    flicker = table[:, 2 * len(PORTS) + 2 * device + 1]
    weighted = sensitivity * np.sqrt(flicker)
    isf_ratio = isf.cycle_mean(phases, weighted) ** 2 / isf.cycle_mean(phases, weighted ** 2)

    # the slow share is of the sum of all steps, which is small beside a single step
    steps = np.concatenate([table[:, 2 * index + 1] * port[3] for index, port in enumerate(PORTS)])
    slow = ours["isf_slow_share"] * np.sum(steps) / (steps.size * np.sqrt(np.mean(steps ** 2)))

    text = DOCUMENT.format(
        corner=os.environ.get("ISF_CORNER", "tt"), settle=SETTLE_RUN * 1e9, cycles=CYCLES_APART,
        measure_settle=MEASURE_SETTLE_CYCLES,
        impulses=spacing_match.group(1), spacing=float(spacing_match.group(2)),
        command=command, commit=commit, cpu=float(cpu.group(1)) if cpu else float("nan"),
        rows="\n".join(rows), total_difference=total_difference,
        agreement=f"{abs(total_difference):.2f} dB {'below' if total_difference < 0 else 'above'} the noise bench's estimate, "
                  f"{'within' if abs(total_difference) <= 3 else 'outside'} the 3 dB that we expect between the two methods",
        terms="\n".join(terms),
        pair_ratio=ours["isf_linearity_pair_p_ratio"], pair_spread=ours["isf_linearity_pair_p_spread"],
        tail_ratio=ours["isf_linearity_tail_ratio"], tail_spread=ours["isf_linearity_tail_spread"],
        tank=ours["isf_tank_1mhz_dbc"], leeson=ours["isf_leeson_1mhz_dbc"],
        tank_difference=ours["isf_tank_1mhz_dbc"] - ours["isf_leeson_1mhz_dbc"],
        slow=slow, pushing=ours["isf_pushing_mhz_a"], mean_share=math.sqrt(isf_ratio),
        flicker_margin=ours["isf_1mhz_dbc"] - decibel_sum([ours["isf_pair_p_flicker_1mhz_dbc"],
                                                           ours["isf_pair_n_flicker_1mhz_dbc"]]) - 10,
        noise_folder=noise_folder, bench_half=10 * math.log10(bench_half), bench_loss=bench_loss * 1e3,
        bench_energy=bench_energy * 1e12, bench_whole=10 * math.log10(bench_whole), isf_energy=energy * 1e12,
        referred=referred, referred_no_flicker=decibel_sum(referred_terms), isf_total=ours["isf_1mhz_dbc"],
        bench_ratio=theirs["isf_ratio"], isf_ratio=isf_ratio, corner_1f3=ours["isf_pair_corner_1f3_khz"],
        winding_share=loss / bench_loss, missing_loss=10 * math.log10(bench_loss / loss), loop=theirs["pn_loop_1mhz_dbc"],
        bench_pushing=inputs["pushing_hz_a"] / 1e6,
        notes="\n".join(f"- {note}" for note in notes))
    Path(output).write_text(reflow(text))


def reflow(text):
    """Paragraphs refilled to 78 columns once the figures are in; tables, lists and code kept."""
    blocks = []
    for block in text.split("\n\n"):
        if block.startswith(("|", "#", "    ", "- ")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), 78))
    return "\n\n".join(blocks)


def main():
    arguments = sys.argv[1:]
    if arguments and arguments[0] == "report":
        if len(arguments) != 4:
            sys.exit("usage: design/isf.py report ISF_RUN_FOLDER NOISE_RUN_FOLDER OUTPUT.md")
        try:
            write_report(*arguments[1:])
        except (OSError, KeyError, BenchError) as error:
            sys.exit(f"isf report: {error}")
        return
    try:
        bench()
    except (KeyError, ValueError, BenchError, DataError, MeasureError) as error:
        sys.exit(f"isf: {error}")


if __name__ == "__main__":
    main()
