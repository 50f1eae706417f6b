import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402


def bench(tmp_path, body):
    source = tmp_path / "tiny_tb.sv"
    source.write_text(f"module tiny_tb;\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    return str(source)


def test_figure_line_is_relayed_as_printed():
    log = "note: 3 bursts\nfailures = 0\n"
    assert logic.figure_line(log, "failures") == "failures = 0"
    assert logic.figure_line("reset_unknowns = 12\n", "reset_unknowns") == "reset_unknowns = 12"


@pytest.mark.parametrize("log", [
    "",
    "note: failures did not print\n",
    "failures: 0\n",
    "failures = \n",
    "failures = none\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 3\n",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(logic.BenchError):
        logic.figure_line(log, "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.BenchError):
        logic.figure_line("reset_unknowns = 0\n", "failures")


def test_bench_run_relays_figure_and_notes(tmp_path):
    source = bench(tmp_path, '    $display("note: one check");\n    $display("failures = 2");')
    line, notes = logic.run_bench("tiny", source, "failures", tmp_path, sources=())
    assert line == "failures = 2"
    assert notes == ["note: one check"]


def test_bench_without_figure_fails(tmp_path):
    source = bench(tmp_path, '    $display("note: nothing judged");')
    with pytest.raises(logic.BenchError, match="no 'failures = N'"):
        logic.run_bench("tiny", source, "failures", tmp_path, sources=())


def test_bench_with_garbled_figure_fails(tmp_path):
    source = bench(tmp_path, '    $display("failures = x");')
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.run_bench("tiny", source, "failures", tmp_path, sources=())


def test_bench_that_does_not_compile_fails(tmp_path):
    source = bench(tmp_path, "    this is not verilog;")
    with pytest.raises(logic.BenchError, match="did not compile"):
        logic.run_bench("tiny", source, "failures", tmp_path, sources=())


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="did not compile"):
        logic.run_bench("tiny", str(tmp_path / "absent.sv"), "failures", tmp_path, sources=())


def test_bench_that_stops_with_fatal_fails(tmp_path):
    source = bench(tmp_path, '    $display("failures = 0");\n    $fatal(1, "broken");')
    with pytest.raises(logic.BenchError):
        logic.run_bench("tiny", source, "failures", tmp_path, sources=())


def test_command_exits_non_zero_when_a_bench_breaks(tmp_path):
    broken = tmp_path / "root"
    (broken / "benches").mkdir(parents=True)
    (broken / "benches" / "logic.py").write_text((ROOT / "benches" / "logic.py").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"))
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=broken, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
