#!/usr/bin/env python3
"""Start-up of the Verilog-A model against the transistors at one corner.

The model's parameters come from block runs at the same corner: an AC run of
the loop for f0, Q, R_T, n and the excess gain, a transient of the core
turning on from EN for the bias time constants, the tail current and the
arming delay, a DC sweep of the regulator's integrator node for the steering
and the fixed share, and a transient with driven gates for the target, the
attack and the integrator's rate.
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
MODEL_RUN = 1.5e-6
MODEL_STEP = 20e-12
SETTLED = 0.01
SETTLE_WINDOW = 20e-9

# the regulator's nets, as the macro names them
INTEGRATOR = "xregulator.integrator"
INTEGRATOR_CAPACITOR = "c.xregulator.xcint.c1"
ARMED = "armed"

# Gate drive of the regulation run, which starts from the operating point with
# EN high and the detector armed: low for a while, so the hold node charges to
# the low level, then a slow ramp through the target and past the attack's end,
# in gate peak a side. The gates are driven and the tank does not oscillate of
# itself, so the run's ceiling is 20 ps; the error control takes steps near
# 10 ps through most of it.
DRIVE_LOW = 0.12
DRIVE_HIGH = 0.64
DRIVE_RAMP = 160e-9
DRIVE_RESISTANCE = 50
DRIVE_START = 15e-9
REGULATION_STEP = 20e-12
KNEE_SHARE = 0.03
SMOOTH_CYCLES = 4
ARMED_RUN = 110e-9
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
save v(en) v({dut}.dp) v({dut}.dn) v({dut}.{ARMED}) v({dut}.{INTEGRATOR}) i(l.{dut}.xtank.ldp) i(l.{dut}.xtank.ldn) {saves}
tran {STEP} {EN_TIME + BIAS_RUN} 0 {STEP}
let en = v(en)
let gm = {total}
let itail = {tail}
let tank = v({dut}.dp) - v({dut}.dn)
let armed = v({dut}.{ARMED})
let integrator = v({dut}.{INTEGRATOR})
wrdata bias.dat en gm itail tank armed integrator
.endc
"""
    simulate(folder, "bias", body)
    data = read_wrdata(folder / "bias.dat")
    return {name: vector(data, name) for name in ("time", "en", "gm", "itail", "tank", "armed", "integrator")}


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


def arming_delay(data, vdd):
    """Time from EN to the detector's armed signal, which also releases the integrator."""
    en_rise = _en_rise(data["time"], data["en"], vdd)
    rises = crossings(data["time"], data["armed"], vdd / 2, "rise")
    rises = rises[rises > en_rise]
    if rises.size == 0:
        raise MeasureError("the detector never armed in the bias run")
    return float(rises[0] - en_rise)


def steering(folder, fingers, vdd):
    """Tail current and the pair's g_m against the integrator node, forced, at the macro's operating point.

    The loop stays closed, because a DC sweep can't oscillate and the gates
    then take their bias from the windings.
    """
    total = " + ".join(f"@{name}[gm]" for name in fingers)
    saves = " ".join(f"@{name}[gm]" for name in fingers)
    loads, dut = ngspice.macro(EN_HIGH, logic=ngspice.QUALIFIER_HELD)
    body = loads + f"""
vforce {dut}.{INTEGRATOR} 0 dc {vdd}
.control
set wr_singlescale
set wr_vecnames
op
let capacitance = @{INTEGRATOR_CAPACITOR.replace("c.", f"c.{dut}.", 1)}[capacitance]
print capacitance
save v({dut}.{INTEGRATOR}) i(l.{dut}.xtank.ldp) i(l.{dut}.xtank.ldn) {saves}
dc vforce 0 {vdd} {vdd / 120}
let integrator = v({dut}.{INTEGRATOR})
let itail = {TAIL.format(dut=dut)}
let gm = {total}
wrdata steering.dat integrator itail gm
.endc
"""
    output = simulate(folder, "steering", body)
    capacitance = printed(output, ["capacitance"])["capacitance"]
    data = read_wrdata(folder / "steering.dat")
    return {name: vector(data, name) for name in ("integrator", "itail", "gm")}, capacitance


