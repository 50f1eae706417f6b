"""ngspice runs of the command benches, on the sign-off tool's header and netlist."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
QUALIFIER = ROOT / "build" / "qualifier.vvp"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_2")


class BenchError(RuntimeError):
    pass


def spiceinit(folder, extra_osdi=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # xtrtol: the qualifier's XSPICE bridges would cut trtol to 1 for the whole circuit (signoff/wakeclk.toml)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set xtrtol=7"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in extra_osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_folder(extra_osdi=()):
    """The run folder that signoff gives a command bench, with its .spiceinit, the kit cells it places and the qualifier."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, extra_osdi)
    stdcells(folder)
    # ngspice lowercases the deck's sim_args, so the cosimulated qualifier is
    # copied in and named without a path, which a clone's folder may not allow
    if not QUALIFIER.exists():
        raise BenchError(f"{QUALIFIER} is missing (make logic)")
    shutil.copyfile(QUALIFIER, folder / QUALIFIER_COPY)
    return folder


def bench_module(name):
    """A bench script of benches/ as a module, for the benches that share another's runs and for the tests."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(folder, bench, name, body, conditions=""):
    """Run one deck on the sign-off header and netlist; conditions follow the header and win over it."""
    folder = Path(folder)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = f"wakeclk {bench} bench, {name}\n.include {header}\n{conditions}\n.include {netlist}\n{body}\n.end\n"
    deck = deck.replace("\n.endc", "\nquit\n.endc")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise BenchError(f"ngspice failed in {name}, see {folder / (name + '.log')}")
    if re.search(r"unable to open input file", output, re.I):
        raise BenchError(f"the cosimulated qualifier did not load in {name}, see {folder / (name + '.log')}")
    return result.stdout


def stdcells(folder):
    """stdcells.spice: the kit cells that the top level and the bench place and the blocks do not already bring."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    text = library.read_text()
    blocks = []
    for name in STDCELLS:
        if f".subckt {name} " in netlist:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{name} is not in {library}")
        blocks.append(match.group(0))
    (Path(folder) / "stdcells.spice").write_text("* kit cells placed by the bench\n" + "\n".join(blocks) + "\n")


def printed(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"no value of {name} was printed")
        values[name] = float(match.group(1))
    return values


def off_corner(vdd=None, temp=None):
    """Lines that move a run off its corner's supply or temperature, keeping the corner's process."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


# The qualifier holds clk_en and READY low until it has counted ckdiv, which
# never runs while the loop is broken. Runs with several analyses take this
# lookup table of its reset outputs in place of the RTL, because the
# cosimulated Icarus run can't be restarted for a second analysis.
QUALIFIER_HELD = ('.model qualifier_logic d_genlut (rise_delay=[20p 20p] fall_delay=[20p 20p] '
                  'input_load=[1f 1f 1f] table_values="0000000000000000")')
QUALIFIER_COPY = "qualifier.vvp"
QUALIFIER_COSIM = f'.model qualifier_logic d_cosim simulation="ivlng" sim_args=["./{QUALIFIER_COPY}"] delay=200p'


def macro(en_source, gates=("gp", "gn"), code="{trim_code}", tank_gates=None, extra="", logic=QUALIFIER_COSIM):
    """The macro as the benches drive and load it, from wakeclk.spice, and the probe prefix of its nets.

    With tank_gates other than gates the loop is broken: the pair and the
    buffers sit on gates, the tank's gate windings and the bank on tank_gates.
    """
    tank_gates = gates if tank_gates is None else tank_gates
    if tank_gates == gates:
        dut = "xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk"
        prefix = "xdut.xmacro"
    else:
        dut = (f"xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 "
               f"{gates[0]} {gates[1]} {tank_gates[0]} {tank_gates[1]} wakeclk_open")
        prefix = "xdut"
    # parts.spice sets iref to 50 uA after the header, so a row's own value goes after it
    iref = f".param iref = {os.environ['SIGNOFF_IREF']}" if "SIGNOFF_IREF" in os.environ else ""
    return f"""
.include stdcells.spice
.include {ROOT}/benches/parts.spice
{iref}
.include {ROOT}/circuits/wakeclk.spice
{logic}
.param trim_code = 32
vdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}
xiref iref iref_source current={{iref}}
{en_source}
xen en en_ramp vload 0 sg13g2_buf_1
{dut}
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load
{extra}
""", prefix
