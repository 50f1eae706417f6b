"""Impulse sensitivity of the oscillator's phase, from zero crossings of a kicked run against an unkicked one."""

import math

import numpy as np

from measure.waveform import MeasureError, crossings

BOLTZMANN = 1.380649e-23


def zero_crossings(time, value):
    """Rising and falling zero crossings in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("the waveform holds values that are not finite")
    edges = np.concatenate((crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")))
    return np.sort(edges)


def edge_delays(reference, kicked, period):
    """Delay of each kicked edge behind its reference edge, edges paired in order.

    A pairing that would need a shift of a quarter period or more means that
    the runs have drifted apart or lost an edge, so it is refused.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 4 or reference.size != kicked.size:
        raise MeasureError(f"the runs have {reference.size} and {kicked.size} zero crossings, the same number expected")
    delays = kicked - reference
    if np.max(np.abs(delays)) >= period / 4:
        raise MeasureError(f"an edge moved by {np.max(np.abs(delays)):.3g} s, a quarter period or more")
    return delays


def phase_steps(edges, delays, period, impulses, spacing, settle, guard):
    """Phase step of each impulse in rad, positive for an advance.

    The delay is averaged over the edges from settle after each impulse to
    guard before the next one, and each step is that mean less the mean
    before the impulse.
    """
    edges = np.asarray(edges, dtype=float)
    delays = np.asarray(delays, dtype=float)
    impulses = np.asarray(impulses, dtype=float)
    if impulses.size < 1 or np.any(np.diff(impulses) < spacing * (1 - 1e-9)):
        raise MeasureError("the impulses must be in time order and at least one spacing apart")
    if not 0 <= settle < spacing - guard:
        raise MeasureError("the settling time and guard leave no window between impulses")

    def window_mean(start, stop):
        keep = (edges >= start) & (edges <= stop)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"fewer than two edges between {start:.6g} and {stop:.6g} s")
        return float(np.mean(delays[keep]))

    levels = [window_mean(impulses[0] - spacing + settle, impulses[0] - guard)]
    for k, start in enumerate(impulses):
        stop = impulses[k + 1] if k + 1 < impulses.size else start + spacing
        levels.append(window_mean(start + settle, stop - guard))
    return -2 * math.pi / period * np.diff(levels)


def cycle_phases(impulses, rises, period):
    """Phase of each impulse in the cycle, 0 at the reference's rising zero crossing, in [0, 2 pi)."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for time in np.asarray(impulses, dtype=float):
        before = rises[rises <= time]
        if before.size == 0 or time - before[-1] > 1.5 * period:
            raise MeasureError(f"no rising crossing of the reference within a cycle before {time:.6g} s")
        phases.append(2 * math.pi * ((time - before[-1]) / period % 1.0))
    return np.array(phases)


def cycle_mean(phases, values):
    """Mean over the cycle of samples at scattered phases, trapezoidal with the cycle wrapped."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise MeasureError("a cycle mean needs three or more samples, one a phase")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a cycle mean of values that are not finite")
    order = np.argsort(phases % (2 * math.pi))
    x = phases[order] % (2 * math.pi)
    y = values[order]
    x = np.concatenate((x, [x[0] + 2 * math.pi]))
    y = np.concatenate((y, [y[0]]))
    largest = float(np.max(np.diff(x)))
    if largest > 4 * 2 * math.pi / phases.size:
        raise MeasureError(f"the samples leave a gap of {largest / (2 * math.pi):.3f} cycle")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi))


def white_term(phases, sensitivity, density, offset_hz):
    """Single-sideband phase noise of a white cyclostationary current, sensitivity in rad/C and density in A^2/Hz."""
    omega = 2 * math.pi * offset_hz
    return cycle_mean(phases, np.square(sensitivity) * np.asarray(density, dtype=float)) / (2 * omega**2)


def flicker_term(phases, sensitivity, density, offset_hz):
    """Phase noise of a low-frequency current whose density at offset_hz follows the cycle, through the ISF's mean."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    omega = 2 * math.pi * offset_hz
    return cycle_mean(phases, np.asarray(sensitivity, dtype=float) * np.sqrt(density)) ** 2 / (2 * omega**2)


def leeson_floor(temperature, loss_power, energy, offset_hz):
    """kT w0 / (2 Q E dw^2) with Q = w0 E / P, for the loss P of a tank that stores E."""
    if not loss_power > 0 or not energy > 0:
        raise MeasureError("the tank's loss and energy must be positive")
    omega = 2 * math.pi * offset_hz
    return BOLTZMANN * temperature * loss_power / (2 * energy**2 * omega**2)

