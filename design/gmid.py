#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, simulated with ngspice into build/gmid/."""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

COLUMNS = ["vgs", "id", "gm", "gds", "vth", "vdsat", "cgg", "ft", "sid", "sfl"]
WIDTH = 10e-6
LENGTHS = [0.13e-6, 0.25e-6, 0.3e-6, 0.5e-6, 1.0e-6]
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", 27.0), "ff": ("mos_ff", 27.0)}


def deck(device, length, vds, vsb, corner, temp):
    polarity = -1 if device == "pmos" else 1
    inner = f"n.xm.nsg13_lv_{device}"
    probes = " ".join(f"@{inner}[{name}]" for name in ("ids", "gm", "gds", "vth", "vdss", "cgg", "fug", "sid", "sfl"))
    return f"""gm/ID table sg13_lv_{device} L={length:g}
.lib {MODELS}/cornerMOSlv.lib {corner}
.temp {temp}
.option numdgt=10
vd d 0 {polarity * vds}
vg g 0 0
vb b 0 {-polarity * vsb}
xm d g 0 b sg13_lv_{device} w={WIDTH:g} l={length:g} ng=1
.control
save {probes}
dc vg 0 {polarity * 1.2} {polarity * 0.01}
wrdata table.dat {probes}
.endc
.end
"""


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def build_table(device, length, vds, vsb, corner, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "table.sp").write_text(deck(device, length, vds, vsb, CORNERS[corner][0], temp))
    result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True, text=True)
    data = folder / "table.dat"
    if result.returncode != 0 or not data.exists():
        sys.exit(f"gmid: ngspice failed for {device} L={length:g}, see {folder}")

    # wrdata writes x,y pairs for every vector
    rows = []
    for line in data.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        vgs = abs(values[0])
        ids, gm, gds, vth, vdss, cgg, fug, sid, sfl = (abs(v) for v in values[1::2])
        rows.append([vgs, ids, gm, gds, vth, vdss, cgg, fug, sid, sfl])
    return rows


def table_path(device, length, corner, temp, vds, vsb):
    name = f"{device}_{corner}_{temp:g}C_L{length * 1e9:.0f}n_vds{vds * 1e3:.0f}m_vsb{vsb * 1e3:.0f}m.csv"
    return ROOT / "build" / "gmid" / name


def make(corner="tt", temp=27.0, vds=0.6, vsb=0.0, devices=("nmos", "pmos"), lengths=LENGTHS):
    paths = []
    for device in devices:
        for length in lengths:
            path = table_path(device, length, corner, temp, vds, vsb)
            work = ROOT / "build" / "gmid" / "run" / path.stem
            rows = build_table(device, length, vds, vsb, corner, temp, work)
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                writer.writerows(rows)
            paths.append(path)
    return paths


def load(device, length, corner="tt", temp=27.0, vds=0.6, vsb=0.0):
    path = table_path(device, length, corner, temp, vds, vsb)
    if not path.exists():
        make(corner, temp, vds, vsb, devices=(device,), lengths=(length,))
    with path.open() as handle:
        reader = csv.DictReader(handle)
        return [{key: float(value) for key, value in row.items()} for row in reader]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--vsb", type=float, default=0.0)
    args = parser.parse_args()
    for path in make(args.corner, args.temp, args.vds, args.vsb):
        print(path.relative_to(ROOT))


if __name__ == "__main__":
    main()
