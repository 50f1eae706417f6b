"""Figures of the whole-macro benches: bursts from the EN edge.

Each burst must deliver a clean qualified clock, or the bench gives no value:
CLKOUT stays low from EN rising until READY and again from one divided period
after EN falls, and its first high and low phases are full width.
"""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, cycle_peaks, full_edges, mean, mean_period

EDGES = 12
SKIPPED = 4
FULL_WIDTH = 0.9
LOW_SHARE = 0.1


@dataclass
class Burst:
    enable_to_clock_ns: float
    startup_90_ns: float
    duty_pct: float
    divide_ratio: float
    power_mw: float
    tail_settle_ns: float = float("nan")
    vb_settle_ns: float = float("nan")


def _first_after(times, start):
    later = times[times > start]
    return later[0] if later.size else None


def measure_burst(data, vdd, en_rise, en_fall, next_start):
    """Figures of one burst; next_start bounds the power-down check after en_fall."""
    time = data["time"]
    clkout = data["clkout"]
    tank = data["tank"]

    ready = _first_after(crossings(time, data["ready"], vdd / 2, "rise"), en_rise)
    if ready is None or (en_fall is not None and ready > en_fall):
        raise MeasureError(f"READY never rose in the burst from {en_rise * 1e9:.1f} ns")

    stop = en_fall if en_fall is not None else time[-1]
    rises = full_edges(time, clkout, LOW_SHARE * vdd, (1 - LOW_SHARE) * vdd, "rise")
    falls = full_edges(time, clkout, LOW_SHARE * vdd, (1 - LOW_SHARE) * vdd, "fall")
    rises = rises[(rises > en_rise) & (rises <= stop + 1e-12)]
    if rises.size < EDGES:
        raise MeasureError(f"{rises.size} qualified CLKOUT edges in the burst from {en_rise * 1e9:.1f} ns, {EDGES} needed")
    rises = rises[:EDGES]

    # early or runt clock: the first excursion above 10% must be the first edge, after READY
    starts = crossings(time, clkout, LOW_SHARE * vdd, "rise")
    starts = starts[(starts > en_rise) & (starts <= rises[0])]
    if starts.size != 1 or starts[0] < ready:
        raise MeasureError(f"CLKOUT left VSS before READY or gave a runt in the burst from {en_rise * 1e9:.1f} ns")

    # steady periods after the first few qualified edges
    steady = rises[SKIPPED - 1:]
    period = mean_period(steady)
    highs = []
    for k in range(steady.size - 1):
        fall = _first_after(falls, steady[k])
        if fall is None or fall > steady[k + 1]:
            raise MeasureError("a steady CLKOUT period has no falling edge")
        highs.append(fall - steady[k])
    high = float(np.mean(highs))
    low = period - high

    first_fall = _first_after(falls, rises[0])
    if first_fall is None or first_fall > rises[1]:
        raise MeasureError("the first CLKOUT pulse has no falling edge")
    if first_fall - rises[0] < FULL_WIDTH * high or rises[1] - first_fall < FULL_WIDTH * low:
        raise MeasureError(f"the first CLKOUT phases are short in the burst from {en_rise * 1e9:.1f} ns")

    tank_rises = crossings(time, tank, 0.0, "rise")
    tank_rises = tank_rises[(tank_rises >= steady[0]) & (tank_rises <= steady[-1])]
    tank_period = mean_period(tank_rises)

    # CLKOUT held low after EN falls, once a divided period has passed
    if en_fall is not None:
        hold_from = en_fall + 4 * tank_period
        hold_to = next_start if next_start is not None else time[-1]
        keep = (time >= hold_from) & (time <= hold_to)
        if np.any(clkout[keep] > LOW_SHARE * vdd):
            raise MeasureError(f"CLKOUT not held low after EN fell at {en_fall * 1e9:.1f} ns")

    # start-up to 90% of the final amplitude
    peak_times, peaks = cycle_peaks(time, tank, en_rise, stop)
    final = float(np.mean(peaks[-40:]))
    grown = peak_times[peaks >= 0.9 * final]
    startup = grown[0] - en_rise

    current = mean(time, data["idd"], steady[0], steady[-1])
    settle = tail_settle(time, data["nbias"], en_rise, stop, period=tank_period) if "nbias" in data else float("nan")
    vb_settle = tail_settle(time, data["vb"], en_rise, stop, period=tank_period) if "vb" in data else float("nan")
    return Burst(
        enable_to_clock_ns=(rises[0] - en_rise) * 1e9,
        startup_90_ns=startup * 1e9,
        duty_pct=100.0 * high / period,
        divide_ratio=period / tank_period,
        power_mw=vdd * current * 1e3,
        tail_settle_ns=settle * 1e9,
        vb_settle_ns=vb_settle * 1e9,
    )


def tail_settle(time, node, start, stop, share=0.05, period=0.0):
    """Time from start until a bias node (the tail mirror gate, VB) stays within share of its value at stop.

    With a period, the node is first averaged over one period, so the ripple
    that the running tank puts on it does not count as settling.
    """
    keep = (time >= start) & (time <= stop)
    time, node = time[keep], node[keep]
    if time.size < 2:
        raise MeasureError("no samples to settle in")
    if period > 0.0:
        grid = np.arange(time[0], time[-1], period / 50.0)
        if grid.size < 100:
            raise MeasureError("too short a run to average over the tank period")
        level = np.interp(grid, time, node)
        level = np.convolve(level, np.ones(50) / 50.0, mode="valid")
        time, node = grid[25:25 + level.size], level
    final = float(node[-1])
    outside = time[np.abs(node - final) > share * abs(final)]
    if outside.size == 0:
        return 0.0
    return float(outside[-1] - start)


def measure(data, vdd, bursts=1):
    """Split the run at the EN edges and measure every burst."""
    en_rises = crossings(data["time"], data["en"], vdd / 2, "rise")
    en_falls = crossings(data["time"], data["en"], vdd / 2, "fall")
    if en_rises.size != bursts:
        raise MeasureError(f"{en_rises.size} EN rising edges, {bursts} expected")
    results = []
    for k, rise in enumerate(en_rises):
        fall = _first_after(en_falls, rise)
        following = en_rises[k + 1] if k + 1 < en_rises.size else None
        results.append(measure_burst(data, vdd, rise, fall, following))
    return results
