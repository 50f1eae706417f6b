#!/usr/bin/env python3
"""Phase-noise estimate at one corner: block simulations fed to model/phase_noise.py.

ngspice has no periodic noise analysis, so this is an estimate from .op, .noise,
an AC loop run and a transient of the loaded tank, through the expressions of
Phase noise analysis in CMOS differential Armstrong oscillator topology,
Section 2. The amplitude loop adds two terms: the regulated tail part's own
noise, and the detector's and OTA's noise that the loop turns into tail
current (Impact of AAC design on phase noise performance of VCOs).
"""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import ngspice, startup  # noqa: E402
from measure.loopgain import loop_gain  # noqa: E402
from measure.ngspice import BenchError, printed  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from measure.waveform import MeasureError, crossings, fundamental, mean, mean_period  # noqa: E402
from model import phase_noise  # noqa: E402

PAIR = "n.xpair.xm1a.nsg13_lv_nmos"
FLICKER_POINTS_HZ = (1e5, 1e6, 1e7)
KELVIN = 273.15
OFFSET_HZ = phase_noise.REPORT_OFFSET_HZ

EN_HIGH = "ven en_ramp 0 {vdd}"

# The loop settles within a few of its time constants after the start, so
# the steady swing is taken late. The kick, 10 mA for 50 ps, leaves the tank
# near half its amplitude (as in the trim search), so the start takes a few
# cycles. The swing's fundamentals need no finer step than 10 ps, 100 points
# a cycle; the phase noise's frequency terms come from the AC runs.
SWING_RUN = 200e-9
SWING_STEP = 10e-12
SWING_KICK = 10e-3

# the regulator's nets, as the macro names them
INTEGRATOR = "xregulator.integrator"
INTEGRATOR_CAPACITOR = "c.xregulator.xcint.c1"
TAIL = "-(i(l.{dut}.xtank.ldp) + i(l.{dut}.xtank.ldn))"

# gate levels above VB and integrator steps for the loop's DC sweeps
GATE_SPAN = 0.6
INTEGRATOR_STEP = 0.01
PUSHING_STEP = 0.1


def simulate(folder, name, body):
    return ngspice.simulate(folder, "noise", name, body)


def operating_point(folder):
    """Bias nodes of the loaded core, which may be extracted and so has no device names to probe."""
    names = ["vb", "vtail", "vnbias", "itail"]
    loads, dut = ngspice.macro(EN_HIGH)
    body = loads + f"""
.control
op
let vb = v({dut}.vb)
let vtail = v({dut}.xcore.tail)
let vnbias = v({dut}.nbias)
let itail = {TAIL.format(dut=dut)}
print {' '.join(names)}
.endc
"""
    return printed(simulate(folder, "op", body), names)


def held_devices():
    """The pair and tail cells for the device runs.

    An extracted core is flat, so the schematic cells stand in for one pair
    device and the tail, held at the extracted core's bias.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if re.search(r"^\.subckt\s+pair\s", netlist, re.M | re.I):
        return ""
    return f".include {ROOT}/circuits/pair.spice\n.include {ROOT}/circuits/tail.spice\n"


def source_for(folder, op, current):
    """The source voltage at which the held pair carries current in all, as it does on average in steady state."""
    body = held_devices() + f"""
vdd vdd 0 {{vdd}}
vgate gate 0 {op['vb']}
isource source 0 {current}
xpair vdd vdd gate gate source 0 pair
.control
op
let vsource = v(source)
print vsource
.endc
"""
    return printed(simulate(folder, "source", body), ["vsource"])["vsource"]


def device_point(folder, op, name="device"):
    """Small-signal parameters of one pair device held at the core's bias, drain at VDD."""
    names = ["gm", "ids", "vth", "vgs", "vds", "width", "length"]
    body = held_devices() + f"""
vdd vdd 0 {{vdd}}
vgate gate 0 {op['vb']}
vsource source 0 {op['vtail']}
xpair vdd vdd gate gate source 0 pair
.control
op
let gm = @{PAIR}[gm]
let ids = @{PAIR}[ids]
let vth = @{PAIR}[vth]
let vgs = @{PAIR}[vgs]
let vds = @{PAIR}[vds]
let width = @{PAIR}[w]
let length = @{PAIR}[l]
print {' '.join(names)}
.endc
"""
    values = printed(simulate(folder, name, body), names)
    values.update(op)
    return values


