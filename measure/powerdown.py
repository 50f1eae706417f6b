"""Power-down supply current, after a burst."""

from measure.waveform import MeasureError, crossings, mean

FROM_S = 1.5e-6
TO_S = 2.0e-6


def idd_ua(data, vdd):
    """Mean VDD current from 1.5 to 2 us after EN falls, in uA."""
    falls = crossings(data["time"], data["en"], vdd / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"{falls.size} EN falling edges, one expected")
    return 1e6 * mean(data["time"], data["idd"], falls[0] + FROM_S, falls[0] + TO_S)
