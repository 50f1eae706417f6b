#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of the model and noise benches.

    python3 design/plots.py startup RUN_FOLDER doc/startup_envelope.png
    python3 design/plots.py noise RUN_FOLDER doc/phase_noise.png
    python3 design/plots.py trim TRIM_CURVE_FOLDER doc/trim_curve.png

The trim plot reads trim_curve.csv from one folder a corner under
TRIM_CURVE_FOLDER (a sign-off run's spec/trim_curve folder).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import trim as trim_code  # noqa: E402
from measure.spice_data import read_wrdata, vector  # noqa: E402
from measure.waveform import cycle_peaks  # noqa: E402
from model import phase_noise  # noqa: E402

SIZE = (6.0, 3.4)


def envelope(path):
    data = read_wrdata(path)
    time = vector(data, "time").real
    tank = vector(data, "tank").real
    en = vector(data, "en").real
    start = time[np.argmax(en > 0.5 * en.max())]
    peak_times, peaks = cycle_peaks(time, tank, start, time[-1])
    return (peak_times - start) * 1e9, peaks


def startup(folder, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label, style in (("transistors.dat", "transistors (extracted core)", "-"), ("model.dat", "Verilog-A model", "--")):
        t, peaks = envelope(folder / name)
        axes.semilogy(t, peaks, style, label=label)
    axes.set_xlabel("time after EN (ns)")
    axes.set_ylabel("tank amplitude, peak (V)")
    axes.set_xlim(0, 80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Start-up envelope at tt, 1 mV seed")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def noise(folder, out):
    inputs = phase_noise.load_inputs(folder / "phase_noise_inputs.toml")
    offsets = np.logspace(4, 8, 41)
    points = [phase_noise.evaluate(inputs, offset_hz=f) for f in offsets]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(offsets, [p.total_dbc for p in points], label="total, every term")
    axes.semilogx(offsets, [p.flicker_dbc for p in points], "--", label="pair flicker (eq. 20)")
    axes.semilogx(offsets, [p.thermal_dbc for p in points], ":", label="pair and tank thermal (eq. 21)")
    if points[0].tail is not None:
        axes.semilogx(offsets, [p.tail_dbc for p in points], "-.", label="tail near 2 f0")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Estimate from .noise and the analytical expressions, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


TRIM_CORNERS = ("fast_cold", "fast_hot", "tt", "slow_cold", "slow_hot")


def trim(folder, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in TRIM_CORNERS:
        path = folder / corner / "trim_curve.csv"
        if not path.is_file():
            sys.exit(f"plots: {path} is missing, so the trim plot would leave out {corner}")
        curve = trim_code.read_curve(path)
        axes.plot(range(trim_code.CODES), curve, ".-", markersize=3, label=corner)
    axes.axhline(trim_code.TARGET_GHZ, color="black", linewidth=0.8)
    axes.axvline(trim_code.UNTRIMMED, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("trim code (TRIM5..TRIM0)")
    axes.set_ylabel("tank resonance (GHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Trim curve from the loaded tank's AC runs, core extracted")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    kind, folder, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    {"startup": startup, "noise": noise, "trim": trim}[kind](folder, out)


if __name__ == "__main__":
    main()