# the gates broken in the differential mode, voltage then current injection
LOOP_BREAK = """
vinjp gp gpt dc 0 ac 1
vinjn gn gnt dc 0 ac 1 180
iinjp 0 gpt dc 0 ac 0
iinjn 0 gnt dc 0 ac 0 180
.control
set wr_singlescale
set wr_vecnames
op
ac lin 801 0.6g 1.6g
wrdata loop_voltage.dat v(gpt) v(gp) v(xdut.dp)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac lin 801 0.6g 1.6g
wrdata loop_current.dat i(vinjp)
.endc
"""


def read_loop(folder):
    """DM loop gain at the gates and the gate-to-drain ratio of the tank, from a LOOP_BREAK run."""
    voltage = read_wrdata(folder / "loop_voltage.dat")
    current = read_wrdata(folder / "loop_current.dat")
    frequency = vector(voltage, "frequency").real
    t_voltage = vector(voltage, "v(gpt)") / vector(voltage, "v(gp)")
    into_core = -vector(current, "i(vinjp)")
    gain = loop_gain(t_voltage, (into_core - 1.0) / into_core)
    ratio = np.abs(vector(voltage, "v(gpt)")) / np.abs(vector(voltage, "v(xdut.dp)"))
    return frequency, gain, ratio


def loop(folder):
    """DM loop gain at the gates and the tank ratio n, with the macro's loads."""
    loads, _ = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    simulate(folder, "loop", loads + LOOP_BREAK)
    return read_loop(folder)


def tank_from_loop(frequency, gain, ratio, g_m1):
    """R_T, L_T, C_p and n of the parallel RLC that the loaded tank presents (equation 10)."""
    magnitude = np.abs(gain)
    k = int(np.argmax(magnitude))
    if k == 0 or k == magnitude.size - 1:
        raise BenchError("the loop gain peaks at the edge of the band")
    half = magnitude >= magnitude[k] / np.sqrt(2)
    edges = np.where(np.diff(half.astype(int)) != 0)[0]
    if edges.size != 2:
        raise BenchError("the loop gain has no single -3 dB band")
    low = np.interp(magnitude[k] / np.sqrt(2), magnitude[edges[0]:edges[0] + 2], frequency[edges[0]:edges[0] + 2])
    high = np.interp(magnitude[k] / np.sqrt(2), magnitude[edges[1]:edges[1] + 2][::-1], frequency[edges[1]:edges[1] + 2][::-1])
    f0 = frequency[k]
    quality = f0 / (high - low)
    n = ratio[k] / (1.0 + ratio[k])
    R_T = magnitude[k] / (g_m1 * n * (1 - n))
    L_T = R_T / (2 * np.pi * f0 * quality)
    C_p = 1.0 / ((2 * np.pi * f0) ** 2 * L_T)
    return {"f0": f0, "quality": quality, "n": n, "R_T": R_T, "L_T": L_T, "C_p": C_p, "loop_gain": magnitude[k]}


def regulated_feed(folder, op, v_nreg):
    """Current into the regulated part's mirror input at its steady gate voltage."""
    body = held_devices() + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0
