#!/usr/bin/env python3
"""The tester's trim at 1.2 V and 27 C: search on the AC curve, then whole-macro transients around its code."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import ngspice, trim  # noqa: E402
from measure.ngspice import BenchError  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from measure.trim import TrimError  # noqa: E402
from measure.waveform import MeasureError, crossings, cycle_peaks, mean_period  # noqa: E402

trim_curve = ngspice.bench_module("trim_curve")

TRIM_VDD = 1.2
TRIM_TEMP = 27
EN_HIGH = "ven en_ramp 0 {vdd}"
STEP = 5e-12
CYCLES = 20
# code 32, k, k + 1 and one step at most, as the tester's search plus its refinement
TRIM_TRANSIENTS = 4

# EN is high at the operating point, so the bias has settled at time zero and
# the tank stays below 1 pV until the kick. We kick at 2 ns rather than the
# oscillator deck's 20 ns to save a fifth of every transient. The kick, 10 mA
# for 50 ps, leaves some 0.37 V across the tank, about half its steady
# amplitude, so the growth takes a few cycles rather than 25 ns. At code 32
# and the trim conditions the mean frequency of the 20 cycles that end 33 ns
# after the kick is then within 0.005% of a 60 ns run's at slow_cold and at
# fast_cold, and the settled frequency within 0.001% of a 1 mA kick's
# (doc/notes/simulation-time.md).
KICK_TIME = 2e-9
KICK_CURRENT = 10e-3
STOP = KICK_TIME + 33e-9


# steady tank of one transient

def steady(time, tank, after, cycles=CYCLES):
    """(frequency in Hz, amplitude in V) over the last cycles of tank, all after the given time.

    The frequency is the mean period of the rising zero crossings, and the
    amplitude the mean of the half-cycle peaks between the same crossings.
    """
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises > after]
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} tank cycles after {after * 1e9:.4g} ns, {cycles + 1} needed")
    last = rises[-(cycles + 1):]
    _, peaks = cycle_peaks(time, tank, last[0], last[-1])
    return 1.0 / mean_period(last), float(np.mean(peaks))


def transient(folder, name, code, conditions="", stop=STOP, step=STEP):
    """(frequency in Hz, amplitude in V) of the whole macro at a code, kicked once its bias has settled."""
    loads, dut = ngspice.macro(EN_HIGH, code=code)
    body = loads + f"""
ikick_dm {dut}.dn {dut}.dp pulse(0 {KICK_CURRENT} {KICK_TIME} 10p 10p 40p)
.control
set wr_singlescale
set wr_vecnames
save v({dut}.dp) v({dut}.dn)
tran {step} {stop} 0 {step}
let tank = v({dut}.dp) - v({dut}.dn)
wrdata {name}.dat tank
rusage time
.endc
"""
    path = Path(folder) / f"{name}.dat"
    path.unlink(missing_ok=True)
    ngspice.simulate(folder, "trim_search", name, body, conditions)
    data = read_wrdata(path)
    return steady(vector(data, "time", path), vector(data, "tank", path), KICK_TIME)


class Transients:
    """Frequency in GHz at a code, one transient a code at the trim conditions."""

    def __init__(self, folder, conditions):
        self.folder = folder
        self.conditions = conditions
        self.runs = {}

    def __call__(self, code):
        if code not in self.runs:
            self.runs[code] = transient(self.folder, f"code{code}", code, self.conditions)
        return self.runs[code][0] / 1e9


def at_trim_conditions(vdd, temp):
    return float(vdd) == TRIM_VDD and float(temp) == TRIM_TEMP


def main():
    conditions = ngspice.off_corner(vdd=TRIM_VDD, temp=TRIM_TEMP)
    try:
        folder = ngspice.bench_folder()
        curve, _ = trim_curve.bank_curve(folder, conditions, bench="trim_search")
        trim.write_curve(folder / "trim_curve.csv", curve)

        # The tester's first measurement is code 32. Its transient scales the
        # curve, so the search's later steps carry the curve's shape but not
        # the small-signal resonance's offset from the running frequency.
        transients = Transients(folder, conditions)
        anchor = transients(trim.UNTRIMMED) / curve[trim.UNTRIMMED]
        scaled = [value * anchor for value in curve]
        approximation = trim.successive_approximation(scaled)
        result = trim.refine(transients, approximation.k, budget=TRIM_TRANSIENTS - 1)
        if len(transients.runs) > TRIM_TRANSIENTS:
            raise BenchError(f"{len(transients.runs)} transients at the trim conditions, {TRIM_TRANSIENTS} at most")
        reused = at_trim_conditions(os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])
        if reused:
            own_hz, amplitude = transients.runs[result.code]
        else:
            own_hz, amplitude = transient(folder, "own", result.code)

        error = trim.error_pct(result.freq_ghz)
        model_error = trim.drift_pct(result.freq_ghz, curve[result.code])
        scaled_error = trim.drift_pct(result.freq_ghz, scaled[result.code])
        drift = trim.drift_pct(own_hz / 1e9, result.freq_ghz)
    except (KeyError, ValueError, BenchError, DataError, MeasureError, TrimError) as failure:
        sys.exit(f"trim_search: {failure}")

    visited = ", ".join(f"{code} ({freq:.5f})" for code, freq in approximation.measured)
    print(f"note: code {trim.UNTRIMMED}'s transient runs {100 * (anchor - 1):+.3f}% from the curve, which the search scales by it")
    print(f"note: search on the scaled curve at {TRIM_VDD} V and {TRIM_TEMP} C, codes visited (GHz) {visited}, "
          f"k = {approximation.k}")
    measured = ", ".join(f"{code} at {freq:.6f} GHz (curve {curve[code]:.6f})" for code, freq in result.measured)
    print(f"note: transients {measured}")
    print(f"note: search status {result.status}, code {result.code} kept, {len(transients.runs)} transients "
          f"at the trim conditions")
    print(f"note: at code {result.code} the transistors run {scaled_error:+.4f}% from the scaled curve")
    if result.status in ("below_range", "above_range", "unbracketed"):
        print(f"note: the search is {result.status}, so code {result.code} is the closest measured, "
              f"not a code that brackets {trim.TARGET_GHZ} GHz")
    if not result.monotonic:
        print("note: the transients contradict a frequency that falls with the code")
    if reused:
        print(f"note: the corner's own supply and temperature are the trim conditions, so code {result.code}'s "
              "transient stands for both")
    print(f"note: at the corner's own supply and temperature, code {result.code} runs at {own_hz / 1e9:.6f} GHz")
    print(f"trim_code = {result.code}")
    print(f"trimmed_error_pct = {error:.4f}")
    print(f"trim_model_error_pct = {model_error:.4f}")
    print(f"trimmed_drift_pct = {drift:.4f}")
    print(f"trimmed_amplitude_v = {amplitude:.4g}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
