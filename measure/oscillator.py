"""Figures of the oscillator bench: steady tank before the EN fall, stress over the run."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, cycle_peaks, mean, mean_period, window

CYCLES = 20


@dataclass
class Oscillation:
    freq_ghz: float
    tank_amplitude_v: float
    vdg_peak_v: float
    tail_v: float
    nbias_ripple_mv: float = float("nan")
    copy_ripple_mv: float = float("nan")


def measure(data, vdd):
    time = data["time"]
    tank = data["tank"]

    falls = crossings(time, data["en"], vdd / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"{falls.size} EN falling edges, one expected")
    en_fall = falls[0]

    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises < en_fall]
    if rises.size < CYCLES + 1:
        raise MeasureError(f"{rises.size} tank cycles before EN fell, {CYCLES + 1} needed")
    last = rises[-(CYCLES + 1):]
    period = mean_period(last)

    _, peaks = cycle_peaks(time, tank, last[0], last[-1])
    stress = max(float(np.max(data["vdg_p"])), float(np.max(data["vdg_n"])))
    tail = mean(time, data["tail"], last[0], last[-1])
    ripple = {}
    for name in ("nbias", "nbias_copy"):
        if name in data:
            _, gate = window(time, data[name], last[0], last[-1])
            ripple[name] = 1e3 * float(np.max(gate) - np.min(gate))
    return Oscillation(freq_ghz=1e-9 / period, tank_amplitude_v=float(np.mean(peaks)), vdg_peak_v=stress, tail_v=tail,
                       nbias_ripple_mv=ripple.get("nbias", float("nan")),
                       copy_ripple_mv=ripple.get("nbias_copy", float("nan")))