vtail_hold tail_node 0 {op['vtail']}
xtail tail_node iref_pin nbias_copy nreg_pin en enb vdd 0 tail
iref vdd iref_pin 50u
vnreg nreg_pin 0 {v_nreg}
.control
op
let feed = -i(vnreg)
print feed
.endc
"""
    feed = printed(simulate(folder, "feed", body), ["feed"])["feed"]
    if not feed > 0:
        raise BenchError(f"the regulated part's mirror takes {feed:.3g} A at {v_nreg:.4g} V, so R is off in steady state")
    return feed


def tail_noise(folder, op, f0, feed, name):
    """Drain noise of the tail at 2 f0 and at the offset, its regulated part fed with feed (0 for F alone)."""
    body = held_devices() + f"""
vdd vdd 0 {{vdd}}
vgate gate 0 dc {op['vb']} ac 1
ven en 0 {{vdd}}
venb enb 0 0
vtail_sense tail_node tail_hold 0
vtail_hold tail_hold 0 {op['vtail']}
xtail tail_node iref_pin nbias_copy nreg_pin en enb vdd 0 tail
iref vdd iref_pin 50u
ifeed vdd nreg_pin {feed}
htail tail_out 0 vtail_sense 1
.control
set wr_singlescale
set wr_vecnames
noise v(tail_out) vgate lin 3 {2 * f0 * 0.99} {2 * f0 * 1.01}
setplot noise1
wrdata {name}_2f0.dat onoise_spectrum
noise v(tail_out) vgate lin 3 {OFFSET_HZ * 0.99} {OFFSET_HZ * 1.01}
setplot noise3
wrdata {name}_offset.dat onoise_spectrum
.endc
"""
    simulate(folder, name, body)
    high = read_wrdata(folder / f"{name}_2f0.dat")
    low = read_wrdata(folder / f"{name}_offset.dat")
    return (float(np.mean(vector(high, "onoise_spectrum").real ** 2)),
            float(np.mean(vector(low, "onoise_spectrum").real ** 2)))


def device_noise(folder, op, f0):
    """Drain-current noise of one pair device, its drain held."""
    body = held_devices() + f"""
vdd vdd 0 {{vdd}}
vgate gate 0 dc {op['vb']} ac 1
vsource source 0 {op['vtail']}
vsense_a drain_a vdd 0
vsense_b drain_b vdd 0
xpair drain_a drain_b gate gate source 0 pair
hpair pair_out 0 vsense_a 1
.control
set wr_singlescale
set wr_vecnames
noise v(pair_out) vgate dec 20 1e4 1e10
setplot noise1
wrdata pair_noise.dat onoise_spectrum
.endc
"""
    simulate(folder, "noise", body)
    pair = read_wrdata(folder / "pair_noise.dat")
    frequency = vector(pair, "frequency").real
    density = vector(pair, "onoise_spectrum").real ** 2
    return [[f, float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(density))))] for f in FLICKER_POINTS_HZ + (f0,)]


def regulated_share(full, fixed, name):
    """The regulated part's own noise, the tail with R fed less the tail with F alone."""
    share = full - fixed
    if not share > 0:
        raise BenchError(f"the regulated part adds no {name} noise ({full:.4g} against {fixed:.4g} A^2/Hz)")
    return share


# the loop broken at the integrator: gates held at a DC level above VB, the integrator node forced
LOOP_DC = """
vforce {dut}.{integrator} 0 dc {integrator_level}
vgp gp {dut}.vb dc {gate_level} ac 1
egn gn {dut}.vb gp {dut}.vb 1
"""