def steering_fit(voltage, current):
    """(fixed share, centre, width) of I = I_F + I_R (1 + tanh((v - centre)/width))/2 on a sweep of the integrator node.

    I_F is the current at the sweep's low end, where the steering pair sends
    nothing to R, and I_F + I_R the current at its high end.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 10 or current.shape != voltage.shape or not np.all(np.isfinite(current)):
        raise MeasureError("no steering sweep to fit")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("the steering sweep must rise in voltage")
    low, high = float(np.mean(current[:3])), float(np.mean(current[-3:]))
    if not 0 < low < high:
        raise MeasureError(f"the tail current does not rise with the integrator node ({low:.4g} A to {high:.4g} A)")
    share = (current - low) / (high - low)
    inside = (share > 0.05) & (share < 0.95)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points on the steering slope")
    # tanh is linear in atanh of the share
    slope, offset = np.polyfit(voltage[inside], np.arctanh(2 * share[inside] - 1), 1)
    if not slope > 0:
        raise MeasureError("the steering slope is not rising")
    width = 1.0 / slope
    return low / high, float(-offset * width), float(width)


def gain_exponent(current, gm):
    """Exponent p of g_m = k I^p over the upper half of the tail currents."""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if current.size < 4 or gm.shape != current.shape or np.any(current <= 0) or np.any(gm <= 0):
        raise MeasureError("no transconductance sweep to fit")
    upper = current >= 0.5 * (current.min() + current.max())
    if np.ptp(current[upper]) < 0.1 * current.max():
        raise MeasureError("the tail current spans too little to fit g_m against it")
    exponent = float(np.polyfit(np.log(current[upper]), np.log(gm[upper]), 1)[0])
    if not 0 < exponent <= 1.2:
        raise MeasureError(f"g_m goes as the tail current to {exponent:.3g}, outside weak and strong inversion")
    return min(exponent, 1.0)


def regulation(folder, f0, force, drive_start, vdd):
    """Tail current and the OTA's current into the forced integrator node, gates driven by a slow amplitude ramp."""
    stop = drive_start + DRIVE_RAMP + 10e-9
    loads, dut = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    drive = (f"({DRIVE_LOW} + {DRIVE_HIGH - DRIVE_LOW} * min(max((time - {drive_start}) / {DRIVE_RAMP}, 0), 1))"
             f" * sin({2 * np.pi * f0} * time)")
    body = loads + f"""
vforce {dut}.{INTEGRATOR} 0 dc {force}
bgp gp_source 0 v = v({dut}.vb) + {drive}
bgn gn_source 0 v = v({dut}.vb) - {drive}
rgp gp_source gp {DRIVE_RESISTANCE}
rgn gn_source gn {DRIVE_RESISTANCE}
.control
set wr_singlescale
set wr_vecnames
save v({dut}.{ARMED}) v(gp) v(gn) i(vforce) i(l.{dut}.xtank.ldp) i(l.{dut}.xtank.ldn)
tran {REGULATION_STEP} {stop} 0 {REGULATION_STEP}
let armed = v({dut}.{ARMED})
let gate = (v(gp) - v(gn)) / 2
let itail = {TAIL.format(dut=dut)}
let ota = i(vforce)
wrdata regulation.dat armed gate itail ota
.endc
"""
    simulate(folder, "regulation", body)
    data = read_wrdata(folder / "regulation.dat")
    values = {name: vector(data, name) for name in ("time", "armed", "gate", "itail", "ota")}
    if not float(np.min(values["armed"])) > 0.5 * vdd:
        raise MeasureError("the detector is not armed through the whole regulation run")
    return values


