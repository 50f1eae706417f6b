#!/usr/bin/env python3
"""Trim curve of the bank from AC runs of the loaded tank, and the common-mode loop at the code ends."""

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import ngspice, trim  # noqa: E402
from measure.loopgain import zero_phase_crossings  # noqa: E402
from measure.ngspice import BenchError  # noqa: E402
from measure.spice_data import DataError  # noqa: E402
from measure.trim import TrimError  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


noise = ngspice.bench_module("noise")
stability_post = ngspice.bench_module("stability_post")

EN_HIGH = "ven en_ramp 0 {vdd}"
STABILITY_DECK = ROOT / "benches" / "stability.sp"
CODE_ENDS = (0, trim.CODES - 1)
RESONANCE_CODES = (0,) + tuple(1 << bit for bit in range(trim.BITS))

# Every resonance of every corner lies in this band. A 1 MHz step keeps the
# interpolated crossing within 2 ppm of a 25 kHz sweep, while the steps of the
# bank are some 2000 ppm. The peak of |gain| sits 0.25% above the crossing, so
# it can't stand in for the resonance.
BAND_HZ = (0.7e9, 1.5e9)
BAND_POINTS = 801


# resonances of the loaded tank

def resonance(frequency, gain):
    """Frequency where the phase of the loop gain crosses zero, the crossing of largest gain if several."""
    frequency = np.asarray(frequency, dtype=float)
    try:
        crossings = zero_phase_crossings(frequency, gain)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    if not crossings:
        raise MeasureError(f"the loop gain has no zero-phase crossing from {frequency[0] / 1e9:.4g} "
                           f"to {frequency[-1] / 1e9:.4g} GHz")
    return max(crossings, key=lambda item: item[1])[0]


def loop_deck(codes, band=BAND_HZ, points=BAND_POINTS):
    """One run through every code: alterparam and reset set the code, then the two injections."""
    sources = noise.LOOP_BREAK.split(".control")[0]
    sweep = f"ac lin {points} {band[0]:.6g} {band[1]:.6g}"
    lines = ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [
            f"alterparam trim_code = {code}",
            "reset",
            "alter vinjp acmag = 1", "alter vinjn acmag = 1",
            "alter iinjp acmag = 0", "alter iinjn acmag = 0",
            sweep,
            f"wrdata code{code}/loop_voltage.dat v(gpt) v(gp) v(xdut.dp)",
            "alter vinjp acmag = 0", "alter vinjn acmag = 0",
            "alter iinjp acmag = 1", "alter iinjn acmag = 1",
            sweep,
            f"wrdata code{code}/loop_current.dat i(vinjp)",
        ]
    lines += ["rusage time", ".endc"]
    return sources + "\n".join(lines) + "\n"


def resonances(folder, conditions="", codes=RESONANCE_CODES, bench="trim_curve"):
    """{code: resonance in Hz} of the loaded tank, the loop broken at the gates."""
    folder = Path(folder)
    for code in codes:
        (folder / f"code{code}").mkdir(exist_ok=True)
        for path in (folder / f"code{code}").glob("loop_*.dat"):
            path.unlink()
    loads, _ = ngspice.macro(EN_HIGH, tank_gates=("gpt", "gnt"), logic=ngspice.QUALIFIER_HELD)
    ngspice.simulate(folder, bench, "loop", loads + loop_deck(codes), conditions)
    found = {}
    for code in codes:
        frequency, gain, _ = noise.read_loop(folder / f"code{code}")
        found[code] = resonance(frequency, gain)
    return found


def bit_ratios(f_zero, f_bits):
    """Capacitance each bit adds, as a share of the code-0 capacitance, bit 0 first."""
    return np.array([(f_zero / value) ** 2 - 1 for value in f_bits])


def bank_curve(folder, conditions="", bench="trim_curve"):
    """(curve in GHz over all codes, {code: resonance in Hz}) at the given conditions."""
    found = resonances(folder, conditions, bench=bench)
    f_bits = [found[1 << bit] / 1e9 for bit in range(trim.BITS)]
    return trim.curve_from_resonances(found[0] / 1e9, f_bits), found


# the bank's own Q at the untrimmed code

