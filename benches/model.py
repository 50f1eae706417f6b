#!/usr/bin/env python3
"""Start-up of the Verilog-A model against the transistors at one corner.

The model's parameters come from block runs at the same corner: an AC run of
the loop for f0, Q, R_T, n and the excess gain, and a transient of the core
turning on from EN for the bias time constants and the tail current.
"""

import argparse
import importlib.util
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# This file's own folder leaves the path, because its name would hide the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

import numpy as np  # noqa: E402

from measure import startup  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402
from model.netlist import NetlistError, pair_devices  # noqa: E402

_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)
BenchError, printed, tank_from_loop = noise.BenchError, noise.printed, noise.tank_from_loop

MODEL_SOURCE = ROOT / "model" / "startup.va"
MODEL_OSDI = ROOT / "build" / "startup.osdi"

EN_TIME = 5e-9
EN_RAMP = 100e-12
SEED_V = 1e-3
BIAS_RUN = 60e-9
STEP = 10e-12
QUIET_SWING = 10e-3
STDCELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_2")

# everything around the core and tank, as the top level and the macro bench have it
LOADS = """
.include {root}/benches/parts.spice
.include stdcells.spice
vdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}
xiref iref iref_source
{en_source}
xen en en_ramp vload 0 sg13g2_buf_1
xenb enb en vdd 0 sg13g2_inv_1
xeni eni enb vdd 0 sg13g2_inv_2
vclk_en_source clk_en_source 0 0
xclk_en clk_en clk_en_source vdd 0 sg13g2_buf_1

* the tank's supply through a sense source, so its current is the tail current
vtank_supply vdd tank_supply 0
xcore dp dn gp gn vb nbias iref eni enb vdd 0 core
xtank dp dn {gate_p} {gate_n} tank_supply vb 0 tank
xdetector gp gn vb ckdiv eni enb nbias det vdd 0 detector
xbuffer gp gn ckdiv clk_en eni enb nbias clkout vdd 0 buffer
xclkout_load clkout vload 0 output_load

cwdp dp 0 15f
cwdn dn 0 15f
cwgp gp 0 15f
cwgn gn 0 15f
cwvb vb 0 10f
cwnbias nbias 0 20f
cweni eni 0 10f
cwenb enb 0 10f
cwckdiv ckdiv 0 10f
cwdet det 0 5f
cwclk_en clk_en 0 5f
"""

EN_HIGH = "ven en_ramp 0 {vdd}"
EN_EDGE = f"ven en_ramp 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + EN_RAMP} {{vdd}})"

# The same 1 mV seed as the macro bench: a charge of 2.7 pF x 0.5 mV moved
# into dp and out of dn during the EN ramp, before the windings take current.
SEED = f"""
.param seed_charge = {{2.7p * 0.5m}}
bseed dn dp i = {{seed_charge / 100p}} * (max(min((time - {EN_TIME}) / 100p, 1), 0) - max(min((time - {EN_TIME} - 100p) / 100p, 1), 0))
"""


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"osdi {MODEL_OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = f"wakeclk model bench, {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n".replace("\n.endc", "\nquit\n.endc")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise BenchError(f"ngspice failed in {name}, see {folder / (name + '.log')}")
    return result.stdout


def stdcells(folder):
    """The kit cells that the bench places and the blocks do not already bring."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    text = library.read_text()
    blocks = []
    for name in STDCELLS:
        if f".subckt {name} " in netlist:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{name} is not in {library}")
        blocks.append(match.group(0))
    (folder / "stdcells.spice").write_text("* kit cells placed by the model bench\n" + "\n".join(blocks) + "\n")


def check_model():
    if not MODEL_OSDI.exists():
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is missing (make model)")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is older than {MODEL_SOURCE.relative_to(ROOT)} (make model)")


def loads(en_source, gate_p="gp", gate_n="gn"):
    return LOADS.format(root=ROOT, en_source=en_source, gate_p=gate_p, gate_n=gate_n)


def pair_fingers():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    return pair_devices(netlist.read_text(), ROOT)


def operating_point(folder, fingers):
    """Transconductance, output conductance and current of one side of the pair, and the tail current."""
    count = range(len(fingers))
    names = [f"{quantity}{k}" for quantity in ("gm", "gds", "id") for k in count] + ["itail"]
    lets = [f"let {quantity}{k} = @{name}[{parameter}]" for quantity, parameter in (("gm", "gm"), ("gds", "gds"), ("id", "ids"))
            for k, name in enumerate(fingers)]
    body = loads(EN_HIGH) + "\n.control\nop\n" + "\n".join(lets) + "\nlet itail = i(vtank_supply)\n"
    body += "print " + " ".join(names) + "\n.endc\n"
    values = printed(simulate(folder, "op", body), names)
    g_m, g_ds, side = (sum(values[f"{quantity}{k}"] for k in count) for quantity in ("gm", "gds", "id"))
    return g_m, g_ds, side, values["itail"]


def loop(folder):
    """Differential loop gain broken at the gates, and the gate-to-drain ratio."""
    simulate(folder, "loop", loads(EN_HIGH, "gpt", "gnt") + noise.LOOP_BREAK)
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
    body = loads(EN_EDGE, "gn", "gp") + f"""
.control
set wr_singlescale
set wr_vecnames
save v(en) v(dp) v(dn) i(vtank_supply) {saves}
tran {STEP} {EN_TIME + BIAS_RUN} 0 {STEP}
let en = v(en)
let gm = {total}
let itail = i(vtank_supply)
let tank = v(dp) - v(dn)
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
    body = loads(EN_EDGE) + SEED + f"""
.control
set wr_singlescale
set wr_vecnames
save v(en) v(dp) v(dn)
tran {STEP} {stop} 0 {STEP}
let en = v(en)
let tank = v(dp) - v(dn)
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

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        check_model()
        spiceinit(folder)
        stdcells(folder)
        fingers = pair_fingers()

        g_m1, g_ds, side_current, op_tail = operating_point(folder, fingers)
        frequency, gain, ratio = loop(folder)
        tank = tank_from_loop(frequency, gain, ratio, g_m1)
        tank["f0"] = startup.peak_frequency(frequency, gain)
        gate_ratio = tank["n"] / (1.0 - tank["n"])
        tau_bias, tau_delay, i_tail, bias_swing = bias_figures(bias(folder, fingers), vdd, 1.0 / tank["f0"])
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
