#!/usr/bin/env python3
"""Figures of the power-up bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import modes  # noqa: E402
from measure.spice_data import DataError, bench_vectors  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def main():
    try:
        vdd, data = bench_vectors("powerup.dat", modes.BURST_VECTORS + ("supply",))
        final = modes.measure_powerup(data, vdd)
    except (ValueError, DataError, MeasureError) as error:
        sys.exit(f"powerup: no value, {error}")

    burst = final.burst
    print(f"note: det to READY {final.det_to_ready_ns:.1f} ns, start-up {burst.startup_90_ns:.1f} ns, "
          f"duty {burst.duty_pct:.2f} %, ratio {burst.divide_ratio:.4f}")
    print(f"powerup_enable_to_clock_ns = {final.enable_to_clock_ns:.4g}")
    print(f"powerup_qualify_edges = {final.qualify_edges}")


if __name__ == "__main__":
    main()