def loop_sweeps(folder, integrator_level, vdd):
    """OTA current against the gate level, tail current against the integrator node, and the integrator's capacitance."""
    loads, dut = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    body = loads + LOOP_DC.format(dut=dut, integrator=INTEGRATOR, integrator_level=integrator_level, gate_level=0) + f"""
.control
set wr_singlescale
set wr_vecnames
op
let capacitance = @{INTEGRATOR_CAPACITOR.replace("c.", f"c.{dut}.", 1)}[capacitance]
print capacitance
dc vgp 0 {GATE_SPAN} {GATE_SPAN / 300}
let gate = v(gp) - v({dut}.vb)
let ota = i(vforce)
wrdata loop_gate.dat gate ota
dc vforce {integrator_level - 2 * INTEGRATOR_STEP} {integrator_level + 2 * INTEGRATOR_STEP} {INTEGRATOR_STEP}
let integrator = v({dut}.{INTEGRATOR})
let itail = {TAIL.format(dut=dut)}
wrdata loop_steering.dat integrator itail
.endc
"""
    output = simulate(folder, "loop_dc", body)
    capacitance = printed(output, ["capacitance"])["capacitance"]
    gate = read_wrdata(folder / "loop_gate.dat")
    steering = read_wrdata(folder / "loop_steering.dat")
    return (vector(gate, "gate"), vector(gate, "ota"), vector(steering, "integrator"), vector(steering, "itail"),
            capacitance)


def balance(level, current):
    """Gate level where the OTA's current crosses zero, and its slope there (A/V, falling)."""
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    positive = current > 0
    changes = np.where(positive[:-1] != positive[1:])[0]
    if changes.size != 1 or not current[0] > 0 > current[-1]:
        raise MeasureError(f"the OTA's current changes sign {changes.size} times over the gate sweep, once expected")
    k = int(changes[0])
    lower, upper = max(k - 2, 0), min(k + 4, level.size)
    slope, offset = np.polyfit(level[lower:upper], current[lower:upper], 1)
    return float(-offset / slope), float(-slope)


def loop_noise(folder, integrator_level, gate_level):
    """Noise current of the OTA into the forced integrator node at the offset, the loop balanced."""
    loads, dut = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    body = loads + LOOP_DC.format(dut=dut, integrator=INTEGRATOR, integrator_level=integrator_level,
                                  gate_level=gate_level) + f"""
hota ota_out 0 vforce 1
.control
set wr_singlescale
set wr_vecnames
noise v(ota_out) vgp lin 3 {OFFSET_HZ * 0.99} {OFFSET_HZ * 1.01}
setplot noise1
wrdata loop_noise.dat onoise_spectrum
.endc
"""
    simulate(folder, "loop_noise", body)
    return float(np.mean(vector(read_wrdata(folder / "loop_noise.dat"), "onoise_spectrum").real ** 2))


def pushing(folder, f_low, tail_low):
    """df/dI_tail from the loop's AC resonance at IREF and at IREF raised by a tenth."""
    loads, dut = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    raised = f"{{iref * {1 + PUSHING_STEP}}}"
    loads = loads.replace("xiref iref iref_source current={iref}", f"xiref iref iref_source current={raised}")
    if raised not in loads:
        raise BenchError("the macro's IREF source line has changed, so the pushing run can't raise it")
    body = loads + LOOP_BREAK.replace("op\n", f"op\nlet itail = {TAIL.format(dut=dut)}\nprint itail\n", 1)
    output = simulate(folder, "pushing", body)
    tail_high = printed(output, ["itail"])["itail"]
    frequency, gain, _ = read_loop(folder)
    f_high = startup.peak_frequency(frequency, gain)
    if not tail_high > tail_low:
        raise BenchError("the tail current did not rise with IREF")
    return abs(f_high - f_low) / (tail_high - tail_low)


