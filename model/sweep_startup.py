#!/usr/bin/env python3
"""Model start-up time over supply and temperature at typical process, outside CI.

Each point runs the model bench without its transistor run, so the model's
parameters come from the block runs at that supply and temperature.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 85)
FIGURES = ("model_t90_ns", "model_amplitude_v", "model_freq_ghz", "param_a", "param_tau_bias_ns", "param_target_v",
           "model_regulation")
BENCH = "model_sweep"


def corner_name(vdd, temp):
    return f"tt_{round(vdd * 1000)}mv_{'m' if temp < 0 else ''}{abs(temp)}c"


def configuration(folder):
    lines = ['include = "signoff/wakeclk.toml"', ""]
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            lines += ["[[corner]]", f'name = "{corner_name(vdd, temp)}"', 'process = "tt"', f"vdd = {vdd}", f"temp = {temp}", ""]
    lines += ["[[bench]]", f'name = "{BENCH}"', 'command = "python3 benches/model.py --model-only"',
              'cell = ["core", "tank", "detector", "buffer"]', "minutes = 10", ""]
    path = folder / "sweep.toml"
    path.write_text("\n".join(lines))
    return path


def run_point(config, folder, vdd, temp):
    name = corner_name(vdd, temp)
    out = folder / name
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", name, "--samples", "0",
                             "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    log = out / "spec" / BENCH / name / "command.log"
    text = log.read_text() if log.exists() else ""
    values = {}
    for figure in FIGURES:
        match = re.search(rf"^{figure}\s*=\s*(\S+)", text, re.M)
        values[figure] = float(match.group(1)) if match else None
    return (vdd, temp), values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    folder = (ROOT / options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)
    points = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = dict(pool.map(lambda point: run_point(config, folder, *point), points))

    def cell(value, digits):
        return "no value" if value is None else f"{value:.{digits}f}"

    lines = ["Model start-up to 90% amplitude (ns), typical process", "",
             "| VDD | " + " | ".join(f"{temp} C" for temp in TEMPERATURES) + " |",
             "|---|" + "---|" * len(TEMPERATURES)]
    for vdd in SUPPLIES:
        lines.append(f"| {vdd:.2f} V | " + " | ".join(cell(results[(vdd, temp)]["model_t90_ns"], 1) for temp in TEMPERATURES) + " |")
    lines += ["", "Amplitude (V), frequency (GHz), excess gain, bias time constant (ns), the regulator's target (V) "
              "and the regulated part's steady share at each point", "",
              "| VDD | Temperature | Amplitude | Frequency | a | tau_bias | Target | R share |", "|---|---|---|---|---|---|---|---|"]
    for vdd, temp in points:
        values = results[(vdd, temp)]
        lines.append(f"| {vdd:.2f} V | {temp} C | {cell(values['model_amplitude_v'], 3)} | {cell(values['model_freq_ghz'], 4)} | "
                     f"{cell(values['param_a'], 2)} | {cell(values['param_tau_bias_ns'], 2)} | "
                     f"{cell(values['param_target_v'], 3)} | {cell(values['model_regulation'], 2)} |")
    table = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(table)
    print(table)
    missing = [corner_name(*point) for point in points if results[point]["model_t90_ns"] is None]
    if missing:
        sys.exit(f"sweep-startup: no value at {', '.join(missing)}, see the logs in {folder}")


if __name__ == "__main__":
    main()
