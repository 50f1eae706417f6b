#!/usr/bin/env python3
"""Sizes of the wakeclk devices from the gm/ID tables of design/gmid.py."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

# design targets at tt, 1.2 V, 27 C; the tail gives 93% of its nominal current
# at its own VDS of about 0.49 V
EXCESS_GAIN = 2.8
TAIL_A = 1.2e-3
REFERENCE_A = 50e-6
FINGER_M = 2e-6

# The tank alone gives 577 ohm from a drain to the opposite gate (benches/tank.sp
# at tt). Loaded by the pair, the detector and the buffer it presents about
# 445 ohm: the stability bench's dm_loop_gain over g_m1 from .op.
TRANSIMPEDANCE_OHM = 577.0
LOADING = 0.77

CML_TAIL_A = 150e-6
CML_GAIN = 4.0
FOLLOWER_A = 5e-6


def interpolate(rows, key, value, out):
    """Linear interpolation of column out where column key passes value (monotonic part)."""
    points = sorted((row[key], row[out]) for row in rows)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= value <= x1:
            return y0 + (y1 - y0) * (value - x0) / (x1 - x0)
    raise ValueError(f"{key} = {value:g} is outside the table")


def strong_side(rows):
    """Rows above the gm/ID maximum, where gm/ID falls as VGS rises."""
    peak = max(rows, key=lambda row: row["gm"] / row["id"])
    return [dict(row, gmid=row["gm"] / row["id"]) for row in rows if row["vgs"] >= peak["vgs"]]


def pair():
    # sources on the tail node, about 0.49 V above the bulk, drains near VDD
    rows = strong_side(gmid.load("nmos", 0.13e-6, vds=0.75, vsb=0.49))
    g_m1 = EXCESS_GAIN / (TRANSIMPEDANCE_OHM * LOADING)
    current = 0.93 * TAIL_A / 2
    ratio = g_m1 / current
    density = interpolate(rows, "gmid", ratio, "id") / gmid.WIDTH
    vgs = interpolate(rows, "gmid", ratio, "vgs")
    width = current / density
    fingers = max(1, round(width / FINGER_M))
    print("pair (sg13_lv_nmos, L 0.13 um)")
    print(f"  g_m1 for a = {EXCESS_GAIN:g}: {g_m1 * 1e3:.2f} mS at {current * 1e3:.2f} mA, gm/ID {ratio:.1f}")
    print(f"  {density:.1f} uA/um at VGS {vgs:.3f} V, so W = {width * 1e6:.1f} um ({fingers} fingers of {FINGER_M * 1e6:g} um)")


def tail():
    rows = strong_side(gmid.load("nmos", 0.5e-6))
    unit = 4e-6
    density = REFERENCE_A / unit
    vgs = interpolate(rows, "id", density * gmid.WIDTH, "vgs")
    vdsat = interpolate(rows, "id", density * gmid.WIDTH, "vdsat")
    ratio = TAIL_A / REFERENCE_A
    print("tail mirror (sg13_lv_nmos, L 0.5 um for low flicker)")
    print(f"  reference {REFERENCE_A * 1e6:g} uA in W {unit * 1e6:g} um: {density:.1f} uA/um, VGS {vgs:.3f} V, VDSsat {vdsat:.3f} V")
    print(f"  tail {TAIL_A * 1e3:g} mA is {ratio:g} units, W = {ratio * unit * 1e6:g} um ({round(ratio * unit / FINGER_M)} fingers)")


def cml():
    rows = strong_side(gmid.load("nmos", 0.13e-6))
    current = CML_TAIL_A / 2
    width = 8e-6
    density = current / width
    ratio = interpolate(rows, "id", density * gmid.WIDTH, "gmid")
    vgs = interpolate(rows, "id", density * gmid.WIDTH, "vgs")
    g_m = ratio * current
    load = CML_GAIN / g_m
    print("CML stage of the buffer (sg13_lv_nmos, L 0.13 um)")
    print(f"  {current * 1e6:g} uA a side in W {width * 1e6:g} um: gm/ID {ratio:.1f}, VGS {vgs:.3f} V, g_m {g_m * 1e3:.2f} mS")
    print(f"  load for a gain of {CML_GAIN:g}: {load / 1e3:.2f} kohm, so rppd of about {load / 260:.0f} squares")
    print(f"  tail {CML_TAIL_A * 1e6:g} uA from nbias: W = {CML_TAIL_A / REFERENCE_A * 4:g} um at L 0.5 um")


def followers():
    rows = gmid.load("nmos", 0.3e-6)
    width = 4e-6
    density = FOLLOWER_A / width
    ratio = interpolate([dict(row, gmid=row["gm"] / row["id"]) for row in rows], "id", density * gmid.WIDTH, "gmid")
    vgs = interpolate(rows, "id", density * gmid.WIDTH, "vgs")
    print("detector followers (sg13_lv_nmos, L 0.3 um)")
    print(f"  {FOLLOWER_A * 1e6:g} uA in W {width * 1e6:g} um: gm/ID {ratio:.1f} (weak inversion), VGS {vgs:.3f} V")
    print(f"  replica: two in parallel on {2 * FOLLOWER_A * 1e6:g} uA, the same density")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    pair()
    tail()
    cml()
    followers()


if __name__ == "__main__":
    main()
