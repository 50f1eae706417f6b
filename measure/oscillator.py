"""Figures of the oscillator bench: steady tank before the EN fall, stress over the run."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, cycle_peaks, mean, mean_period, window

CYCLES = 20
VECTORS = ("en", "tank", "vdg_p", "vdg_n", "tail", "nbias", "nbias_copy")


@dataclass
class Oscillation:
    freq_ghz: float
    tank_amplitude_v: float
    vdg_peak_v: float
    vdg_running_v: float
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
    running = max(float(np.max(window(time, data[name], last[0], last[-1])[1])) for name in ("vdg_p", "vdg_n"))
    tail = mean(time, data["tail"], last[0], last[-1])
    ripple = {}
    for name in ("nbias", "nbias_copy"):
        if name in data:
            _, gate = window(time, data[name], last[0], last[-1])
            ripple[name] = 1e3 * float(np.max(gate) - np.min(gate))
    return Oscillation(freq_ghz=1e-9 / period, tank_amplitude_v=float(np.mean(peaks)), vdg_peak_v=stress,
                       vdg_running_v=running, tail_v=tail,
                       nbias_ripple_mv=ripple.get("nbias", float("nan")),
                       copy_ripple_mv=ripple.get("nbias_copy", float("nan")))


def steady_window(data, vdd):
    """(start, stop) of the last CYCLES tank cycles before EN falls."""
    time = data["time"]
    falls = crossings(time, data["en"], vdd / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"{falls.size} EN falling edges, one expected")
    rises = crossings(time, data["tank"], 0.0, "rise")
    rises = rises[rises < falls[0]]
    if rises.size < CYCLES + 1:
        raise MeasureError(f"{rises.size} tank cycles before EN fell, {CYCLES + 1} needed")
    return float(rises[-(CYCLES + 1)]), float(rises[-1])


def device_stress(time, voltages, devices, start, stop):
    """(largest voltage across any terminal pair of any device within start..stop, device, pair).

    voltages maps net names to waveforms on time; the net "0" is ground.
    """
    worst = (-1.0, None, None)
    for name, nets in devices:
        waves = []
        for net in nets:
            if net == "0":
                waves.append(np.zeros_like(time))
            elif net in voltages:
                waves.append(voltages[net])
            else:
                raise MeasureError(f"no waveform of {net}, a terminal of {name}")
        for a in range(len(nets)):
            for b in range(a + 1, len(nets)):
                if nets[a] == nets[b]:
                    continue
                _, difference = window(time, waves[a] - waves[b], start, stop)
                peak = float(np.max(np.abs(difference)))
                if peak > worst[0]:
                    worst = (peak, name, (nets[a], nets[b]))
    if worst[1] is None:
        raise MeasureError("no terminal pair to measure")
    return worst
