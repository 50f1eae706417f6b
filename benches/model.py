#!/usr/bin/env python3
"""Start-up of the Verilog-A model against the transistors at one corner.

The model's parameters come from block runs at the same corner: an AC run of
the loop for f0, Q, R_T, n and the excess gain, and a transient of the core
turning on from EN for the bias time constants and the tail current.
"""

import argparse
import importlib.util
import os
import resource
import sys
from pathlib import Path

# This file's own folder leaves the path, because its name would hide the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

import numpy as np  # noqa: E402

from measure import ngspice, startup  # noqa: E402
from measure.ngspice import BenchError, printed  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402
from model.netlist import NetlistError, pair_devices  # noqa: E402

_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)
tank_from_loop = noise.tank_from_loop

MODEL_SOURCE = ROOT / "model" / "startup.va"
MODEL_OSDI = ROOT / "build" / "startup.osdi"

EN_TIME = 5e-9
EN_RAMP = 100e-12
SEED_V = 1e-3
BIAS_RUN = 60e-9
STEP = 10e-12
QUIET_SWING = 10e-3
EN_HIGH = "ven en_ramp 0 {vdd}"
EN_EDGE = f"ven en_ramp 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + EN_RAMP} {{vdd}})"

# The same 1 mV seed as the macro bench: a charge of 2.7 pF x 0.5 mV moved
# into dp and out of dn during the EN ramp, before the windings take current.
SEED = f"""
.param seed_charge = {{2.7p * 0.5m}}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {{seed_charge / 100p}} * (max(min((time - {EN_TIME}) / 100p, 1), 0) - max(min((time - {EN_TIME} - 100p) / 100p, 1), 0))
"""


def simulate(folder, name, body):
    return ngspice.simulate(folder, "model", name, body)


def check_model():
    if not MODEL_OSDI.exists():
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is missing (make model)")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is older than {MODEL_SOURCE.relative_to(ROOT)} (make model)")


# the tail current as the drain windings carry it, from VDD into the drains
TAIL = "-(i(l.{dut}.xtank.ldp) + i(l.{dut}.xtank.ldn))"


def pair_fingers(dut):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    return pair_devices(netlist.read_text(), ROOT, instance=f"{dut}.xcore")


def operating_point(folder, fingers):
    """Transconductance, output conductance and current of one side of the pair, and the tail current."""
    count = range(len(fingers))
    names = [f"{quantity}{k}" for quantity in ("gm", "gds", "id") for k in count] + ["itail"]
    lets = [f"let {quantity}{k} = @{name}[{parameter}]" for quantity, parameter in (("gm", "gm"), ("gds", "gds"), ("id", "ids"))
            for k, name in enumerate(fingers)]
    loads, dut = ngspice.macro(EN_HIGH)
    body = loads + "\n.control\nop\n" + "\n".join(lets) + f"\nlet itail = {TAIL.format(dut=dut)}\n"
    body += "print " + " ".join(names) + "\n.endc\n"
    values = printed(simulate(folder, "op", body), names)
    g_m, g_ds, side = (sum(values[f"{quantity}{k}"] for k in count) for quantity in ("gm", "gds", "id"))
    return g_m, g_ds, side, values["itail"]


def loop(folder):
    """Differential loop gain broken at the gates, and the gate-to-drain ratio."""
    loads, _ = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    simulate(folder, "loop", loads + noise.LOOP_BREAK)
    return noise.read_loop(folder)


