import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402


def fake_ngspice(monkeypatch, stdout, returncode=0):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_clean_run_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Note: run starting\nngspice-45 done\n")
    assert "done" in ngspice.simulate(tmp_path, "trim_wake", "wake", "* body\n")


def test_qualifier_that_did_not_load_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "/tmp/tmp.abc/build/qualifier.vvp: Unable to open input file.\nngspice-45 done\n")
    with pytest.raises(ngspice.BenchError, match="qualifier did not load"):
        ngspice.simulate(tmp_path, "trim_wake", "wake", "* body\n")


def test_cosimulation_names_the_copy_without_a_path():
    assert 'sim_args=["./qualifier.vvp"]' in ngspice.QUALIFIER_COSIM


def test_bench_folder_copies_the_qualifier(monkeypatch, tmp_path):
    built = tmp_path / "qualifier.vvp"
    built.write_text("#! vvp\n")
    monkeypatch.setattr(ngspice, "QUALIFIER", built)
    monkeypatch.setattr(ngspice, "stdcells", lambda folder: None)
    run = tmp_path / "Run.Folder"
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    ngspice.bench_folder()
    assert (run / "qualifier.vvp").read_text() == "#! vvp\n"


def test_bench_folder_without_the_qualifier_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "QUALIFIER", tmp_path / "missing.vvp")
    monkeypatch.setattr(ngspice, "stdcells", lambda folder: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(ngspice.BenchError, match="make logic"):
        ngspice.bench_folder()