def swing(folder, f0):
    """Steady state of the closed loop: fundamental amplitudes of the drain-to-gate and gate-to-source voltages,
    the tail's mean current, the regulated mirror's gate and the integrator node."""
    loads, dut = ngspice.macro(EN_HIGH)
    body = loads + f"""
ikick {dut}.dn {dut}.dp pulse(0 {SWING_KICK} 1n 10p 10p 40p)
.control
set wr_singlescale
set wr_vecnames
save v({dut}.dp) v({dut}.dn) v(xdut.gp) v({dut}.xcore.tail) v({dut}.nreg) v({dut}.{INTEGRATOR}) i(l.{dut}.xtank.ldp) i(l.{dut}.xtank.ldn)
tran {SWING_STEP} {SWING_RUN} 0 {SWING_STEP}
let drain_gate = v({dut}.dp) - v(xdut.gp)
let gate_source = v(xdut.gp) - v({dut}.xcore.tail)
let tank = v({dut}.dp) - v({dut}.dn)
let itail = {TAIL.format(dut=dut)}
let nreg = v({dut}.nreg)
let integrator = v({dut}.{INTEGRATOR})
wrdata swing.dat drain_gate gate_source tank itail nreg integrator
.endc
"""
    simulate(folder, "swing", body)
    data = read_wrdata(folder / "swing.dat")
    time = vector(data, "time")
    rises = crossings(time, vector(data, "tank"), 0.0, "rise")
    if rises.size < 30:
        raise BenchError(f"only {rises.size} tank cycles in the swing run")
    period = mean_period(rises[-21:])
    start = rises[-21]
    values = {
        "v_tank": fundamental(time, vector(data, "drain_gate"), period, start, 20),
        "v_1": fundamental(time, vector(data, "gate_source"), period, start, 20),
        "amplitude": fundamental(time, vector(data, "tank"), period, start, 20),
        "f_osc": 1.0 / period,
    }
    for name in ("itail", "nreg", "integrator"):
        values[name] = mean(time, vector(data, name), start, rises[-1])

    # the loop must have settled: the amplitude of the last 20 cycles against the 20 before them
    earlier = fundamental(time, vector(data, "tank"), period, start - 20 * period, 20)
    if abs(earlier / values["amplitude"] - 1) > 0.01:
        raise BenchError(f"the amplitude still moves {100 * (values['amplitude'] / earlier - 1):+.2g}% in 20 cycles "
                         "at the end of the swing run")
    return values