def bias(folder, fingers):
    """The pair's transconductance and the tail current from EN, with no seed.

    The tank's gate windings are crossed over to the other gate, so the
    differential loop is negative and stays quiet, while the bias and the
    common mode see the same circuit as in the macro. Uncrossed, the layout's
    small imbalance grows into an oscillation within this run.
    """
    total = " + ".join(f"@{name}[gm]" for name in fingers)
    saves = " ".join(f"@{name}[gm]" for name in fingers)
    loads, dut = ngspice.macro(EN_EDGE, tank_gates=("gn", "gp"))
    tail = TAIL.format(dut=dut)
    body = loads + f"""
.control
set wr_singlescale
set wr_vecnames
save v(en) v({dut}.dp) v({dut}.dn) i(l.{dut}.xtank.ldp) i(l.{dut}.xtank.ldn) {saves}
tran {STEP} {EN_TIME + BIAS_RUN} 0 {STEP}
let en = v(en)
let gm = {total}
let itail = {tail}
let tank = v({dut}.dp) - v({dut}.dn)
wrdata bias.dat en gm itail tank
.endc
"""
    simulate(folder, "bias", body)
    data = read_wrdata(folder / "bias.dat")
    return {name: vector(data, name) for name in ("time", "en", "gm", "itail", "tank")}


def bias_figures(data, vdd, period):
    """(tau_bias, tau_delay, tail current, largest tank swing) from the bias run."""
    time = data["time"]
    en_rise = _en_rise(time, data["en"], vdd)
    grid = np.arange(en_rise, time[-1] - period, period / 20)
    window = np.ones(20) / 20
    gm = np.convolve(np.interp(grid, time, data["gm"]), window, mode="valid")
    itail = np.convolve(np.interp(grid, time, data["itail"]), window, mode="valid")
    grid = grid[:gm.size]
    final_gm = float(np.mean(gm[-100:]))
    if abs(float(np.mean(gm[-200:-100])) / final_gm - 1.0) > 0.02:
        raise MeasureError("the pair's transconductance has not settled by the end of the bias run")
    tau_bias, tau_delay = startup.fit_bias(grid - en_rise, gm / final_gm)
    return tau_bias, tau_delay, float(np.mean(itail[-20:])), float(np.max(np.abs(data["tank"])))


def _en_rise(time, en, vdd):
    rises = crossings(time, en, vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"{rises.size} EN rising edges, one expected")
    return float(rises[0])


def model_run(folder, parameters, stop):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    body = f"""
ven en 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + EN_RAMP} {{vdd}})
nstartup outp outn envelope en 0 startup_model {words}
.model startup_model wakeclk_startup
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {stop} 0 {STEP}
let en = v(en)
let tank = v(outp) - v(outn)
let envelope = v(envelope)
wrdata model.dat en tank envelope
.endc
"""
    simulate(folder, "model", body)
    data = read_wrdata(folder / "model.dat")
    return {name: vector(data, name) for name in ("time", "en", "tank", "envelope")}


def transistor_run(folder, stop):
    loads, dut = ngspice.macro(EN_EDGE)
    body = loads + SEED + f"""
.control
set wr_singlescale
set wr_vecnames
save v(en) v({dut}.dp) v({dut}.dn)
tran {STEP} {stop} 0 {STEP}
let en = v(en)
let tank = v({dut}.dp) - v({dut}.dn)
wrdata transistors.dat en tank
.endc
"""
    simulate(folder, "transistors", body)
    data = read_wrdata(folder / "transistors.dat")
    return {name: vector(data, name) for name in ("time", "en", "tank")}


