#!/usr/bin/env python3
"""Write doc/crossings.md from the logs that `make crossings` leaves in build/crossings/."""

import datetime
import re
import sys
from pathlib import Path

CORNERS = ["ss_high_cold", "ff_low_hot", "ss_low_cold_fast_passives", "ff_high_cold_slow_passives"]
BENCHES = ["tank", "stability", "detector", "buffer", "oscillator", "macro"]
SETTINGS = {
    "ss_high_cold": "ss, 1.32 V, -40 C, res and cap wcs",
    "ff_low_hot": "ff, 1.08 V, 85 C, res and cap bcs",
    "ss_low_cold_fast_passives": "ss, 1.08 V, -40 C, res and cap bcs",
    "ff_high_cold_slow_passives": "ff, 1.32 V, -40 C, res and cap wcs",
}


def main():
    logs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/crossings.md")
    lines = [
        "# Crossings",
        "",
        "This file is written by design/crossings_report.py from the logs of",
        "`make -j4 crossings`, which runs `signoff sim design/crossings.toml BENCH",
        "--corner CORNER --samples 0` for each bench and corner below. The core is",
        "simulated from its extracted layout and the other blocks from their",
        "schematics. Each section copies what the run printed: its figures, and each",
        "row of the specification or of the project that the bench feeds, judged at",
        "that corner. A run that printed no row line, or a row missed or not",
        "measured, is shown as printed. signoff sim words a row \"on the schematic\"",
        "whenever any block is a schematic; the core's netlist in each run folder",
        "is its extraction (netlists/core.spice).",
        "",
        f"Written on {datetime.date.today().isoformat()}.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {SETTINGS[corner]} |" for corner in CORNERS]
    for corner in CORNERS:
        lines += ["", f"## {corner}", ""]
        for bench in BENCHES:
            path = logs / corner / f"{bench}.log"
            lines.append(f"### {bench}")
            lines.append("")
            if not path.exists():
                lines += ["No log: the run did not happen.", ""]
                continue
            text = [line.rstrip() for line in path.read_text().splitlines() if line.strip()]
            figures = [line for line in text if line.startswith(f"{bench} {corner}:")]
            rows = [re.sub(r" at \S+$", "", line) for line in text if line.startswith("row ")]
            others = [line for line in text if line not in figures and not line.startswith("row ")]
            lines.append("```")
            lines += figures or ["(no figures printed)"]
            lines += rows or ["(no row printed)"]
            lines += [line for line in others if not line.startswith("Not a sign-off")]
            lines.append("```")
            lines.append("")
    out.write_text("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    main()
