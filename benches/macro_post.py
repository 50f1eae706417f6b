#!/usr/bin/env python3
"""Figures of the whole-macro bench, from the waveforms its deck writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import macro  # noqa: E402
from measure.spice_data import DataError, bench_vectors  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def main():
    try:
        vdd, data = bench_vectors("macro.dat", ("en", "ready", "clkout", "tank", "idd", "nbias", "vb"))
        bursts = macro.measure(data, vdd, bursts=2)
    except (ValueError, DataError, MeasureError) as error:
        sys.exit(f"macro: no value, {error}")

    for k, burst in enumerate(bursts, start=1):
        print(f"note: burst {k}: enable to clock {burst.enable_to_clock_ns:.1f} ns, start-up {burst.startup_90_ns:.1f} ns, "
              f"duty {burst.duty_pct:.2f} %, ratio {burst.divide_ratio:.4f}, power {burst.power_mw:.3f} mW, "
              f"tail gate settled in {burst.tail_settle_ns:.1f} ns, VB in {burst.vb_settle_ns:.1f} ns")
    result = macro.worst(bursts)
    print(f"enable_to_clock_ns = {result.enable_to_clock_ns:.4g}")
    print(f"startup_90_ns = {result.startup_90_ns:.4g}")
    print(f"duty_pct = {result.duty_pct:.4g}")
    print(f"divide_ratio = {result.divide_ratio:.6g}")
    print(f"power_mw = {result.power_mw:.4g}")
    print(f"tail_settle_ns = {result.tail_settle_ns:.4g}")
    print(f"vb_settle_ns = {result.vb_settle_ns:.4g}")


if __name__ == "__main__":
    main()
