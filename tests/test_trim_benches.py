import re
from pathlib import Path

import numpy as np
import pytest

from measure import ngspice
from measure.ngspice import BenchError
from measure.spice_data import DataError
from measure.waveform import MeasureError
from model.netlist import devices

import test_stability_post as stability_runs

ROOT = Path(__file__).resolve().parent.parent


trim_curve = ngspice.bench_module("trim_curve")
trim_search = ngspice.bench_module("trim_search")

GRID = np.arange(0.7e9, 1.5e9 + 1, 1e6)
STEP = 5e-12


def tank_loop(frequency, f0, gain=2.8, quality=15.0):
    """Loop gain of a parallel RLC tank, in phase at f0."""
    return gain / (1 + 1j * quality * (frequency / f0 - f0 / frequency))


# resonance from the loop gain

def test_resonance_between_grid_points():
    f0 = 0.9173456e9
    assert trim_curve.resonance(GRID, tank_loop(GRID, f0)) == pytest.approx(f0, rel=2e-6)


def test_inverted_loop_has_no_resonance():
    with pytest.raises(MeasureError):
        trim_curve.resonance(GRID, -tank_loop(GRID, 1e9))


def test_resonance_outside_the_band_fails():
    with pytest.raises(MeasureError):
        trim_curve.resonance(GRID, tank_loop(GRID, 1.7e9, quality=40.0))


@pytest.mark.parametrize("gains", [(1.5, 3.0), (3.0, 1.5)])
def test_resonance_takes_the_larger_crossing(gains):
    gain = tank_loop(GRID, 0.8e9, gains[0], 40.0) + tank_loop(GRID, 1.3e9, gains[1], 40.0)
    expected = 0.8e9 if gains[0] > gains[1] else 1.3e9
    assert trim_curve.resonance(GRID, gain) == pytest.approx(expected, rel=3e-3)


def test_resonance_of_unequal_arrays_fails():
    with pytest.raises(MeasureError):
        trim_curve.resonance(GRID[:-1], tank_loop(GRID, 1e9))


def test_bit_ratios_recover_the_capacitance():
    ratios = np.array([0.004, 0.008, 0.016, 0.032, 0.064, 0.128])
    f_bits = 1.05e9 / np.sqrt(1 + ratios)
    assert trim_curve.bit_ratios(1.05e9, f_bits) == pytest.approx(ratios, rel=1e-9)


# decks

def test_loop_deck_sets_each_code_before_its_sweeps():
    deck = trim_curve.loop_deck([0, 4, 32])
    assert "vinjn gn gnt dc 0 ac 1 180" in deck
    codes = [int(code) for code in re.findall(r"^alterparam trim_code = (\d+)\nreset$", deck, re.M)]
    assert codes == [0, 4, 32]
    blocks = deck.split("alterparam")[1:]
    for code, block in zip(codes, blocks):
        assert block.count("ac lin 801 7e+08 1.5e+09") == 2
        assert f"wrdata code{code}/loop_voltage.dat v(gpt) v(gp) v(xdut.dp)" in block
        assert f"wrdata code{code}/loop_current.dat i(vinjp)" in block


def test_stability_deck_at_a_code():
    text = (ROOT / "benches" / "stability.sp").read_text()
    body = trim_curve.stability_deck(text, 63, root=Path("/project"))
    assert re.search(r"^\.param trim_code = 63$", body, re.M)
    assert not re.search(r"trim_code = 32", body)
    assert ".include /project/benches/parts.spice" in body
    assert ".include /project/circuits/wakeclk.spice" in body
    assert "$ROOT" not in body
    assert body.startswith(".include stdcells.spice\n")
    assert text.splitlines()[0] not in body
    assert not re.search(r"^\.end\s*$", body, re.M)
    assert "foreach cv" in body


def test_stability_deck_paths_and_root():
    text = "title\n.include 'parts.spice'\n.lib /kit/models.lib tt\n.param trim_code = 32\nx $ROOT/a\n.end\n"
    body = trim_curve.stability_deck(text, 5, root=Path("/project"))
    assert ".include '/project/parts.spice'" in body
    assert ".lib /kit/models.lib tt" in body
    assert "x /project/a" in body