def write_inputs(path, values):
    """The model's inputs as TOML, for `python3 -m model.phase_noise` and the datasheet's plot."""
    lines = [f"# written by benches/noise.py at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"]
    for name, value in values.items():
        if name == "drain_noise_points":
            points = ", ".join(f"[{f:.6g}, {density:.6g}]" for f, density in value)
            lines.append(f"{name} = [{points}]")
        else:
            lines.append(f"{name} = {float(value):.9g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        folder = ngspice.bench_folder()
        op = operating_point(folder)
        start_point = device_point(folder, op)
        frequency, gain, ratio = loop(folder)
        tank = tank_from_loop(frequency, gain, ratio, start_point["gm"])
        f_start = startup.peak_frequency(frequency, gain)
        steady = swing(folder, tank["f0"])

        # the pair at its steady mean current, held as at the start
        held = dict(op, vtail=source_for(folder, op, steady["itail"]))
        pair = device_point(folder, held, "device_steady")
        points = device_noise(folder, held, tank["f0"])

        # the tail: F alone, then F with R fed as in steady state
        feed = regulated_feed(folder, op, steady["nreg"])
        fixed_2f0, fixed_offset = tail_noise(folder, op, tank["f0"], 0.0, "tail_fixed")
        full_2f0, full_offset = tail_noise(folder, op, tank["f0"], feed, "tail_full")
        regulated_2f0 = regulated_share(full_2f0, fixed_2f0, "2 f0")
        regulated_offset = regulated_share(full_offset, fixed_offset, "low-frequency")

        # the loop: OTA gain and balance, steering gain, capacitance, then its noise at the balance
        gate, ota, integrator, itail, capacitance = loop_sweeps(folder, steady["integrator"], float(os.environ["SIGNOFF_VDD"]))
        gate_level, ota_gate_slope = balance(gate, ota)
        steering_gain = float(np.polyfit(integrator, itail, 1)[0])
        if not steering_gain > 0:
            raise BenchError("the tail current does not rise with the integrator node")
        ota_noise = loop_noise(folder, steady["integrator"], gate_level)
        gate_ratio = tank["n"] / (1.0 - tank["n"])
        ota_amplitude_slope = ota_gate_slope * gate_ratio / 2
        amplitude_per_current = steady["amplitude"] / steady["itail"]
        crossover = ota_amplitude_slope * amplitude_per_current * steering_gain / capacitance / (2 * np.pi)
        push = pushing(folder, f_start, op["itail"])

        values = {
            "f0_hz": tank["f0"],
            "R_T_ohm": tank["R_T"],
            "L_T_h": tank["L_T"],
            "C_p_f": tank["C_p"],
            "n": tank["n"],
            "V_tank_v": steady["v_tank"],
            "g_m1_s": pair["gm"],
            "i_d_a": pair["ids"],
            "v_ov_v": pair["vgs"] - pair["vth"],
            "w_m": pair["width"],
            "l_m": pair["length"],
            "temperature_k": float(os.environ["SIGNOFF_TEMP"]) + KELVIN,
            "drain_noise_points": points,
            "tail_noise_2f0_a2_hz": fixed_2f0,
            "g_m1_start_s": start_point["gm"],
            "regulated_noise_2f0_a2_hz": regulated_2f0,
            "regulated_noise_1mhz_a2_hz": regulated_offset,
            "loop_input_noise_1mhz_v2_hz": ota_noise / ota_amplitude_slope ** 2,
            "loop_gain_a_v": 1.0 / amplitude_per_current,
            "loop_crossover_hz": crossover,
            "pushing_hz_a": push,
        }
        inputs = phase_noise.inputs_from_dict(values)
        write_inputs(folder / "phase_noise_inputs.toml", values)
        figures = phase_noise.report(inputs)
    except (KeyError, ValueError, BenchError, DataError, MeasureError) as error:
        sys.exit(f"noise: {error}")

    print(f"note: tank R_T {tank['R_T']:.4g} ohm, L_T {tank['L_T']:.4g} H, C_p {tank['C_p']:.4g} F, "
          f"mode Q {tank['quality']:.3g}, n {tank['n']:.3f}, AC loop gain {tank['loop_gain']:.3g}")
    print(f"note: swing V_tank {steady['v_tank']:.4g} V, V_1 {steady['v_1']:.4g} V, differential amplitude "
          f"{steady['amplitude']:.4g} V, oscillating at {steady['f_osc'] / 1e9:.4g} GHz")
    print(f"note: tail {op['itail'] * 1e3:.4g} mA at the start, {steady['itail'] * 1e3:.4g} mA in steady state, "
          f"regulated mirror fed {feed * 1e6:.3g} uA; the pair is held at {held['vtail']:.4g} V for its steady current")
    print(f"note: loop OTA {ota_amplitude_slope * 1e6:.3g} uA per volt of amplitude, steering {steering_gain * 1e3:.3g} mA/V, "
          f"integrator {capacitance * 1e12:.4g} pF, amplitude {amplitude_per_current:.4g} V/A, crossover {crossover / 1e6:.3g} MHz, "
          f"pushing {push * 1e-6:.3g} MHz/A")
    print(f"note: the detector is held at DC {gate_level:.4g} V above VB, where the OTA balances; its followers then "
          "conduct all the time, which overstates their noise against peak detection")
    if held_devices():
        print("note: the core is extracted, so g_m1 and the device noise come from the schematic pair and tail cells "
              "held at the extracted core's bias; the tank runs use the extracted core")
    print(f"tank_r_t_ohm = {tank['R_T']:.5g}")
    print(f"tank_mode_q = {tank['quality']:.4g}")
    print(f"swing_n = {steady['v_1'] / steady['v_tank']:.4g}")
    print(f"tail_steady_ma = {steady['itail'] * 1e3:.4g}")
    print(f"loop_crossover_mhz = {crossover / 1e6:.4g}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
