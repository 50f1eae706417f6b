#!/usr/bin/env python3
"""Loop gains of the stability bench, from the AC runs it writes."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.loopgain import loop_gain, worst_crossing  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402

# capacitance at the gate windings' centre tap (VB) in the common-mode runs,
# as the deck's foreach names them: the macro's wire load up to an AC short
VB_TERMINATIONS = ("10f", "30f", "100f", "300f", "1p", "3p", "10p", "100p")


def mode_gain(folder, mode, tag=""):
    voltage_path = folder / f"{mode}_voltage{tag}.dat"
    current_path = folder / f"{mode}_current{tag}.dat"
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


def mode_crossing(frequency, gain, label):
    """(frequency, |gain|) of the worst zero-phase crossing of one run."""
    crossing = worst_crossing(frequency, gain)
    if crossing is None:
        # no frequency of positive feedback: bound by the largest in-phase gain
        in_phase = gain.real > 0
        magnitude = np.abs(gain)
        k = int(np.argmax(np.where(in_phase, magnitude, -1))) if np.any(in_phase) else int(np.argmax(magnitude))
        crossing = (frequency[k], magnitude[k])
        print(f"note: the {label} loop has no zero-phase crossing, so its largest gain is taken")
    return crossing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst = None
        for tag in VB_TERMINATIONS:
            frequency, gain = mode_gain(folder, "cm", f"_{tag}")
            crossing = mode_crossing(frequency, gain, f"cm ({tag}F at VB)")
            print(f"note: cm loop gain {crossing[1]:.4g} at {crossing[0] / 1e9:.4g} GHz with {tag}F at VB")
            if worst is None or crossing[1] > worst[1]:
                worst = (crossing[0], crossing[1], tag)
        print(f"note: the worst common-mode case has {worst[2]}F at VB")
        print(f"cm_loop_gain = {worst[1]:.4g}")
        print(f"cm_crossing_ghz = {worst[0] / 1e9:.4g}")

        frequency, gain = mode_gain(folder, "dm")
        crossing = mode_crossing(frequency, gain, "dm")
        print(f"dm_loop_gain = {crossing[1]:.4g}")
        print(f"dm_crossing_ghz = {crossing[0] / 1e9:.4g}")
    except DataError as error:
        sys.exit(f"stability: {error}")


if __name__ == "__main__":
    main()