@pytest.mark.parametrize("text", [
    "title\n.param trim_code = 31\n.end\n",
    "title\n.param trim_code = 32\n.param trim_code = 32\n.end\n",
    "title\n* .param trim_code = 32\n.end\n",
    "title\n.param trim_code = 32\n",
    "",
])
def test_stability_deck_without_its_code_line_or_end_fails(text):
    with pytest.raises(BenchError):
        trim_curve.stability_deck(text, 0)


# common-mode runs at a code end

def write_run(folder, tag, peak, crossing_hz=5e9):
    """A common-mode run of the stability deck with one VB termination, as the stability bench's tests write it."""
    stability_runs.write_run(folder, "cm", f"_{tag}", stability_runs.loop(peak, crossing_hz))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_common_mode_in_either_order(tmp_path, order):
    tags = trim_curve.stability_post.VB_TERMINATIONS
    peaks = np.linspace(0.05, 0.4, len(tags))[::order]
    for tag, peak in zip(tags, peaks):
        write_run(tmp_path, tag, peak)
    gain, frequency, tag = trim_curve.worst_common_mode(tmp_path)
    assert gain == pytest.approx(0.4, rel=1e-3)
    assert frequency == pytest.approx(5e9, rel=1e-2)
    assert tag == tags[int(np.argmax(peaks))]


def test_worst_common_mode_with_a_run_missing_fails(tmp_path):
    tags = trim_curve.stability_post.VB_TERMINATIONS
    for tag in tags:
        write_run(tmp_path, tag, 0.1)
    (tmp_path / f"cm_voltage_{tags[-1]}.dat").unlink()
    with pytest.raises(DataError):
        trim_curve.worst_common_mode(tmp_path)


# steady tank of a transient

def kicked(frequency, amplitude, stop=90e-9, kick=20e-9):
    """Bias noise at another frequency before the kick, then a sine of the given frequency and peak."""
    time = np.arange(0, stop, STEP)
    early = 1e-3 * np.sin(2 * np.pi * 0.37e9 * time)
    tank = np.where(time < kick, early, amplitude * np.sin(2 * np.pi * frequency * (time - kick)))
    return time, tank


def test_steady_frequency_and_amplitude():
    time, tank = kicked(1.0123e9, 0.7)
    frequency, amplitude = trim_search.steady(time, tank, 20e-9)
    assert frequency == pytest.approx(1.0123e9, rel=1e-6)
    assert amplitude == pytest.approx(0.7, rel=1e-3)


def test_steady_takes_the_last_cycles():
    time = np.arange(0, 90e-9, STEP)
    chirp = np.where(time < 60e-9, 0.95e9 * time, 0.95e9 * 60e-9 + 1.0e9 * (time - 60e-9))
    tank = np.where(time < 60e-9, 0.3, 0.6) * np.sin(2 * np.pi * chirp)
    frequency, amplitude = trim_search.steady(time, tank, 20e-9)
    assert frequency == pytest.approx(1.0e9, rel=1e-6)
    assert amplitude == pytest.approx(0.6, rel=1e-3)


def test_steady_counts_only_cycles_after_the_kick():
    time, tank = kicked(1e9, 0.7, stop=40e-9)
    with pytest.raises(MeasureError):
        trim_search.steady(time, tank, 20e-9)


def test_steady_of_a_quiet_tank_fails():
    time = np.arange(0, 90e-9, STEP)
    with pytest.raises(MeasureError):
        trim_search.steady(time, np.zeros_like(time), 20e-9)


def test_steady_of_unequal_arrays_fails():
    time, tank = kicked(1e9, 0.7)
    with pytest.raises(MeasureError):
        trim_search.steady(time, tank[:-5], 20e-9)


# search plumbing

def test_transients_run_once_a_code_and_give_ghz(monkeypatch, tmp_path):
    runs = []

    def fake(folder, name, code, conditions="", stop=None):
        runs.append((name, code, conditions))
        return 1.02e9 - code * 1e6, 0.7

    monkeypatch.setattr(trim_search, "transient", fake)
    transients = trim_search.Transients(tmp_path, ".temp 27")
    assert transients(10) == pytest.approx(1.01)
    assert transients(11) == pytest.approx(1.009)
    assert transients(10) == pytest.approx(1.01)
    assert runs == [("code10", 10, ".temp 27"), ("code11", 11, ".temp 27")]


