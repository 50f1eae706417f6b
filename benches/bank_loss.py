#!/usr/bin/env python3
"""The trim bank's share of the tank's loss at resonance, by part, from an AC run of the tank with its bank."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import ngspice  # noqa: E402
from measure.ngspice import BenchError  # noqa: E402
from measure.spice_data import DataError, read_wrdata, vector  # noqa: E402
from model.netlist import NetlistError, subcircuits  # noqa: E402

BAND_HZ = (0.7e9, 1.4e9)
BAND_POINTS = 1401
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}


def tank_circuit():
    """The tank bench's circuit, without its title and analyses: the bank at code 32 with EN high, 1 A into dp and out of dn."""
    text = (ROOT / "benches" / "tank.sp").read_text()
    if ".control" not in text:
        raise BenchError("benches/tank.sp has no .control block")
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    return body.replace(".include benches/", f".include {ROOT}/benches/")


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def resolve(value, scope):
    """A parameter's value, with {name} looked up in the enclosing instance's parameters."""
    match = re.fullmatch(r"\{(\w+)\}", value)
    if match:
        if match.group(1) not in scope:
            raise NetlistError(f"parameter {match.group(1)} is not set")
        return scope[match.group(1)]
    return value


def bank_devices(netlist_text, folder):
    """(path, model, [nets], {parameter: value}) of every kit device under xtrim, nets as ngspice names them."""
    cells = subcircuits(netlist_text, folder)
    if "trim" not in cells:
        raise NetlistError("no .subckt trim in the netlist")
    heads = {}
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            heads[words[1]] = parameters(words[2:])
    bank_ports = cells["trim"][0]
    outside = dict(zip(bank_ports, ["dp", "dn", "gp", "gn", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                                    "vdd", "vdd", "0"]))
    found = []

    def walk(cell, path, nets, scope):
        for words in cells[cell][1]:
            positional = [word for word in words[1:] if "=" not in word]
            model, nodes = positional[-1], positional[:-1]
            local = [nets.get(node, f"{path}.{node}") for node in nodes]
            given = {name: resolve(value, scope) for name, value in parameters(words[1:]).items()}
            if model in TERMINALS:
                found.append((f"{path}.{words[0]}", model, local, given))
            elif model in cells:
                inner = dict(heads.get(model, {}))
                inner.update(given)
                walk(model, f"{path}.{words[0]}", dict(zip(cells[model][0], local)), inner)

    walk("trim", "xtrim", outside, heads.get("trim", {}))
    if not found:
        raise NetlistError("no kit device in the bank")
    return found


def part_of(path, nets, dc, vdd):
    """The group a bank device's loss is counted in."""
    name = path.split(".")[-1]
    if ".xd" in path or ".xg" in path:
        if name.startswith(("xsv", "xsp")):
            return "switches_on" if dc[nets[1]] > vdd / 2 else "switches_off"
        if name.startswith(("xrv", "xra")):
            return "bias_resistors"
        if name.startswith(("xpv", "xpa")):
            return "precharge_switches"
        if name.startswith(("xcv", "xcp")):
            return "capacitors"
    return "drive"


def characterisation(devices, dc):
    """A deck that holds a copy of every device at its operating point and excites one terminal at a time."""
    lines, columns = [], []
    for k, (path, model, nets, given) in enumerate(devices):
        size = " ".join(f"{name}={value}" for name, value in given.items())
        for excited in [t for t, net in enumerate(nets) if net != "0"]:
            names = []
            for t, net in enumerate(nets):
                node = f"c{k}_{excited}_{t}"
                ac = " ac 1" if t == excited else ""
                lines.append(f"vc{k}_{excited}_{t} {node} 0 dc {dc.get(net, 0.0):.6g}{ac}")
                names.append(node)
            lines.append(f"xc{k}_{excited} {' '.join(names)} {model} {size}")
            columns.append((k, excited, [f"vc{k}_{excited}_{t}" for t in range(len(nets))]))
    return "\n".join(lines), columns


