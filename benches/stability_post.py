#!/usr/bin/env python3
"""Loop gains of the stability bench, from the four AC runs it writes."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.loopgain import loop_gain, worst_crossing  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402


def mode_gain(folder, mode):
    voltage_path = folder / f"{mode}_voltage.dat"
    current_path = folder / f"{mode}_current.dat"
    voltage = read_wrdata(voltage_path)
    current = read_wrdata(current_path)
    frequency = vector(voltage, "frequency", voltage_path).real
    if not np.allclose(frequency, vector(current, "frequency", current_path).real):
        raise DataError(f"{mode}: the two runs have different frequencies")

    # series source from the tank side (gpt) to the core side (gp)
    t_voltage = vector(voltage, "v(gpt)", voltage_path) / vector(voltage, "v(gp)", voltage_path)
    into_core = -vector(current, "i(vinjp)", current_path)
    from_tank = into_core - 1.0
    t_current = from_tank / into_core
    return frequency, loop_gain(t_voltage, t_current)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for mode in ("cm", "dm"):
            frequency, gain = mode_gain(folder, mode)
            crossing = worst_crossing(frequency, gain)
            if crossing is None:
                # no frequency of positive feedback: bound by the largest in-phase gain
                in_phase = gain.real > 0
                magnitude = np.abs(gain)
                k = int(np.argmax(np.where(in_phase, magnitude, -1))) if np.any(in_phase) else int(np.argmax(magnitude))
                crossing = (frequency[k], magnitude[k])
                print(f"note: the {mode} loop has no zero-phase crossing, so its largest gain is printed")
            print(f"{mode}_loop_gain = {crossing[1]:.4g}")
            print(f"{mode}_crossing_ghz = {crossing[0] / 1e9:.4g}")
    except DataError as error:
        sys.exit(f"stability: {error}")


if __name__ == "__main__":
    main()
