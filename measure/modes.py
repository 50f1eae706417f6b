"""Figures of the mode benches: an aborted burst before a final one, a stop while running and a later burst, a power-up."""

from dataclasses import dataclass

import numpy as np

from measure import macro
from measure.waveform import MeasureError, crossings, cycle_peaks

# the qualifier's two synchroniser stages and its 16 counted ckdiv cycles
QUALIFY_EDGES = 2 + 16
RINGDOWN_LEFT = 0.05
SUPPLY_GOOD = 0.99

BURST_VECTORS = ("en", "ready", "clkout", "tank", "idd", "det", "ckdiv")
STOP_VECTORS = ("en", "ready", "clkout", "tank", "idd", "det", "ckdiv", "vdg_p", "vdg_n")


@dataclass
class Final:
    enable_to_clock_ns: float
    qualify_edges: int
    det_to_ready_ns: float
    burst: macro.Burst


@dataclass
class Stop:
    stop_to_low_ns: float
    vdg_ringdown_v: float
    vdg_running_v: float
    ringdown_left: float
    burst: macro.Burst
    again: Final


def _require(data, names):
    missing = [name for name in ("time",) + tuple(names) if name not in data]
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)}")


def _held_low(data, name, vdd, start, stop, what):
    time = data["time"]
    keep = (time >= start) & (time <= stop)
    if np.any(data[name][keep] > macro.LOW_SHARE * vdd):
        raise MeasureError(f"{name.upper()} left VSS {what}")


def _edges(data, vdd):
    rises = crossings(data["time"], data["en"], vdd / 2, "rise")
    falls = crossings(data["time"], data["en"], vdd / 2, "fall")
    return rises, falls


def qualify(data, vdd, start):
    """(ckdiv rising edges from det's last rise to READY, that time) in the burst from start."""
    time = data["time"]
    ready = crossings(time, data["ready"], vdd / 2, "rise")
    ready = ready[ready > start]
    if ready.size == 0:
        raise MeasureError(f"READY never rose in the burst from {start * 1e9:.1f} ns")
    ready = ready[0]
    det = crossings(time, data["det"], vdd / 2, "rise")
    det = det[(det > start) & (det < ready)]
    if det.size == 0:
        raise MeasureError(f"READY rose at {ready * 1e9:.1f} ns with det low since {start * 1e9:.1f} ns")
    ckdiv = crossings(time, data["ckdiv"], vdd / 2, "rise")
    edges = int(np.count_nonzero((ckdiv > det[-1]) & (ckdiv < ready)))
    return edges, ready - det[-1]


def measure_rerun(data, vdd, det_at_fall):
    """Final burst after an aborted one; det_at_fall says whether det must be high when EN fell."""
    _require(data, BURST_VECTORS)
    rises, falls = _edges(data, vdd)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"{rises.size} EN rises and {falls.size} falls, a rise, a fall and a rise expected")
    first, fall, final = rises[0], falls[0], rises[1]

    det_high = float(np.interp(fall, data["time"], data["det"])) > vdd / 2
    if det_high != det_at_fall:
        state = "high" if det_high else "low"
        raise MeasureError(f"det was {state} when EN fell at {fall * 1e9:.1f} ns, so the aborted burst missed its window")

    _held_low(data, "ready", vdd, first, final, "in the aborted burst")
    _held_low(data, "clkout", vdd, first, final, "in the aborted burst")

    burst = macro.measure_burst(data, vdd, final, None, None)
    edges, delay = qualify(data, vdd, final)
    return Final(burst.enable_to_clock_ns, edges, delay * 1e9, burst)


def measure_stop(data, vdd):
    """EN falls while the clock runs: CLKOUT low for good, the ring-down's stress, then the burst after power-down."""
    _require(data, STOP_VECTORS)
    rises, falls = _edges(data, vdd)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"{rises.size} EN rises and {falls.size} falls, a rise, a fall and a rise expected")
    rise, fall, again = rises[0], falls[0], rises[1]
    time = data["time"]
    clkout = data["clkout"]

    burst = macro.measure_burst(data, vdd, rise, fall, again)

    if float(np.interp(again, time, clkout)) > macro.LOW_SHARE * vdd:
        raise MeasureError(f"CLKOUT is not low when EN rises again at {again * 1e9:.1f} ns")
    lows = crossings(time, clkout, macro.LOW_SHARE * vdd, "fall")
    lows = lows[lows < again]
    if lows.size == 0 or lows[-1] <= fall:
        raise MeasureError(f"CLKOUT was already low when EN fell at {fall * 1e9:.1f} ns")

    # the ring-down must be over before EN rises again, or its peak stress may be cut off
    _, running = cycle_peaks(time, data["tank"], rise, fall)
    _, decaying = cycle_peaks(time, data["tank"], fall, again)
    left = float(decaying[-1] / np.mean(running[-40:]))
    if left > RINGDOWN_LEFT:
        raise MeasureError(f"the tank still swings {100 * left:.0f}% of its amplitude when EN rises again")

    down = (time >= fall) & (time < again)
    stress = max(float(np.max(data["vdg_p"][down])), float(np.max(data["vdg_n"][down])))
    before = (time >= fall - 40e-9) & (time < fall)
    running_stress = max(float(np.max(data["vdg_p"][before])), float(np.max(data["vdg_n"][before])))

    # the burst after the power-down qualifies afresh: det falls and rises again
    later = macro.measure_burst(data, vdd, again, None, None)
    edges, delay = qualify(data, vdd, again)
    return Stop((lows[-1] - fall) * 1e9, stress, running_stress, left, burst,
                Final(later.enable_to_clock_ns, edges, delay * 1e9, later))


def measure_powerup(data, vdd):
    """EN rises once the supply ramp is over, then the burst qualifies as usual."""
    _require(data, BURST_VECTORS + ("supply",))
    rises, falls = _edges(data, vdd)
    if rises.size != 1 or falls.size != 0:
        raise MeasureError(f"{rises.size} EN rises and {falls.size} falls, one rise expected")
    rise = rises[0]
    supply = float(np.interp(rise, data["time"], data["supply"]))
    if supply < SUPPLY_GOOD * vdd:
        raise MeasureError(f"EN rose at {rise * 1e9:.1f} ns with VDD at {supply:.3f} V")

    _held_low(data, "ready", vdd, data["time"][0], rise, "during the supply ramp")
    _held_low(data, "clkout", vdd, data["time"][0], rise, "during the supply ramp")

    burst = macro.measure_burst(data, vdd, rise, None, None)
    edges, delay = qualify(data, vdd, rise)
    return Final(burst.enable_to_clock_ns, edges, delay * 1e9, burst)