def bank_q_deck(code=trim.UNTRIMMED, frequency=1e9):
    """The bank alone, EN high, its drain and gate pairs driven in the differential mode."""
    return f"""
.include stdcells.spice
.include {ROOT}/benches/parts.spice
vdd vdd 0 {{vdd}}
xbank dp dn gp gn trim5 trim4 trim3 trim2 trim1 trim0 vdd vdd 0 trim
xcode trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_source code={code}
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
vgp gp 0 dc 0 ac 0.5
vgn gn 0 dc 0 ac -0.5
.control
ac lin 1 {frequency:.6g} {frequency:.6g}
let y = -i(vdp)
print real(y) imag(y)
rusage time
.endc
"""


def bank_q(folder, code=trim.UNTRIMMED):
    """Q of the bank at a code, seen from dp: its susceptance over its conductance at 1 GHz."""
    output = ngspice.simulate(folder, "trim_curve", "bank_q", bank_q_deck(code))
    values = re.findall(r"^(real|imag)\(y\)\s*=\s*(\S+)", output, re.M)
    parts = {name: float(value) for name, value in values}
    if set(parts) != {"real", "imag"}:
        raise BenchError("the bank's admittance was not printed")
    if parts["real"] <= 0:
        raise BenchError(f"the bank's conductance is {parts['real']:.4g} S, not positive")
    return parts["imag"] / parts["real"]


# common-mode loop at a code, from the stability bench's own deck

def stability_deck(text, code, root=ROOT):
    """The stability deck's body at one code, with its paths made absolute and its title and .end left out."""
    setting = re.compile(r"^\.param\s+trim_code\s*=\s*32\s*$", re.M | re.I)
    if len(setting.findall(text)) != 1:
        raise BenchError("the stability deck has no single '.param trim_code = 32' line to set the code")
    text = setting.sub(f".param trim_code = {code}", text)
    text = text.replace("$ROOT", str(root))
    text = re.sub(r"^(\.include|\.lib)(\s+)([\"']?)(?![/\"'])", rf"\1\2\3{root}/", text, flags=re.M | re.I)
    lines = text.splitlines()
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError("the stability deck does not end with .end")
    return ".include stdcells.spice\n" + "\n".join(body[:-1]) + "\n"


def worst_common_mode(folder, label="cm"):
    """(|gain|, frequency, VB termination) of the worst common-mode crossing over the VB terminations."""
    worst = None
    for tag in stability_post.VB_TERMINATIONS:
        frequency, gain = stability_post.mode_gain(folder, "cm", f"_{tag}")
        crossing = stability_post.mode_crossing(frequency, gain, f"{label} ({tag}F at VB)")
        if worst is None or crossing[1] > worst[0]:
            worst = (crossing[1], crossing[0], tag)
    return worst


def common_mode_at(folder, code, conditions=""):
    run = Path(folder) / f"stability_code{code}"
    run.mkdir(exist_ok=True)
    for path in run.glob("*.dat"):
        path.unlink()
    ngspice.spiceinit(run)
    ngspice.stdcells(run)
    ngspice.simulate(run, "trim_curve", "stability", stability_deck(STABILITY_DECK.read_text(), code), conditions)
    return worst_common_mode(run, f"code {code} cm")


def main():
    try:
        folder = ngspice.bench_folder()
        curve, found = bank_curve(folder)
        figures = trim.figures(curve)
        trim.write_curve(folder / "trim_curve.csv", curve)
        ratios = bit_ratios(found[0], [found[1 << bit] for bit in range(trim.BITS)])
        ends = {code: common_mode_at(folder, code) for code in CODE_ENDS}
        quality = bank_q(folder)
    except (KeyError, ValueError, BenchError, DataError, MeasureError, TrimError) as error:
        sys.exit(f"trim_curve: {error}")

    for code in RESONANCE_CODES:
        print(f"note: code {code} resonates at {found[code] / 1e9:.6f} GHz")
    for bit, ratio in enumerate(ratios):
        print(f"note: trim{bit} adds {ratio:.5f} of the code-0 capacitance, {ratio / ratios[0]:.3f} LSB "
              f"against {1 << bit}")
    for code, (gain, frequency, tag) in ends.items():
        print(f"note: code {code}, common-mode loop gain {gain:.4g} at {frequency / 1e9:.4g} GHz, worst with {tag}F at VB")
    print(f"bank_q_code32 = {quality:.4g}")
    print(f"trim_low_ghz = {figures.low_ghz:.6g}")
    print(f"trim_high_ghz = {figures.high_ghz:.6g}")
    print(f"trim_step_max_pct = {figures.step_max_pct:.4g}")
    print(f"trim_monotonic = {figures.monotonic}")
    print(f"cm_loop_gain_code_ends = {max(gain for gain, _, _ in ends.values()):.4g}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
