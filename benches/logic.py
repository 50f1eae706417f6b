#!/usr/bin/env python3
"""Qualifier logic bench: the self-checking bench and the reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/qualifier.sv", "rtl/qualifier_cosim.sv")
BENCHES = (
    ("qualifier_tb", "tb/qualifier_tb.sv", "failures"),
    ("qualifier_reset", "tb/qualifier_reset.sv", "reset_unknowns"),
)


class BenchError(RuntimeError):
    pass


def figure_line(log, figure):
    """The one line 'figure = N' of a bench's log, N a whole number."""
    named = [line.strip() for line in log.splitlines() if line.split("=")[0].strip() == figure]
    if not named:
        raise BenchError(f"no '{figure} = N' line in the log")
    if len(named) > 1:
        raise BenchError(f"{len(named)} lines give {figure}")
    if not re.fullmatch(rf"{re.escape(figure)} = \d+", named[0]):
        raise BenchError(f"unreadable figure line '{named[0]}'")
    return named[0]


def run_bench(name, source, figure, folder, sources=RTL):
    """Compiles and runs one bench, and returns its figure line and its notes."""
    program = Path(folder) / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), source, *sources],
        cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with code {ran.returncode}:\n{log}")
    errors = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL"))]
    if errors:
        raise BenchError(f"{name} reported errors:\n" + "\n".join(errors))

    notes = [line for line in log.splitlines() if line.startswith("note:")]
    return figure_line(log, figure), notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for name, source, figure in BENCHES:
        try:
            line, notes = run_bench(name, source, figure, folder)
        except BenchError as error:
            print(f"note: {name} failed, see its log in {folder}")
            print(error, file=sys.stderr)
            return 1
        for note in notes:
            print(note)
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
