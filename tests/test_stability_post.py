import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from stability_post import VB_TERMINATIONS  # noqa: E402

FREQUENCY = np.logspace(8, np.log10(30e9), 400)


def loop(peak, crossing_hz):
    """A loop gain of magnitude peak whose phase passes zero at crossing_hz."""
    return peak * np.exp(1j * np.log(FREQUENCY / crossing_hz))


def write_run(folder, mode, tag, gain):
    # T_v = T_i = T gives L = (T + 1) / 2 at the break
    transfer = 2 * gain - 1
    into_core = 1 / (1 - transfer)
    voltage = ["frequency v(gpt) v(gpt) v(gp) v(gp)"]
    current = ["frequency i(vinjp) i(vinjp)"]
    for f, t, c in zip(FREQUENCY, transfer, into_core):
        voltage.append(f"{f:.8e} {t.real:.10e} {t.imag:.10e} 1 0")
        current.append(f"{f:.8e} {-c.real:.10e} {-c.imag:.10e}")
    (folder / f"{mode}_voltage{tag}.dat").write_text("\n".join(voltage) + "\n")
    (folder / f"{mode}_current{tag}.dat").write_text("\n".join(current) + "\n")


def write_bench(folder, peaks):
    for tag, peak in zip(VB_TERMINATIONS, peaks):
        write_run(folder, "cm", f"_{tag}", loop(peak, 5e9))
    write_run(folder, "dm", "", loop(2.7, 1e9))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stability_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_deck_sweeps_the_same_terminations():
    deck = (ROOT / "benches" / "stability.sp").read_text()
    sweep = re.search(r"^foreach cv (.+)$", deck, re.MULTILINE)
    assert sweep is not None
    assert tuple(sweep.group(1).split()) == VB_TERMINATIONS


@pytest.mark.parametrize("order", [1, -1])
def test_worst_termination_is_kept(tmp_path, order):
    peaks = np.linspace(0.05, 0.4, len(VB_TERMINATIONS))[::order]
    write_bench(tmp_path, peaks)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cm_loop_gain"] == pytest.approx(0.4, rel=1e-3)
    assert values["cm_crossing_ghz"] == pytest.approx(5.0, rel=1e-2)
    assert values["dm_loop_gain"] == pytest.approx(2.7, rel=1e-3)
    assert values["dm_crossing_ghz"] == pytest.approx(1.0, rel=1e-2)
    worst = VB_TERMINATIONS[int(np.argmax(peaks))]
    assert f"the worst common-mode case has {worst}F at VB" in result.stdout


def test_missing_termination_fails(tmp_path):
    write_bench(tmp_path, [0.1] * len(VB_TERMINATIONS))
    (tmp_path / f"cm_current_{VB_TERMINATIONS[3]}.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cm_loop_gain" not in result.stdout


def test_garbled_run_fails(tmp_path):
    write_bench(tmp_path, [0.1] * len(VB_TERMINATIONS))
    path = tmp_path / f"cm_voltage_{VB_TERMINATIONS[0]}.dat"
    path.write_text(path.read_text().replace("1 0\n", "1 x\n", 1))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cm_loop_gain" not in result.stdout