@pytest.mark.parametrize("vdd, temp, same", [
    ("1.2", "27", True), ("1.20", "27.0", True), ("1.08", "-40", False), ("1.2", "-40", False), ("1.32", "27", False),
])
def test_trim_conditions(vdd, temp, same):
    assert trim_search.at_trim_conditions(vdd, temp) is same


# the benches' code source, run in ngspice



def pin_levels(folder, code):
    import os
    import shutil
    import subprocess

    assert shutil.which("ngspice"), "ngspice is not installed"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = kit.parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {kit / 'osdi' / 'psp103.osdi'}\n")
    (folder / "deck.sp").write_text(f"""trim source at code {code}
.lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt
.include {library}
.include {ROOT / 'benches' / 'parts.spice'}
vload vload 0 1.2
xsource t5 t4 t3 t2 t1 t0 vload 0 trim_source code={code}
.control
op
print v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    levels = re.findall(r"^v\(t(\d)\)\s*=\s*(\S+)", result.stdout, re.M)
    assert len(levels) == 6, result.stdout + result.stderr
    return {int(pin): float(value) for pin, value in levels}


@pytest.mark.parametrize("code", [0, 1, 21, 32, 33, 42, 63])
def test_trim_source_drives_each_pin_from_its_bit(tmp_path, code):
    levels = pin_levels(tmp_path, code)
    for pin in range(6):
        expected = 1.2 if code >> pin & 1 else 0.0
        assert levels[pin] == pytest.approx(expected, abs=0.01), f"trim{pin} at code {code}"


# the kept code from EN

trim_wake = ngspice.bench_module("trim_wake")


def wake_data(frequency, ready_at=120e-9, stop=340e-9, vdd=1.2):
    time = np.arange(0, stop, STEP)
    ready = np.where(time > ready_at, vdd, 0.0)
    return {"time": time, "ready": ready, "tank": np.sin(2 * np.pi * frequency * time)}


@pytest.mark.parametrize("code, off", [(0, 12), (32, 10), (63, 0), (14, 6)])
def test_off_sections_follow_the_code(code, off):
    sections = trim_wake.off_sections(code)
    assert len(sections) == off
    assert all(not (code >> int(section[2])) & 1 for section in sections)


def test_frequency_after_ready():
    frequency, ready = trim_wake.after_ready(wake_data(0.9987e9), 1.2, "wake.dat")
    assert frequency == pytest.approx(0.9987e9, rel=2e-5)
    assert ready == pytest.approx(120e-9, abs=STEP)


def test_frequency_counts_only_the_window_after_ready():
    data = wake_data(1.0e9)
    late = data["time"] > 120e-9
    data["tank"] = np.where(late, np.sin(2 * np.pi * 1.002e9 * data["time"]), np.sin(2 * np.pi * 0.9e9 * data["time"]))
    frequency, _ = trim_wake.after_ready(data, 1.2, "wake.dat")
    assert frequency == pytest.approx(1.002e9, rel=2e-5)


def test_ready_never_rising_fails():
    data = wake_data(1.0e9)
    data["ready"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        trim_wake.after_ready(data, 1.2, "wake.dat")


def test_run_ending_inside_the_window_fails():
    with pytest.raises(MeasureError):
        trim_wake.after_ready(wake_data(1.0e9, stop=250e-9), 1.2, "wake.dat")


def test_missing_tank_fails():
    data = wake_data(1.0e9)
    del data["tank"]
    with pytest.raises(DataError):
        trim_wake.after_ready(data, 1.2, "wake.dat")


def test_oscillator_deck_writes_every_terminal_of_the_bank():
    post = ngspice.bench_module("post")
    switches = devices((ROOT / "circuits" / "trim.spice").read_text(), ROOT, "trim", "xdut.xmacro.xtrim", post.BANK_NETS)
    needed = {net for _, nets in switches for net in nets if net != "0"}
    deck = (ROOT / "benches" / "oscillator.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata oscillator_bank.dat"))
    written = set(re.findall(r"v\(([^)]+)\)", line))
    assert needed <= written, sorted(needed - written)