def cycle_means(time, value, period, start, stop):
    """(centres, means) of value over each whole period between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    count = int(np.floor((stop - start) / period + 1e-6))
    if count < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError("fewer than two whole cycles inside the run")
    means = []
    for k in range(count):
        left = start + k * period
        grid = left + period * (np.arange(64) + 0.5) / 64
        means.append(float(np.mean(np.interp(grid, time, value))))
    return start + period * (np.arange(count) + 0.5), np.array(means)


def regulation_figures(data, period, gate_ratio, steered, drive_start):
    """Target, attack begin and end (differential drain amplitude), and the OTA's current against amplitude.

    The gate peak a side is the model's amplitude times gate_ratio / 2.
    steered is the share that the forced integrator node sends to R. The
    growing gate swing moves the tail node and with it the mirrors' current
    by several percent, so the regulated share is read against this run's
    own levels: the tail current at the knee where the attack's steep fall
    begins, and the R-off level where it ends.
    """
    centres, itail = cycle_means(data["time"], data["itail"], period, drive_start, drive_start + DRIVE_RAMP)
    _, ota = cycle_means(data["time"], data["ota"], period, drive_start, drive_start + DRIVE_RAMP)
    # Averaged again over a divided period (four cycles): at the fast corners
    # the cycle means carry a ripple of the loop's own, which broke the
    # steepest fall of the tail current into pieces of a few cycles each.
    kernel = np.ones(SMOOTH_CYCLES) / SMOOTH_CYCLES
    centres, itail, ota = (np.convolve(v, kernel, mode="valid") for v in (centres, itail, ota))
    gate = DRIVE_LOW + (DRIVE_HIGH - DRIVE_LOW) * (centres - drive_start) / DRIVE_RAMP
    amplitude = 2 * gate / gate_ratio
    knee, bottom = attack_span(itail)
    high, low = float(itail[knee]), float(itail[bottom])
    if not high > low > 0:
        raise MeasureError("the tail current does not fall with amplitude in the regulation run")
    share = steered * (itail[knee:bottom + 1] - low) / (high - low)
    begin, end = attack_fit(amplitude[knee:bottom + 1], share, steered)
    target, slope = target_crossing(amplitude, ota)
    return {"target": target, "ota_slope": slope, "ota_low": float(ota[0]), "ota_high": float(ota[-1]),
            "top": float(amplitude[-1]), "attack_begin": begin, "attack_end": end}


def attack_span(current, share=KNEE_SHARE):
    """(knee, bottom): indices that bound the steepest fall of the tail current.

    Each is the last point, going out from the steepest step, whose step is
    still steeper than share of it. The fall must end before the run does.
    """
    current = np.asarray(current, dtype=float)
    if current.size < 10 or not np.all(np.isfinite(current)):
        raise MeasureError("no tail current to find the attack in")
    step = np.diff(current)
    steepest = int(np.argmin(step))
    if not step[steepest] < 0:
        raise MeasureError("the tail current never falls in the regulation run")
    steep = step < share * step[steepest]
    knee = steepest
    while knee > 0 and steep[knee - 1]:
        knee -= 1
    bottom = steepest
    while bottom < step.size - 1 and steep[bottom + 1]:
        bottom += 1
    bottom += 1
    if bottom >= current.size - 3:
        raise MeasureError("R is not off at the top of the regulation run's ramp")
    return knee, bottom


def attack_fit(amplitude, share, steered):
    """(begin, end) of share = max(steered - 2/(1 + exp(-ln 39 (A - end)/(end - begin))), 0).

    The attack pair takes a twentieth of the steering unit at begin and all of
    it at end; only points where R is neither whole nor off are fitted.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    share = np.asarray(share, dtype=float)
    if amplitude.size < 10 or share.shape != amplitude.shape or not np.all(np.isfinite(share)):
        raise MeasureError("no attack curve to fit")
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("the attack curve's amplitude must rise")
    steal = steered - share
    inside = (steal > 0.03) & (share > 0.03)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four points where the attack turns R down")
    if share[-1] > 0.1 * steered:
        raise MeasureError(f"the attack never turned R off (share {share[-1]:.3f} at {amplitude[-1]:.3f} V)")
    # steal/2 is logistic, so its logit is linear in amplitude
    half = np.clip(steal[inside] / 2, 1e-6, 1 - 1e-6)
    slope, offset = np.polyfit(amplitude[inside], np.log(half / (1 - half)), 1)
    if not slope > 0:
        raise MeasureError("the attack does not rise with amplitude")
    end = -offset / slope
    return float(end - np.log(39) / slope), float(end)


