import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

bank_loss = ngspice.bench_module("bank_loss")

BANK = """
.subckt trim dp dn gp gn trim5 trim4 trim3 trim2 trim1 trim0 en vdd vss
xd0 dp dn tb0 mid0 vss section cv=3u sv=12u
xg0 gp gn tb0 mid0 vss section cv=4u sv=20u
xdrive tb0 mid0 vdd vss drive
.ends trim
.subckt section p n tb mid vss cv=10u sv=1u
xcvp p vp cap_cmim w={cv} l={cv}
xsvp vp tb vss vss sg13_lv_nmos w={sv} l=0.13u
xrvp vp mid vss rppd w=0.5u l=435u
.ends section
.subckt drive tb mid vdd vss
xrtop vdd mid vss rppd w=0.5u l=320u
.ends drive
"""


def test_resistor_dissipates_v_squared_over_2r():
    assert bank_loss.dissipated([1.0], [[1e-3]]) == pytest.approx(0.5e-3)
    assert bank_loss.dissipated([2.0], [[1e-3]]) == pytest.approx(2e-3)


def test_series_resistor_between_two_moving_nodes():
    g = 1e-3
    y = [[g, -g], [-g, g]]
    assert bank_loss.dissipated([1.0, -1.0], y) == pytest.approx(2e-3)
    assert bank_loss.dissipated([1.0, 1.0], y) == pytest.approx(0.0)


def test_capacitor_dissipates_nothing():
    y = 1j * 2 * np.pi * 1e9 * 100e-15
    assert bank_loss.dissipated([0.3 + 0.4j], [[y]]) == pytest.approx(0.0, abs=1e-18)


def test_wrong_admittance_shape_fails():
    with pytest.raises(ValueError):
        bank_loss.dissipated([1.0, 2.0], [[1e-3]])


def test_devices_take_their_instance_sizes(tmp_path):
    devices = bank_loss.bank_devices(BANK, tmp_path)
    sizes = {path: given for path, _, _, given in devices}
    assert sizes["xtrim.xd0.xcvp"] == {"w": "3u", "l": "3u"}
    assert sizes["xtrim.xg0.xsvp"]["w"] == "20u"
    nets = {path: terminals for path, _, terminals, _ in devices}
    assert nets["xtrim.xd0.xsvp"] == ["xtrim.xd0.vp", "xtrim.tb0", "0", "0"]
    assert nets["xtrim.xdrive.xrtop"] == ["vdd", "xtrim.mid0", "0"]


def test_groups_follow_name_and_gate_level():
    dc = {"xtrim.tb0": 1.2, "xtrim.tb1": 0.0}
    assert bank_loss.part_of("xtrim.xd0.xsvp", ["a", "xtrim.tb0", "0", "0"], dc, 1.2) == "switches_on"
    assert bank_loss.part_of("xtrim.xd1.xsvp", ["a", "xtrim.tb1", "0", "0"], dc, 1.2) == "switches_off"
    assert bank_loss.part_of("xtrim.xg1.xrap", ["a", "b", "0"], dc, 1.2) == "bias_resistors"
    assert bank_loss.part_of("xtrim.xdrive0.xrtop", ["a", "b", "0"], dc, 1.2) == "drive"


def test_missing_bank_or_parameter_fails(tmp_path):
    with pytest.raises(NetlistError):
        bank_loss.bank_devices(BANK.replace(".subckt trim ", ".subckt bank "), tmp_path)
    with pytest.raises(NetlistError):
        bank_loss.bank_devices(BANK.replace("w={cv}", "w={cw}"), tmp_path)
