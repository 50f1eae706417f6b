"""Loop gain from a voltage and a current injection at one break point.

With the series source between the driving side (y) and the receiving side
(x), T_v = v_y / v_x in the voltage run and T_i = i_y / i_x in the current run,
where i_y flows out of the driving side and i_x into the receiving side. The
loop gain, positive for positive feedback, is then

    L = (T_v T_i - 1) / (T_v + T_i - 2)

which is exact for a single loop whatever the impedances at the break.
"""

import numpy as np


def loop_gain(t_voltage, t_current):
    t_voltage = np.asarray(t_voltage, dtype=complex)
    t_current = np.asarray(t_current, dtype=complex)
    return (t_voltage * t_current - 1) / (t_voltage + t_current - 2)


def zero_phase_crossings(frequency, gain):
    """(frequency, |gain|) where the phase of gain passes through zero.

    The crossing is interpolated linearly in the imaginary part between the
    two points that bracket it; a crossing through 180 degrees is not one.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size != gain.size or frequency.size < 2:
        raise ValueError("frequency and gain must be arrays of one length, two points or more")
    crossings = []
    for k in range(frequency.size - 1):
        a, b = gain[k].imag, gain[k + 1].imag
        if a == 0 and gain[k].real > 0:
            crossings.append((frequency[k], abs(gain[k])))
        elif a * b < 0:
            share = a / (a - b)
            value = gain[k] + share * (gain[k + 1] - gain[k])
            if value.real > 0:
                crossings.append((frequency[k] + share * (frequency[k + 1] - frequency[k]), abs(value)))
    return crossings


def worst_crossing(frequency, gain):
    """The zero-phase crossing of largest magnitude, or None where there is none."""
    crossings = zero_phase_crossings(frequency, gain)
    if not crossings:
        return None
    return max(crossings, key=lambda item: item[1])
