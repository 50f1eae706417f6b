"""Step response of the amplitude loop, from the tank's envelope after a small step of IREF."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings

# cycles averaged for the level before the step and for the final level
LEVEL_CYCLES = 30

# the ringing lasts until the envelope stays within this share of its largest deviation
BAND = 0.1

# The envelope is averaged over four cycles, one period of the divided clock,
# because the buffer's divider and the detector's comparator disturb the tank
# once a divided period and leave a ripple of a few mV at that rate.
SMOOTH_CYCLES = 4


@dataclass
class StepResponse:
    before_v: float
    final_v: float
    deviation_mv: float
    overshoot_pct: float
    time_constant_ns: float
    ringing_ns: float

    @property
    def ringing_tau(self):
        return self.ringing_ns / self.time_constant_ns

    @property
    def static_change_pct(self):
        """The final level against the level before the step."""
        return 100 * (self.final_v / self.before_v - 1)


# Cycles count from where the tank first passes this share of its largest
# swing: before the start its few femtovolts cross zero at every step.
START_SHARE = 0.01


def envelope(time, tank):
    """(times, amplitudes): half the peak-to-peak of each whole cycle, at the cycle's middle."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if tank.size == 0 or not np.all(np.isfinite(tank)):
        raise MeasureError("the tank voltage must be a finite vector")
    started = np.nonzero(np.abs(tank) > START_SHARE * np.max(np.abs(tank)))[0]
    if started.size == 0:
        raise MeasureError("the tank never swings")
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises > time[started[0]]]
    if rises.size < 2:
        raise MeasureError("the tank has fewer than two whole cycles")
    times, amplitudes = [], []
    for left, right in zip(rises[:-1], rises[1:]):
        inside = (time >= left) & (time <= right)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"fewer than four samples in the cycle at {left:g} s")
        cycle = tank[inside]
        times.append(0.5 * (left + right))
        amplitudes.append(0.5 * float(np.max(cycle) - np.min(cycle)))
    return np.array(times), np.array(amplitudes)


def smooth(times, amplitudes, cycles=SMOOTH_CYCLES):
    """Moving mean over cycles adjacent cycles, at the mean of their times."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < cycles:
        raise MeasureError(f"{amplitudes.size} cycles, fewer than the {cycles} averaged")
    kernel = np.ones(cycles) / cycles
    return np.convolve(times, kernel, mode="valid"), np.convolve(amplitudes, kernel, mode="valid")


def step_time(time, step, level):
    """The one rising edge of the step source through level."""
    edges = crossings(time, step, level, "rise")
    falls = crossings(time, step, level, "fall")
    if edges.size + falls.size != 1:
        raise MeasureError(f"{edges.size} rising and {falls.size} falling step edges, one expected")
    return float(edges[0] if edges.size else falls[0])


def response(times, amplitudes, at):
    """StepResponse of an envelope sampled at times, for a step at time at."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if times.shape != amplitudes.shape or times.ndim != 1 or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("the envelope must be one finite vector per time")
    before = amplitudes[times < at]
    after_times, after = times[times > at], amplitudes[times > at]
    if before.size < LEVEL_CYCLES:
        raise MeasureError(f"{before.size} cycles before the step, {LEVEL_CYCLES} needed")
    if after.size < 4 * LEVEL_CYCLES:
        raise MeasureError(f"{after.size} cycles after the step, {4 * LEVEL_CYCLES} needed")

    # levels
    level_before = float(np.mean(before[-LEVEL_CYCLES:]))
    tail = after[-LEVEL_CYCLES:]
    final = float(np.mean(tail))
    deviation = after - final
    peak = int(np.argmax(np.abs(deviation)))
    # An IREF step moves the tank's drive at once, so the envelope first jumps
    # the way the step pushes it and the loop then corrects that jump, while
    # the target's own small IREF dependence moves the final level. Where the
    # jump passes the final level by at least half the change of level, the
    # loop's correction starts at the jump's peak, and its overshoot past the
    # final level is what shows the phase margin. Otherwise the response
    # starts at the step, as a plain step response.
    push = np.sign(after[int(np.argmax(np.abs(after - level_before)))] - level_before)
    jump = int(np.argmax(push * deviation))
    if push * deviation[jump] > 0 and push * deviation[jump] >= 0.5 * abs(final - level_before):
        peak = jump
    largest = float(abs(deviation[peak]))
    sign = np.sign(deviation[peak])
    ripple = float(np.ptp(before[-LEVEL_CYCLES:]))
    if largest < 5 * ripple or largest == 0:
        raise MeasureError(f"the envelope moves {1e3 * largest:.3g} mV, not clear of its {1e3 * ripple:.3g} mV ripple")
    half = LEVEL_CYCLES // 2
    drift = abs(float(np.mean(tail[half:]) - np.mean(tail[:half])))
    if drift > 0.5 * BAND * largest:
        raise MeasureError(f"the envelope still drifts {1e3 * drift:.3g} mV at the end of the run")

    # overshoot past the final level, against the largest deviation
    later = -sign * deviation[peak:]
    overshoot = max(0.0, float(np.max(later))) / largest

    # time constant: from the largest deviation to 1/e of it
    size = np.abs(deviation[peak:])
    below = np.nonzero(size <= largest / np.e)[0]
    if below.size == 0:
        raise MeasureError("the envelope never comes within 1/e of its final level")
    k = int(below[0])
    t0, t1 = after_times[peak + k - 1], after_times[peak + k]
    s0, s1 = size[k - 1], size[k]
    settle = t0 + (s0 - largest / np.e) / (s0 - s1) * (t1 - t0)
    time_constant = settle - after_times[peak]

    # ringing: last time outside the band
    outside = np.nonzero(size > BAND * largest)[0]
    last = int(outside[-1])
    if last + 1 >= size.size:
        raise MeasureError("the envelope leaves the band at the end of the run")
    # a run that ends soon after the ringing may have taken a moving level as final
    quiet = after_times[-1] - after_times[peak + last]
    if quiet < after_times[peak + last] - after_times[peak]:
        raise MeasureError("the envelope is quiet for a shorter time than it rang, so its final level is not known")
    t0, t1 = after_times[peak + last], after_times[peak + last + 1]
    s0, s1 = size[last], size[last + 1]
    leave = t0 + (s0 - BAND * largest) / (s0 - s1) * (t1 - t0) if s0 != s1 else t0
    return StepResponse(before_v=level_before, final_v=final, deviation_mv=1e3 * float(sign) * largest,
                        overshoot_pct=100 * overshoot, time_constant_ns=1e9 * time_constant,
                        ringing_ns=1e9 * (leave - after_times[peak]))


def measure(data, vdd):
    """StepResponse of the regulation bench's run: vectors time, step and tank."""
    missing = [name for name in ("time", "step", "tank") if name not in data]
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)}")
    time = data["time"]
    at = step_time(time, data["step"], vdd / 2)
    times, amplitudes = smooth(*envelope(time, data["tank"]))
    return response(times, amplitudes, at)