def dissipated(voltage, admittance):
    """Mean power into a device with terminal phasors voltage and admittance matrix (currents into its terminals)."""
    voltage = np.asarray(voltage, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (voltage.size, voltage.size):
        raise ValueError(f"an admittance of shape {admittance.shape} for {voltage.size} terminals")
    return 0.5 * float(np.real(np.conj(voltage) @ admittance @ voltage))


def main():
    try:
        folder = ngspice.bench_folder()
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        devices = bank_devices(netlist.read_text(), netlist.parent)
        nets = sorted({net for _, _, terminals, _ in devices for net in terminals if net != "0"} | {"dp", "dn"})
        probes = " ".join(f"v({net})" for net in nets)

        # resonance, then the operating point and the AC voltages there
        ngspice.simulate(folder, "bank_loss", "sweep", tank_circuit() + f"""
.control
set wr_singlescale
set wr_vecnames
ac lin {BAND_POINTS} {BAND_HZ[0]} {BAND_HZ[1]}
let zdrain = mag(v(dp) - v(dn))
wrdata sweep.dat zdrain
.endc
""")
        sweep = read_wrdata(folder / "sweep.dat")
        frequency = np.real(vector(sweep, "frequency"))
        peak = int(np.argmax(np.real(vector(sweep, "zdrain"))))
        f0 = float(frequency[peak])
        ngspice.simulate(folder, "bank_loss", "point", tank_circuit() + f"""
.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat {probes}
ac lin 1 {f0} {f0}
wrdata point.dat {probes}
.endc
""")
        op = read_wrdata(folder / "op.dat")
        point = read_wrdata(folder / "point.dat")
        dc = {net: float(np.real(vector(op, f"v({net})"))[0]) for net in nets}
        dc["vdd"] = vdd
        ac = {net: complex(vector(point, f"v({net})")[0]) for net in nets}
        ac["0"] = 0j

        # each device's admittance at its operating point, a column a run
        body, columns = characterisation(devices, dc)
        currents = " ".join(f"i({source})" for _, _, sources in columns for source in sources)
        ngspice.simulate(folder, "bank_loss", "devices", f"{body}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                         f"ac lin 1 {f0} {f0}\nwrdata devices.dat {currents}\n.endc\n")
        table = read_wrdata(folder / "devices.dat")
    except (BenchError, DataError, NetlistError, KeyError, ValueError) as failure:
        sys.exit(f"bank_loss: {failure}")

    admittance = {}
    for k, excited, sources in columns:
        # current into each terminal for 1 V on the excited one
        admittance.setdefault(k, {})[excited] = [-complex(table[f"i({source})"][0]) for source in sources]

    loss = {}
    for k, (path, model, terminals, given) in enumerate(devices):
        if k not in admittance:
            continue
        moving = sorted(admittance[k])
        voltage = np.array([ac[terminals[t]] for t in moving])
        y = np.array([[admittance[k][e][t] for e in moving] for t in moving])
        power = dissipated(voltage, y)
        group = part_of(path, terminals, dc, vdd)
        loss[group] = loss.get(group, 0.0) + power

    # 1 A into dp and out of dn, so the power put in is half the real part of the drains' difference
    total = 0.5 * float(np.real(ac["dp"] - ac["dn"]))
    bank = sum(loss.values())
    if not 0 < bank < total:
        sys.exit(f"bank_loss: the bank's parts dissipate {bank:.4g} W of the {total:.4g} W put in")
    zdrain = abs(ac["dp"])
    print(f"note: resonance {f0 / 1e9:.5g} GHz, {len(devices)} bank devices; "
          "zdrain_without_X_ohm is the drain impedance with part X lossless")
    print(f"zdrain_ohm = {zdrain:.5g}")
    for group in ("switches_on", "switches_off", "bias_resistors", "precharge_switches", "capacitors", "drive"):
        share = loss.get(group, 0.0) / total
        print(f"loss_{group}_pct = {100 * share:.4g}")
        print(f"zdrain_without_{group}_ohm = {zdrain / (1 - share):.5g}")
    print(f"loss_bank_pct = {100 * bank / total:.4g}")
    print(f"zdrain_without_bank_ohm = {zdrain / (1 - bank / total):.5g}")

if __name__ == "__main__":
    main()
