#!/usr/bin/env python3
"""Figures of the stop bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import modes  # noqa: E402
from measure.spice_data import DataError, bench_vectors  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def main():
    try:
        vdd, data = bench_vectors("mode_stop.dat", modes.STOP_VECTORS)
        stop = modes.measure_stop(data, vdd)
    except (ValueError, DataError, MeasureError) as error:
        sys.exit(f"mode_stop: no value, {error}")

    print(f"note: enable to clock {stop.burst.enable_to_clock_ns:.1f} ns, drain-to-gate peak while running "
          f"{stop.vdg_running_v:.3f} V, tank left at the end {100 * stop.ringdown_left:.2f} %")
    print(f"stop_to_low_ns = {stop.stop_to_low_ns:.4g}")
    print(f"vdg_ringdown_v = {stop.vdg_ringdown_v:.4g}")


if __name__ == "__main__":
    main()
