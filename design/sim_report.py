#!/usr/bin/env python3
"""Write a record of `signoff sim` runs made outside CI (make crossings, make iref-range, make spread) into doc/."""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCH_ORDER = ["tank", "stability", "detector", "buffer", "oscillator", "macro", "powerdown"]

SETS = {
    "crossings": {
        "title": "Crossings",
        "command": "make -j4 crossings",
        "config": "design/crossings.toml",
        "intro": "The locked corners are crossed: process against supply and temperature, and the passives against the transistors.",
        "groups": {
            "ss_high_cold": "ss, 1.32 V, -40 C, res and cap wcs",
            "ff_low_hot": "ff, 1.08 V, 85 C, res and cap bcs",
            "ss_low_cold_fast_passives": "ss, 1.08 V, -40 C, res and cap bcs",
            "ff_high_cold_slow_passives": "ff, 1.32 V, -40 C, res and cap wcs",
        },
    },
    "iref": {
        "title": "IREF range",
        "command": "make -j6 iref-range",
        "config": "design/iref_range.toml --at iref=Nu",
        "intro": "The benches of the binding rows run at every locked corner with the bench's IREF source set to 40 uA and to 60 uA instead of 50 uA.",
        "groups": {
            "40/tt": "IREF 40 uA, tt", "40/slow_cold": "IREF 40 uA, slow_cold", "40/slow_hot": "IREF 40 uA, slow_hot",
            "40/fast_cold": "IREF 40 uA, fast_cold", "40/fast_hot": "IREF 40 uA, fast_hot",
            "60/tt": "IREF 60 uA, tt", "60/slow_cold": "IREF 60 uA, slow_cold", "60/slow_hot": "IREF 60 uA, slow_hot",
            "60/fast_cold": "IREF 60 uA, fast_cold", "60/fast_hot": "IREF 60 uA, fast_hot",
        },
    },
}


def section(path, bench):
    if not path.exists():
        return ["No log: the run did not happen."]
    text = [line.rstrip() for line in path.read_text().splitlines() if line.strip()]
    figures = [line for line in text if re.match(rf"{bench} {WHERE}: ", line)]
    rows = [re.sub(rf" at {WHERE}$", "", line) for line in text if line.startswith("row ")]
    others = [line for line in text if line not in figures and not line.startswith("row ") and not line.startswith("Not a sign-off")]
    return ["```"] + (figures or ["(no figures printed)"]) + (rows or ["(no row printed)"]) + others + ["```"]


# a run's corner and any --at settings, as signoff sim prints them
WHERE = r"\S+(?: \S+=\S+)*"

SOURCES = ("circuits", "benches", "measure", "layout", "signoff", "design", "rtl", "model")


def sources():
    """The commit whose sources the runs used, as git tells it when the report is written."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", *SOURCES)
    except (OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"sim_report: git could not name the sources' commit: {error}")
    if changed:
        return f"from the sources of commit {commit} with uncommitted changes"
    return f"from the sources of commit {commit}, unchanged when the report was written"


SPREAD_IREF = ("40", "50", "60")
SPREAD_CODES = ("0", "32", "63")
SPREAD_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SPREAD_FIGURES = ("tank_amplitude_v", "vdg_peak_v")


def oscillator_figures(folder):
    """The oscillator's figures of one run, from its post's log, or the reason there are none."""
    posts = sorted(folder.glob("spec/oscillator/*/post.log"))
    if len(posts) != 1:
        return None, f"{len(posts)} oscillator post logs in {folder}, one expected"
    figures = {}
    for line in posts[0].read_text().splitlines():
        match = re.match(r"(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures, "no figures printed"


def spread(logs, out):
    lines = [
        "# Amplitude spread",
        "",
        "This file is written by design/sim_report.py from the logs of `make -j6 spread`,",
        "which runs `signoff sim signoff/wakeclk.toml oscillator --corner CORNER --samples 0",
        "--at iref=Nu --at trim_code=CODE` at every locked corner, IREF 40, 50 and 60 uA and",
        "trim codes 0, 32 and 63. Each cell gives the differential tank amplitude over the",
        "steady window and the pair's drain-to-gate peak over the whole run, start-up",
        "included, in volts, as the oscillator bench printed them. The core is simulated",
        "from its extracted layout and the other blocks from their schematics.",
        "",
        f"Written on {datetime.date.today().isoformat()}, {sources()}.",
        "",
        "| Corner | IREF | Code 0 | Code 32 | Code 63 |",
        "|---|---|---|---|---|",
    ]
    missing = []
    cases = []
    for corner in SPREAD_CORNERS:
        for iref in SPREAD_IREF:
            cells = []
            for code in SPREAD_CODES:
                figures, why = oscillator_figures(logs / iref / code / corner)
                if figures is None or any(name not in figures for name in SPREAD_FIGURES):
                    cells.append("no value")
                    missing.append(f"{corner}, {iref} uA, code {code}: {why if figures is None else 'a figure is missing'}")
                    continue
                cells.append(" / ".join(figures[name] for name in SPREAD_FIGURES))
                cases.append((float(figures["tank_amplitude_v"]), float(figures["vdg_peak_v"]), corner, iref, code))
            lines.append(f"| {corner} | {iref} uA | " + " | ".join(cells) + " |")
    if cases:
        low = min(cases)
        high = max(cases, key=lambda case: case[1])
        lines += ["", f"The lowest amplitude is {low[0]:.4g} V ({low[2]}, {low[3]} uA, code {low[4]}), against the "
                  f"tank amplitude's 0.6 V, and the highest drain-to-gate peak {high[1]:.4g} V ({high[2]}, {high[3]} uA, "
                  f"code {high[4]}), against 1.5 V."]
    if missing:
        lines += ["", "Runs that gave no value:", ""] + [f"- {item}" for item in missing]
    out.write_text("\n".join(lines).rstrip() + "\n")


def main():
    name, logs, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    if name == "spread":
        spread(logs, out)
        return
    spec = SETS[name]
    lines = [
        f"# {spec['title']}",
        "",
        f"This file is written by design/sim_report.py from the logs of `{spec['command']}`,",
        f"which runs `signoff sim {spec['config']} BENCH --corner CORNER --samples 0` for each",
        "bench and case below. " + spec["intro"],
        "",
        "The core is simulated from its extracted layout and the other blocks from their",
        "schematics. Each section copies what the run printed: its figures, and each row",
        "that the bench feeds, judged at that corner. A run that printed no row line, or a",
        "row missed or not measured, is shown as printed. signoff sim words a row \"on the",
        "schematic\" whenever any block is a schematic; the core's netlist in each run",
        "folder is its extraction (netlists/core.spice).",
        "",
        f"Written on {datetime.date.today().isoformat()}, {sources()}.",
        "",
        "| Case | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {group} | {words} |" for group, words in spec["groups"].items()]
    for group in spec["groups"]:
        lines += ["", f"## {group}", ""]
        folder = logs / group
        benches = sorted((path.stem for path in folder.glob("*.log")), key=lambda b: BENCH_ORDER.index(b) if b in BENCH_ORDER else 99)
        if not benches:
            lines += ["No log: no run of this case happened.", ""]
        for bench in benches:
            lines += [f"### {bench}", ""] + section(folder / f"{bench}.log", bench) + [""]
    out.write_text("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    main()