def figures_of(data, vdd):
    return startup.startup(data["time"], data["tank"], _en_rise(data["time"], data["en"], vdd))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model-only", action="store_true", help="skip the transistors' start-up")
    options = parser.parse_args()

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        check_model()
        folder = ngspice.bench_folder([MODEL_OSDI])
        fingers = pair_fingers("xdut.xmacro")

        g_m1, g_ds, side_current, op_tail = operating_point(folder, fingers)
        frequency, gain, ratio = loop(folder)
        tank = tank_from_loop(frequency, gain, ratio, g_m1)
        tank["f0"] = startup.peak_frequency(frequency, gain)
        gate_ratio = tank["n"] / (1.0 - tank["n"])
        tau_bias, tau_delay, i_tail, bias_swing = bias_figures(bias(folder, pair_fingers("xdut")), vdd, 1.0 / tank["f0"])
        if bias_swing > QUIET_SWING:
            raise MeasureError(f"the tank swung {bias_swing * 1e3:.3g} mV in the bias run, so the pair was not at rest")

        # The seed sits on the drains alone, and only its share along the
        # oscillating mode grows: that mode carries the gates with it at the
        # ratio n / (1 - n), so with matched drain and gate capacitance its
        # share of a drain-only step is 1 / (1 + ratio^2).
        seed = SEED_V / (1.0 + gate_ratio ** 2)
        parameters = {
            "f0": tank["f0"], "q": tank["quality"], "r_t": tank["R_T"], "n": tank["n"], "a": tank["loop_gain"],
            "tau_bias": tau_bias, "tau_delay": tau_delay, "i_tail": i_tail, "g_out": g_ds, "seed": seed, "vdd": vdd,
        }
        growth = 2 * tank["quality"] / (2 * np.pi * tank["f0"] * (tank["loop_gain"] - 1))
        model_stop = EN_TIME + 2 * tau_bias + 40 * growth + 60e-9
        model = figures_of(model_run(folder, parameters, model_stop), vdd)
        transistors = None
        if not options.model_only:
            transistors = figures_of(transistor_run(folder, EN_TIME + 1.5 * model.t90_ns * 1e-9 + 60e-9), vdd)
            error = startup.error_pct(model.t90_ns, transistors.t90_ns)
    except (KeyError, ValueError, BenchError, DataError, MeasureError, NetlistError) as failure:
        sys.exit(f"model: {failure}")

    print(f"note: pair g_m1 {g_m1 * 1e3:.4g} mS, g_ds {g_ds * 1e3:.4g} mS and {side_current * 1e3:.4g} mA a side over {len(fingers)} fingers, "
          f"tail {op_tail * 1e3:.4g} mA at the operating point")
    print(f"note: loaded tank f0 {tank['f0'] / 1e9:.4g} GHz, Q {tank['quality']:.3g}, R_T {tank['R_T']:.4g} ohm, "
          f"n {tank['n']:.3f}, excess gain {tank['loop_gain']:.3g}")
    print(f"note: bias from EN, tau_bias {tau_bias * 1e9:.3g} ns, tau_delay {tau_delay * 1e9:.3g} ns, "
          f"tail {i_tail * 1e3:.4g} mA, largest tank swing without seed {bias_swing * 1e3:.3g} mV")
    print(f"note: the seed's share along the oscillating mode is {seed * 1e3:.3g} mV of {SEED_V * 1e3:.3g} mV")
    print(f"param_f0_ghz = {tank['f0'] / 1e9:.5g}")
    print(f"param_q = {tank['quality']:.4g}")
    print(f"param_r_t_ohm = {tank['R_T']:.5g}")
    print(f"param_n = {tank['n']:.4g}")
    print(f"param_a = {tank['loop_gain']:.4g}")
    print(f"param_tau_bias_ns = {tau_bias * 1e9:.4g}")
    print(f"param_tau_delay_ns = {tau_delay * 1e9:.4g}")
    print(f"param_i_tail_ma = {i_tail * 1e3:.4g}")
    print(f"param_g_out_ms = {g_ds * 1e3:.4g}")
    print(f"model_t90_ns = {model.t90_ns:.4g}")
    print(f"model_amplitude_v = {model.amplitude_v:.4g}")
    print(f"model_freq_ghz = {model.freq_ghz:.5g}")
    if transistors is not None:
        print(f"transistor_t90_ns = {transistors.t90_ns:.4g}")
        print(f"transistor_amplitude_v = {transistors.amplitude_v:.4g}")
        print(f"transistor_freq_ghz = {transistors.freq_ghz:.5g}")
        print(f"note: signed start-up error of the model {error:+.2f} %")
        print(f"startup_error_pct = {abs(error):.4g}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
