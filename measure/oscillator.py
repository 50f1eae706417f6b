"""Figures of the oscillator bench: steady tank before the EN fall, stress over the run."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, cycle_peaks, mean, mean_period

CYCLES = 20


@dataclass
class Oscillation:
    freq_ghz: float
    tank_amplitude_v: float
    vdg_peak_v: float
    tail_v: float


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
    return Oscillation(freq_ghz=1e-9 / period, tank_amplitude_v=float(np.mean(peaks)), vdg_peak_v=stress, tail_v=tail)
