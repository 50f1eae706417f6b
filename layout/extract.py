"""Extract a drawn cell for simulation, with parallel fingers merged into one device each."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

# Magic's own extraction, as for LVS, except that ext2spice merges fingers with
# the same terminals and size into one instance with M set. The kit's models
# take M as a multiplier of the whole device, its mismatch included, and a
# whole-macro step spends most of its time in device evaluation: the core's 134
# fingers become 11 devices once the end dummies are dropped. Wiring is
# capacitance only, so parallel fingers share their nets exactly and the merge
# changes no node of the circuit.
SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "no cell {cell} in {gds}" }}
load "{cell}"
select top cell
expand
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
extract all
ext2spice -o "{netlist}"
puts "EXTRACTED"
quit -noprompt
"""


class ExtractError(Exception):
    pass


def schematic_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"no .subckt {cell} in the schematic")


def joined(text):
    """The netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def reorder(text, cell, ports):
    """The extracted subcircuit with its ports in the schematic's order."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise ExtractError(f"{len(heads)} .subckt {cell} lines in the extraction")
    extracted = lines[heads[0]].split()[2:]
    if sorted(extracted) != sorted(ports):
        raise ExtractError(f"extracted ports {' '.join(extracted)} differ from the schematic's {' '.join(ports)}")
    lines[heads[0]] = " ".join([".subckt", cell] + ports)
    if not any(line.startswith(".ends") for line in lines[heads[0]:]):
        raise ExtractError(f"no .ends after .subckt {cell}")
    return "\n".join(lines) + "\n"


def post_layout(text):
    """pre_layout=0 on every MOS, because the kit's models otherwise add their own estimate of the wiring's gate overlap."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith(("sg13_lv_", "sg13_hv_")):
            line += " pre_layout=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def without_shorted(text):
    """The netlist less devices whose terminals are all one net, such as the rows' end dummies, which do nothing."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if nodes and len(set(nodes)) == 1:
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def floating(text, cell):
    """Nets that only capacitors reach, such as the poly under a resistor's salicide block."""
    ports, reached, capacitors = set(), set(), set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", cell]:
            ports.update(words[2:])
        elif words[0][0] in "Cc":
            capacitors.update(words[1:3])
        elif words[0][0] in "XxRrMm":
            reached.update(word for word in words[1:-1] if "=" not in word)
    return sorted(capacitors - reached - ports)


def tie(text, nets, ground):
    """A 1e15 ohm resistor from each net to ground, so that the operating point has a solution."""
    ties = [f"Rfloat{k} {net} {ground} 1e15" for k, net in enumerate(nets)]
    lines = text.splitlines()
    end = max(k for k, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:end] + ties + lines[end:]) + "\n"


def extract(gds, cell, schematic, out):
    if not Path(gds).exists():
        raise ExtractError(f"{gds} is missing")
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not installed")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.exists():
        raise ExtractError(f"{rc} is missing")
    ports = schematic_ports(Path(schematic).read_text(), cell)

    work = Path(out).parent / cell
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    raw = work / f"{cell}.spice"
    script = work / "extract.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, netlist=raw.name))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                         cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (work / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "EXTRACTED" not in run.stdout or not raw.exists():
        raise ExtractError(f"magic failed on {gds}; see {work / 'extract.log'}")

    netlist = post_layout(without_shorted(reorder(joined(raw.read_text()), cell, ports)))
    netlist = tie(netlist, floating(netlist, cell), "vss" if "vss" in ports else "0")
    Path(out).write_text(f"* {cell} extracted from {gds} by layout/extract.py (generated)\n" + netlist)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        extract(args.gds, args.cell, args.schematic, args.out)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"extract: {error}")


if __name__ == "__main__":
    main()