def target_crossing(amplitude, current):
    """Amplitude where the OTA's output current changes sign, and its slope there in A/V."""
    amplitude = np.asarray(amplitude, dtype=float)
    current = np.asarray(current, dtype=float)
    if amplitude.size < 4 or current.shape != amplitude.shape or not np.all(np.isfinite(current)):
        raise MeasureError("no OTA current to find the target in")
    positive = current > 0
    changes = np.where(positive[:-1] != positive[1:])[0]
    if changes.size != 1 or not current[0] > 0 > current[-1]:
        raise MeasureError(f"the OTA current changes sign {changes.size} times, once from positive to negative expected")
    k = int(changes[0])
    lower = max(k - 2, 0)
    upper = min(k + 4, amplitude.size)
    slope, offset = np.polyfit(amplitude[lower:upper], current[lower:upper], 1)
    return float(-offset / slope), float(-slope)


def saturation_current(slope, amplitude_step, current):
    """I_max of I = I_max tanh(slope dA / I_max) through one point (dA, I) of the OTA's curve.

    A point on a straight line, or above it, gives no saturation within the
    run, so the OTA is taken as linear up to ten times that current.
    """
    if not slope > 0 or not amplitude_step > 0 or not current > 0:
        raise MeasureError("the OTA's saturation needs a positive slope, step and current")
    linear = slope * amplitude_step
    if current >= 0.999 * linear:
        return 10.0 * current
    low, high = current, 1e3 * current
    for _ in range(100):
        middle = 0.5 * (low + high)
        if middle * np.tanh(linear / middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def settling_time(time, envelope, share=SETTLED, window=SETTLE_WINDOW):
    """Earliest time after which the envelope moves by less than share over every window.

    The integrator can take microseconds over the last few percent, so a run
    counts as settled once it changes this slowly, as the start-up measure
    asks, not once it has reached its final value.
    """
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if time.size < 10 or envelope.shape != time.shape or not np.all(np.isfinite(envelope)) or not np.all(envelope > 0):
        raise MeasureError("no envelope to find the settling in")
    if time[-1] - time[0] < 2 * window:
        raise MeasureError("the envelope is shorter than two settling windows")
    later = np.interp(time + window, time, envelope)
    inside = time <= time[-1] - window
    moving = inside & (np.abs(later / envelope - 1) > share)
    if not np.any(moving):
        return float(time[0])
    last = int(np.where(moving)[0][-1])
    settled = float(time[last + 1])
    if settled > time[-1] - 2 * window:
        raise MeasureError("the envelope has not settled by the end of the run")
    return settled


def _en_rise(time, en, vdd):
    rises = crossings(time, en, vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"{rises.size} EN rising edges, one expected")
    return float(rises[0])


def model_run(folder, parameters, stop):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    body = f"""
ven en 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + EN_RAMP} {{vdd}})
nstartup outp outn envelope regulation en 0 startup_model {words}
.model startup_model wakeclk_startup
.control
set wr_singlescale
set wr_vecnames
tran {MODEL_STEP} {stop} 0 {MODEL_STEP}
let en = v(en)
let tank = v(outp) - v(outn)
let envelope = v(envelope)
let regulation = v(regulation)
wrdata model.dat en tank envelope regulation
.endc
"""
    simulate(folder, "model", body)
    data = read_wrdata(folder / "model.dat")
    return {name: vector(data, name) for name in ("time", "en", "tank", "envelope", "regulation")}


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
        open_fingers = pair_fingers("xdut")
        bias_data = bias(folder, open_fingers)
        tau_bias, tau_delay, i_tail, bias_swing = bias_figures(bias_data, vdd, 1.0 / tank["f0"])
        if bias_swing > QUIET_SWING:
            raise MeasureError(f"the tank swung {bias_swing * 1e3:.3g} mV in the bias run, so the pair was not at rest")
        t_arm = arming_delay(bias_data, vdd)
        start_level = float(np.interp(t_arm + _en_rise(bias_data["time"], bias_data["en"], vdd), bias_data["time"],
                                      bias_data["integrator"]))

        # regulator: steering and fixed share from the quiet macro, then target and attack with driven gates
        sweep, capacitance = steering(folder, fingers, vdd)
        fixed_share, steer_center, steer_width = steering_fit(sweep["integrator"], sweep["itail"])
        exponent = gain_exponent(sweep["itail"], sweep["gm"])
        full_current, fixed_current = float(sweep["itail"][-1]), float(sweep["itail"][0])
        # The integrator node is forced at the steering pair's centre, where
        # the OTA's PMOS output still has headroom; near VDD it could only sink.
        force = steer_center
        steered = 0.5 * (1 + np.tanh((force - steer_center) / steer_width))
        drive_start = DRIVE_START
        drive = regulation_figures(regulation(folder, tank["f0"], force, drive_start, vdd), 1.0 / tank["f0"],
                                   gate_ratio, steered, drive_start)
        sink = saturation_current(drive["ota_slope"], drive["top"] - drive["target"], -drive["ota_high"])

        # The model's tail share and excess gain are both taken against the
        # operating point, where the integrator has gone to VDD and R is whole.
        # The seed sits on the drains alone, and only its share along the
        # oscillating mode grows: that mode carries the gates with it at the
        # ratio n / (1 - n), so with matched drain and gate capacitance its
        # share of a drain-only step is 1 / (1 + ratio^2).
        seed = SEED_V / (1.0 + gate_ratio ** 2)
        parameters = {
            "f0": tank["f0"], "q": tank["quality"], "r_t": tank["R_T"], "n": tank["n"], "a": tank["loop_gain"],
            "tau_bias": tau_bias, "tau_delay": tau_delay, "i_tail": op_tail, "g_out": g_ds, "seed": seed, "vdd": vdd,
            "fixed_share": fixed_share, "gain_exponent": exponent, "target": drive["target"],
            "attack_begin": drive["attack_begin"], "attack_end": drive["attack_end"],
            "rate": drive["ota_slope"] / capacitance, "slew_rate": sink / capacitance,
            "steer_center": steer_center, "steer_width": steer_width, "integrator_start": start_level, "t_arm": t_arm,
        }
        model_data = model_run(folder, parameters, EN_TIME + MODEL_RUN)
        settle = settling_time(model_data["time"], model_data["envelope"]) - EN_TIME
        long_t90 = figures_of(model_data, vdd).t90_ns * 1e-9

        # both start-ups are measured over one length of run, which the model sets
        # The run also lasts ARMED_RUN past the arming: at fast_cold the
        # transistors' amplitude dips by about 15% once the integrator is
        # released and comes back over some 50 ns, which the model, settling
        # at once, does not show (doc/notes/model-amplitude-loop.md).
        stop = EN_TIME + max(1.5 * long_t90 + 60e-9, settle + 2 * SETTLE_WINDOW + 5e-9, t_arm + ARMED_RUN)
        kept = model_data["time"] <= stop
        model_data = {name: values[kept] for name, values in model_data.items()}
        model = figures_of(model_data, vdd)
        transistors = None
        if not options.model_only:
            transistors = figures_of(transistor_run(folder, stop), vdd)
            error = startup.error_pct(model.t90_ns, transistors.t90_ns)
    except (KeyError, ValueError, BenchError, DataError, MeasureError, NetlistError) as failure:
        sys.exit(f"model: {failure}")

    print(f"note: pair g_m1 {g_m1 * 1e3:.4g} mS, g_ds {g_ds * 1e3:.4g} mS and {side_current * 1e3:.4g} mA a side in {len(fingers)} instances, "
          f"tail {op_tail * 1e3:.4g} mA at the operating point")
    print(f"note: loaded tank f0 {tank['f0'] / 1e9:.4g} GHz, Q {tank['quality']:.3g}, R_T {tank['R_T']:.4g} ohm, "
          f"n {tank['n']:.3f}, excess gain {tank['loop_gain']:.3g}")
    print(f"note: bias from EN, tau_bias {tau_bias * 1e9:.3g} ns, tau_delay {tau_delay * 1e9:.3g} ns, "
          f"tail {i_tail * 1e3:.4g} mA, largest tank swing without seed {bias_swing * 1e3:.3g} mV")
    print(f"note: the seed's share along the oscillating mode is {seed * 1e3:.3g} mV of {SEED_V * 1e3:.3g} mV")
    print(f"note: tail {fixed_current * 1e3:.4g} mA with R off and {full_current * 1e3:.4g} mA with R on, "
          f"integrator capacitance {capacitance * 1e12:.4g} pF, OTA {drive['ota_low'] * 1e6:.3g} uA at the ramp's foot "
          f"and {drive['ota_high'] * 1e6:.3g} uA at its top, saturating near {sink * 1e6:.3g} uA")
    print(f"note: the model's envelope moves less than {SETTLED:.0%} in {SETTLE_WINDOW * 1e9:.0f} ns from "
          f"{settle * 1e9:.4g} ns after EN; both runs stop {(stop - EN_TIME) * 1e9:.4g} ns after EN, and the model "
          f"reaches {float(np.max(model_data['envelope'])):.4g} V at most")
    print(f"param_f0_ghz = {tank['f0'] / 1e9:.5g}")
    print(f"param_q = {tank['quality']:.4g}")
    print(f"param_r_t_ohm = {tank['R_T']:.5g}")
    print(f"param_n = {tank['n']:.4g}")
    print(f"param_a = {tank['loop_gain']:.4g}")
    print(f"param_tau_bias_ns = {tau_bias * 1e9:.4g}")
    print(f"param_tau_delay_ns = {tau_delay * 1e9:.4g}")
    print(f"param_i_tail_ma = {op_tail * 1e3:.4g}")
    print(f"param_g_out_ms = {g_ds * 1e3:.4g}")
    print(f"param_fixed_share = {fixed_share:.4g}")
    print(f"param_gain_exponent = {exponent:.4g}")
    print(f"param_target_v = {drive['target']:.4g}")
    print(f"param_attack_begin_v = {drive['attack_begin']:.4g}")
    print(f"param_attack_end_v = {drive['attack_end']:.4g}")
    print(f"param_rate_per_us = {parameters['rate'] * 1e-6:.4g}")
    print(f"param_slew_v_per_us = {parameters['slew_rate'] * 1e-6:.4g}")
    print(f"param_steer_center_v = {steer_center:.4g}")
    print(f"param_steer_width_v = {steer_width:.4g}")
    print(f"param_integrator_start_v = {start_level:.4g}")
    print(f"param_t_arm_ns = {t_arm * 1e9:.4g}")
    print(f"model_t90_ns = {model.t90_ns:.4g}")
    print(f"model_amplitude_v = {model.amplitude_v:.4g}")
    print(f"model_freq_ghz = {model.freq_ghz:.5g}")
    print(f"model_regulation = {float(model_data['regulation'][-1]):.4g}")
    print(f"model_peak_v = {float(np.max(model_data['envelope'])):.4g}")
    if transistors is not None:
        print(f"transistor_t90_ns = {transistors.t90_ns:.4g}")
        print(f"transistor_amplitude_v = {transistors.amplitude_v:.4g}")
        print(f"transistor_freq_ghz = {transistors.freq_ghz:.5g}")
        print(f"note: signed start-up error of the model {error:+.2f} %")
        print(f"startup_error_pct = {abs(error):.4g}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
