#!/usr/bin/env python3
"""Power-down current of the whole macro, from the waveforms its deck writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import powerdown  # noqa: E402
from measure.spice_data import DataError, bench_vectors  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def main():
    try:
        vdd, data = bench_vectors("powerdown.dat", ("en", "idd"))
        current = powerdown.idd_ua(data, vdd)
    except (ValueError, DataError, MeasureError) as error:
        sys.exit(f"powerdown: no value, {error}")
    print(f"idd_ua = {current:.4g}")


if __name__ == "__main__":
    main()
