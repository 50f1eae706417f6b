"""Start-up figures of a differential tank waveform, and the bias fit of the start-up model."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, cycle_peaks, mean_period

FINAL_WINDOW = 20e-9
SETTLED_SHARE = 0.02
FREQUENCY_CYCLES = 20
GROWN = 0.9


@dataclass
class Startup:
    t90_ns: float
    amplitude_v: float
    freq_ghz: float


def startup(time, tank, en_rise):
    """t90 from en_rise, final amplitude and frequency of a tank that has settled by the end of the run.

    The final amplitude is the mean of the half-cycle peaks over the last
    20 ns, and t90 is the first peak at 90% of it, as in the macro bench.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.size < 2 or tank.shape != time.shape:
        raise MeasureError("no tank waveform")
    stop = time[-1]
    if not time[0] <= en_rise < stop - 2 * FINAL_WINDOW:
        raise MeasureError(f"EN at {en_rise * 1e9:.2f} ns leaves too short a run")

    peak_times, peaks = cycle_peaks(time, tank, en_rise, stop)
    last = peak_times >= stop - FINAL_WINDOW
    before = (peak_times >= stop - 2 * FINAL_WINDOW) & ~last
    if np.count_nonzero(last) < 10 or np.count_nonzero(before) < 10:
        raise MeasureError("too few tank cycles at the end of the run")
    final = float(np.mean(peaks[last]))
    if abs(float(np.mean(peaks[before])) - final) > SETTLED_SHARE * final:
        raise MeasureError("the tank amplitude has not settled by the end of the run")

    grown = peak_times[peaks >= GROWN * final]
    t90 = grown[0] - en_rise

    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises > stop - 2 * FINAL_WINDOW]
    if rises.size < FREQUENCY_CYCLES + 1:
        raise MeasureError(f"{rises.size} tank cycles in the settled part of the run, {FREQUENCY_CYCLES + 1} needed")
    period = mean_period(rises[-(FREQUENCY_CYCLES + 1):])
    return Startup(t90_ns=t90 * 1e9, amplitude_v=final, freq_ghz=1e-9 / period)


def error_pct(model_t90, transistor_t90):
    """Signed start-up error of the model against the transistors, in percent."""
    if not transistor_t90 > 0 or not model_t90 > 0:
        raise MeasureError("a start-up time must be positive")
    return 100.0 * (model_t90 - transistor_t90) / transistor_t90


def peak_frequency(frequency, gain):
    """Frequency of the largest |gain|, between the points by a parabola through the top three."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.size < 3 or magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
        raise MeasureError("no loop gain to find a peak in")
    k = int(np.argmax(magnitude))
    if k == 0 or k == magnitude.size - 1:
        raise MeasureError("the loop gain peaks at the edge of the band")
    low, top, high = magnitude[k - 1:k + 2]
    shift = 0.5 * (low - high) / (low - 2 * top + high)
    return float(frequency[k] + shift * (frequency[k + 1] - frequency[k]))


# bias turning on

def two_pole(time, tau_bias, tau_delay):
    """Unit step response of two real poles, tau_bias and tau_delay, from time 0."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    if abs(tau_bias - tau_delay) < 1e-6 * tau_bias:
        tau_delay = tau_bias * (1 - 1e-6)
    return 1.0 - (tau_bias * np.exp(-time / tau_bias) - tau_delay * np.exp(-time / tau_delay)) / (tau_bias - tau_delay)


def _cumulative(time, value):
    return np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))


def fit_bias(time, share):
    """(tau_bias, tau_delay) of the two-pole rise that best follows share, a quantity rising from 0 to 1 after time 0.

    The fit matches the running integral of share, because the envelope's
    growth is the integral of the excess gain, so an error early in the rise
    counts for as long as it lasts.
    """
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    if time.size < 10 or share.shape != time.shape or not np.all(np.isfinite(share)):
        raise MeasureError("no bias waveform to fit")
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise MeasureError("bias samples must start at or after the EN edge and rise in time")
    if not abs(float(share[-1]) - 1.0) < 0.05:
        raise MeasureError(f"the bias has not settled by the end of its run (last share {share[-1]:.3f})")

    target = _cumulative(time, share)
    best = None
    for tau_bias in np.geomspace(0.1e-9, 50e-9, 160):
        for ratio in np.linspace(0.0, 1.0, 101)[1:]:
            tau_delay = ratio * tau_bias
            error = float(np.sum((_cumulative(time, two_pole(time, tau_bias, tau_delay)) - target) ** 2))
            if best is None or error < best[0]:
                best = (error, tau_bias, tau_delay)
    _, tau_bias, tau_delay = best

    # refine around the grid point
    for _ in range(3):
        for tau_bias_try in tau_bias * np.linspace(0.96, 1.04, 17):
            for tau_delay_try in tau_delay * np.linspace(0.9, 1.1, 21):
                error = float(np.sum((_cumulative(time, two_pole(time, tau_bias_try, tau_delay_try)) - target) ** 2))
                if error < best[0]:
                    best = (error, tau_bias_try, tau_delay_try)
        _, tau_bias, tau_delay = best
    if tau_delay > tau_bias:
        tau_bias, tau_delay = tau_delay, tau_bias
    return float(tau_bias), float(tau_delay)
