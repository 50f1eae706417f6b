import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import extract  # noqa: E402

MAGIC_OUTPUT = """* NGSPICE file created from core.ext - technology: ihp-sg13g2

.subckt core gp dp vss
X0 tail gp dp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u M=22
X1 a_10_20# body# vss rppd l=4u w=1u
X2 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u M=2
C0 dp vss 1.5f
C1 a_5_5# vss 0.1f
C2 tail a_5_5# 0.2f
.ends
"""


def test_ports_follow_the_schematic():
    text = extract.reorder(MAGIC_OUTPUT, "core", ["dp", "gp", "vss"])
    assert ".subckt core dp gp vss" in text
    text = extract.reorder(MAGIC_OUTPUT, "core", ["vss", "dp", "gp"])
    assert ".subckt core vss dp gp" in text


def test_port_sets_that_differ_fail():
    with pytest.raises(extract.ExtractError, match="differ"):
        extract.reorder(MAGIC_OUTPUT, "core", ["dp", "gp", "vdd"])


def test_missing_subcircuit_fails():
    with pytest.raises(extract.ExtractError, match="0 .subckt core"):
        extract.reorder(MAGIC_OUTPUT.replace(".subckt core", ".subckt pair"), "core", ["dp", "gp", "vss"])
    with pytest.raises(extract.ExtractError, match="no .ends"):
        extract.reorder(MAGIC_OUTPUT.replace(".ends", ""), "core", ["dp", "gp", "vss"])


def test_schematic_ports_are_read():
    assert extract.schematic_ports(".subckt pair a b\n.ends\n.subckt core dp gp vss\n.ends\n", "core") == ["dp", "gp", "vss"]
    with pytest.raises(extract.ExtractError):
        extract.schematic_ports(".subckt pair a b\n.ends\n", "core")


def test_only_mos_get_post_layout():
    text = extract.post_layout(MAGIC_OUTPUT)
    assert "M=22 pre_layout=0" in text
    assert "rppd l=4u w=1u\n" in text
    assert text.count("pre_layout=0") == 2


def test_nets_reached_by_capacitors_alone_are_tied():
    assert extract.floating(MAGIC_OUTPUT, "core") == ["a_5_5#"]
    tied = extract.tie(MAGIC_OUTPUT, ["a_5_5#"], "vss")
    lines = tied.splitlines()
    assert lines[lines.index(".ends") - 1] == "Rfloat0 a_5_5# vss 1e15"


def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="missing"):
        extract.extract(tmp_path / "none.gds", "core", ROOT / "circuits" / "core.spice", tmp_path / "core.spice")


def test_shorted_dummies_are_dropped():
    text = extract.without_shorted(MAGIC_OUTPUT)
    assert "X2 " not in text
    assert "X0 " in text and "X1 " in text


def test_continued_lines_are_joined():
    text = extract.joined(".subckt core gp dp\n+ vss\nX0 a b\n+ c d sg13_lv_nmos w=1u\n.ends\n")
    assert ".subckt core gp dp vss\n" in text
    assert "X0 a b c d sg13_lv_nmos w=1u\n" in text
    assert extract.reorder(text, "core", ["vss", "gp", "dp"]).startswith(".subckt core vss gp dp")
