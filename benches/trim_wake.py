#!/usr/bin/env python3
"""A kept trim code from EN: the frequency after READY against the settled bank, and the bank's off nodes."""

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
from measure.waveform import MeasureError, crossings, mean_period  # noqa: E402

trim_search = ngspice.bench_module("trim_search")

EN_TIME = 5e-9
EN_RAMP = 100e-12
WINDOW = 200e-9
# Both runs step at 10 ps. The integration's frequency error at that step,
# some -0.13%, is the same in both, so it drops out of their ratio.
STEP = 10e-12
READY_BY = 400e-9
SECTIONS = [f"x{side}{bit}" for bit in range(6) for side in ("d", "g")]
OFF_NODES = ("vp", "vn", "ap", "an")

# the macro bench's 1 mV seed, at the EN ramp
SEED = f"""
.param seed_charge = {{2.7p * 0.5m}}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {{seed_charge / 100p}} * (max(min((time - {EN_TIME}) / 100p, 1), 0) - max(min((time - {EN_TIME} - 100p) / 100p, 1), 0))
"""


def off_sections(code):
    """The bank's sections whose bit is off at this code."""
    return [section for section in SECTIONS if not (code >> int(section[2])) & 1]


def wake(folder, code):
    """Tank, READY and the off sections' inner nodes from EN rising to WINDOW after READY."""
    loads, dut = ngspice.macro(f"ven en_ramp 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + EN_RAMP} {{vdd}})", code=code)
    nodes = [f"v({dut}.xtrim.{section}.{node})" for section in off_sections(code) for node in OFF_NODES]
    body = loads + SEED + f"""
.control
set wr_singlescale
set wr_vecnames
save v(ready) v({dut}.dp) v({dut}.dn) {" ".join(nodes)}
stop when v(ready) > 0.5
tran {STEP} {READY_BY} 0 {STEP}
let finish = time[length(time) - 1] + {WINDOW + 1e-9}
delete all
stop when time > $&finish
resume
let ready = v(ready)
let tank = v({dut}.dp) - v({dut}.dn)
wrdata wake.dat ready tank
wrdata wake_nodes.dat {" ".join(nodes)}
rusage time
.endc
"""
    for name in ("wake.dat", "wake_nodes.dat"):
        (Path(folder) / name).unlink(missing_ok=True)
    ngspice.simulate(folder, "trim_wake", "wake", body)
    return read_wrdata(Path(folder) / "wake.dat"), read_wrdata(Path(folder) / "wake_nodes.dat"), len(nodes)


def after_ready(data, vdd, path):
    """Mean frequency in Hz of the tank over WINDOW from READY rising."""
    time = vector(data, "time", path)
    ready = crossings(time, vector(data, "ready", path), vdd / 2, "rise")
    if ready.size == 0:
        raise MeasureError(f"READY never rose by {READY_BY * 1e9:.0f} ns")
    rises = crossings(time, vector(data, "tank", path), 0.0, "rise")
    rises = rises[(rises >= ready[0]) & (rises <= ready[0] + WINDOW)]
    if rises.size < 100:
        raise MeasureError(f"{rises.size} tank cycles in the {WINDOW * 1e9:.0f} ns after READY")
    if time[-1] < ready[0] + WINDOW:
        raise MeasureError(f"the run ends {(ready[0] + WINDOW - time[-1]) * 1e9:.1f} ns before its window")
    return 1.0 / mean_period(rises), float(ready[0])


def main():
    try:
        value = float(os.environ["SIGNOFF_TRIM_CODE"])
        code = int(value)
        if code != value or not 0 <= code <= 63:
            raise ValueError(f"trim_code {value} is not a code of the bank")
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = ngspice.bench_folder()
        settled_hz, _ = trim_search.transient(folder, "settled", code, step=STEP)
        data, nodes, count = wake(folder, code)
        woken_hz, ready = after_ready(data, vdd, folder / "wake.dat")
        columns = [np.asarray(values) for name, values in nodes.items() if name != "time"]
        if len(columns) != count:
            raise MeasureError(f"{len(columns)} off-node columns in wake_nodes.dat, {count} expected")
        lowest = min(float(np.min(column)) for column in columns)
    except (KeyError, ValueError, BenchError, DataError, MeasureError, TrimError) as failure:
        sys.exit(f"trim_wake: {failure}")

    print(f"note: code {code}, READY at {ready * 1e9:.1f} ns, settled {settled_hz / 1e9:.6f} GHz, "
          f"after READY {woken_hz / 1e9:.6f} GHz over {WINDOW * 1e9:.0f} ns")
    print(f"wake_error_pct = {trim.drift_pct(woken_hz / 1e9, settled_hz / 1e9):.4f}")
    print(f"off_node_min_v = {lowest:.4f}")
    print(f"note: ngspice took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of CPU time")


if __name__ == "__main__":
    main()
