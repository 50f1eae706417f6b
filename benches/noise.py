#!/usr/bin/env python3
"""Phase-noise estimate at one corner: block simulations fed to model/phase_noise.py.

ngspice has no periodic noise analysis, so this is an estimate from .op, .noise,
an AC loop run and a transient of the loaded tank, through the expressions of
Phase noise analysis in CMOS differential Armstrong oscillator topology,
Section 2.
"""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import ngspice  # noqa: E402
from measure.loopgain import loop_gain  # noqa: E402
from measure.ngspice import BenchError, printed  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from measure.waveform import MeasureError, crossings, fundamental, mean_period  # noqa: E402
from model import phase_noise  # noqa: E402

PAIR = "n.xpair.xm1a.nsg13_lv_nmos"
FLICKER_POINTS_HZ = (1e5, 1e6, 1e7)
KELVIN = 273.15

EN_HIGH = "ven en_ramp 0 {vdd}"


def simulate(folder, name, body):
    return ngspice.simulate(folder, "noise", name, body)


def operating_point(folder):
    """Bias nodes of the loaded core, which may be extracted and so has no device names to probe."""
    names = ["vb", "vtail", "vnbias"]
    loads, dut = ngspice.macro(EN_HIGH)
    body = loads + f"""
.control
op
let vb = v({dut}.vb)
let vtail = v({dut}.xcore.tail)
let vnbias = v({dut}.nbias)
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


def device_point(folder, op):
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
    values = printed(simulate(folder, "device", body), names)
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


def device_noise(folder, op, f0):
    """Drain-current noise of one pair device and of the tail, each with its drain held."""
    body = held_devices() + f"""
vdd vdd 0 {{vdd}}
vgate gate 0 dc {op['vb']} ac 1
vsource source 0 {op['vtail']}
vsense_a drain_a vdd 0
vsense_b drain_b vdd 0
xpair drain_a drain_b gate gate source 0 pair
hpair pair_out 0 vsense_a 1
ven en 0 {{vdd}}
venb enb 0 0
vtail_sense tail_node tail_hold 0
vtail_hold tail_hold 0 {op['vtail']}
xtail tail_node iref_pin nbias_copy en enb vdd 0 tail
iref vdd iref_pin 50u
htail tail_out 0 vtail_sense 1
.control
set wr_singlescale
set wr_vecnames
noise v(pair_out) vgate dec 20 1e4 1e10
setplot noise1
wrdata pair_noise.dat onoise_spectrum
noise v(tail_out) vgate lin 3 {2 * f0 * 0.99} {2 * f0 * 1.01}
setplot noise3
wrdata tail_noise.dat onoise_spectrum
.endc
"""
    simulate(folder, "noise", body)
    pair = read_wrdata(folder / "pair_noise.dat")
    frequency = vector(pair, "frequency").real
    density = vector(pair, "onoise_spectrum").real ** 2
    points = [[f, float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(density))))] for f in FLICKER_POINTS_HZ + (f0,)]
    tail = read_wrdata(folder / "tail_noise.dat")
    tail_density = float(np.mean(vector(tail, "onoise_spectrum").real ** 2))
    return points, tail_density


def swing(folder, f0):
    """Fundamental amplitudes of the drain-to-gate and gate-to-source voltages in steady state."""
    loads, dut = ngspice.macro(EN_HIGH)
    body = loads + f"""
ikick {dut}.dn {dut}.dp pulse(0 1m 1n 10p 10p 40p)
.control
set wr_singlescale
set wr_vecnames
save v({dut}.dp) v({dut}.dn) v(xdut.gp) v({dut}.xcore.tail)
tran 5p 100n 0 5p
let drain_gate = v({dut}.dp) - v(xdut.gp)
let gate_source = v(xdut.gp) - v({dut}.xcore.tail)
let tank = v({dut}.dp) - v({dut}.dn)
wrdata swing.dat drain_gate gate_source tank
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
    v_tank = fundamental(time, vector(data, "drain_gate"), period, start, 20)
    v_1 = fundamental(time, vector(data, "gate_source"), period, start, 20)
    return v_tank, v_1, 1.0 / period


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
        op = device_point(folder, operating_point(folder))
        frequency, gain, ratio = loop(folder)
        tank = tank_from_loop(frequency, gain, ratio, op["gm"])
        points, tail_density = device_noise(folder, op, tank["f0"])
        v_tank, v_1, f_osc = swing(folder, tank["f0"])
        values = {
            "f0_hz": tank["f0"],
            "R_T_ohm": tank["R_T"],
            "L_T_h": tank["L_T"],
            "C_p_f": tank["C_p"],
            "n": tank["n"],
            "V_tank_v": v_tank,
            "g_m1_s": op["gm"],
            "i_d_a": op["ids"],
            "v_ov_v": op["vgs"] - op["vth"],
            "w_m": op["width"],
            "l_m": op["length"],
            "temperature_k": float(os.environ["SIGNOFF_TEMP"]) + KELVIN,
            "drain_noise_points": points,
            "tail_noise_2f0_a2_hz": tail_density,
        }
        inputs = phase_noise.inputs_from_dict(values)
        write_inputs(folder / "phase_noise_inputs.toml", values)
        figures = phase_noise.report(inputs)
    except (KeyError, ValueError, BenchError, DataError, MeasureError) as error:
        sys.exit(f"noise: {error}")

    print(f"note: tank R_T {tank['R_T']:.4g} ohm, L_T {tank['L_T']:.4g} H, C_p {tank['C_p']:.4g} F, "
          f"mode Q {tank['quality']:.3g}, n {tank['n']:.3f}, AC loop gain {tank['loop_gain']:.3g}")
    print(f"note: swing V_tank {v_tank:.4g} V, V_1 {v_1:.4g} V, oscillating at {f_osc / 1e9:.4g} GHz")
    if held_devices():
        print("note: the core is extracted, so g_m1 and the device noise come from the schematic pair and tail cells "
              "held at the extracted core's bias; the tank runs use the extracted core")
    print(f"tank_r_t_ohm = {tank['R_T']:.5g}")
    print(f"tank_mode_q = {tank['quality']:.4g}")
    print(f"swing_n = {v_1 / v_tank:.4g}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
