#!/usr/bin/env python3
"""Figures of the oscillator bench, from the waveforms its deck writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import oscillator  # noqa: E402
from measure.spice_data import DataError, bench_vectors  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def main():
    try:
        vdd, data = bench_vectors("oscillator.dat", ("en", "tank", "vdg_p", "vdg_n", "tail", "nbias", "nbias_copy"))
        result = oscillator.measure(data, vdd)
    except (ValueError, DataError, MeasureError) as error:
        sys.exit(f"oscillator: no value, {error}")

    print(f"freq_ghz = {result.freq_ghz:.5g}")
    print(f"tank_amplitude_v = {result.tank_amplitude_v:.4g}")
    print(f"vdg_peak_v = {result.vdg_peak_v:.4g}")
    print(f"tail_v = {result.tail_v:.4g}")
    print(f"nbias_ripple_mv = {result.nbias_ripple_mv:.4g}")
    print(f"copy_ripple_mv = {result.copy_ripple_mv:.4g}")


if __name__ == "__main__":
    main()
