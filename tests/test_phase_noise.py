"""Tests of model/phase_noise.py."""

import math
import pathlib
import subprocess
import sys
import tomllib

import pytest

from model import phase_noise

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
THERMAL_CASES = ["phase_noise_thermal_equal.toml", "phase_noise_thermal_unequal.toml"]


def expected(case):
    with open(CASES / case, "rb") as handle:
        return tomllib.load(handle)["expected"]


def valid_values():
    with open(CASES / "phase_noise_thermal_equal.toml", "rb") as handle:
        values = tomllib.load(handle)
    del values["expected"]
    return values


def run_cli(case):
    return subprocess.run(
        [sys.executable, "-m", "model.phase_noise", str(CASES / case)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# Equation 21 against hand arithmetic

@pytest.mark.parametrize("case", THERMAL_CASES)
def test_thermal_matches_hand_values(case):
    inputs = phase_noise.load_inputs(CASES / case)
    answers = expected(case)
    assert len(answers["offsets_hz"]) == len(answers["pn_thermal_dbc"]) == 2
    for offset, value in zip(answers["offsets_hz"], answers["pn_thermal_dbc"]):
        estimate = phase_noise.evaluate(inputs, offset_hz=offset)
        assert estimate.thermal_dbc == pytest.approx(value, abs=0.01)


def test_total_sums_every_term():
    # equal thermal, flicker and tail terms give 10 log10(3) = 4.77 dB over each
    estimate = phase_noise.Estimate(3.0, 1.3, 0.02, 2e5, flicker=1e-13, thermal=1e-13, tail=1e-13)
    assert estimate.total_dbc == pytest.approx(-130.0 + 4.7712, abs=1e-3)
    assert estimate.eq22_dbc == pytest.approx(-130.0 + 3.0103, abs=1e-3)
    without_tail = phase_noise.Estimate(3.0, 1.3, 0.02, 2e5, flicker=1e-13, thermal=1e-13, tail=None)
    assert without_tail.total_dbc == pytest.approx(without_tail.eq22_dbc)

    # five terms, the regulated part's and the loop's unequal: 1 + 1 + 1 + 2 + 4 = 9 times 1e-13
    regulated = phase_noise.Estimate(3.0, 1.3, 0.02, 2e5, flicker=1e-13, thermal=1e-13, tail=1e-13,
                                     regulated=2e-13, loop=4e-13)
    assert regulated.total_dbc == pytest.approx(-130.0 + 9.5424, abs=1e-3)
    swapped = phase_noise.Estimate(3.0, 1.3, 0.02, 2e5, flicker=1e-13, thermal=1e-13, tail=1e-13,
                                   regulated=4e-13, loop=2e-13)
    assert swapped.total_dbc == pytest.approx(regulated.total_dbc, abs=1e-9)
    assert (regulated.regulated_dbc, regulated.loop_dbc) == pytest.approx((-126.9897, -123.9794), abs=1e-3)


def test_tail_estimate_hand_value():
    # S_tail/pi^2 = 2.0e-22/9.869604 = 2.026424e-23
    # 4 V_tank^2 C_p^2 dw^2 = 4 * 0.64 * 4.0e-24 * 3.947842e13 = 4.042590e-10
    # L = 5.012684e-14, 10 log10 = -133.0 dBc/Hz
    inputs = phase_noise.load_inputs(CASES / "phase_noise_thermal_unequal.toml")
    estimate = phase_noise.evaluate(inputs, offset_hz=1.0e6)
    assert estimate.tail_dbc == pytest.approx(-132.9993, abs=0.01)


# Regulated tail part and amplitude loop against hand arithmetic

REGULATED = "phase_noise_regulated.toml"


def test_regulated_terms_hand_values():
    inputs = phase_noise.load_inputs(CASES / REGULATED)
    answers = expected(REGULATED)
    for offset, regulated, loop in zip(answers["offsets_hz"], answers["pn_regulated_dbc"], answers["pn_loop_dbc"]):
        estimate = phase_noise.evaluate(inputs, offset_hz=offset)
        assert estimate.regulated_dbc == pytest.approx(regulated, abs=0.01)
        assert estimate.loop_dbc == pytest.approx(loop, abs=0.01)


def test_loop_terms_follow_the_crossover():
    # inside the bandwidth the loop passes its input and holds the tail; far outside, the reverse
    assert phase_noise.loop_suppression(1.0e6, 1.0e5) == pytest.approx(1 / 101, rel=1e-12, abs=0)
    assert phase_noise.loop_suppression(1.0e5, 1.0e6) == pytest.approx(100 / 101, rel=1e-12, abs=0)
    assert phase_noise.loop_current_psd(4.0e-14, 2.0e-3, 1.0e6, 1.0e5) == pytest.approx(
        4.0e-14 * 4.0e-6 * 100 / 101, rel=1e-12, abs=0)
    assert phase_noise.loop_current_psd(4.0e-14, 2.0e-3, 1.0e5, 1.0e6) == pytest.approx(
        4.0e-14 * 4.0e-6 / 101, rel=1e-12, abs=0)
    # L = K^2 S_I / (2 f^2): 1e18 * 2e-20 / 2e12 = 1e-14
    assert phase_noise.pushing_estimate(2.0e-20, 1.0e9, 1.0e6) == pytest.approx(1.0e-14, rel=1e-12, abs=0)


def test_regulated_case_prints_every_term():
    result = run_cli(REGULATED)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    answers = expected(REGULATED)
    assert values["excess_gain_start"] == pytest.approx(answers["excess_gain_start"], rel=1e-5, abs=0)
    assert values["excess_gain_steady"] == pytest.approx(answers["excess_gain_steady"], rel=1e-5, abs=0)
    assert values["pn_regulated_1mhz_dbc"] == pytest.approx(answers["pn_regulated_dbc"][0], abs=0.01)
    assert values["pn_loop_1mhz_dbc"] == pytest.approx(answers["pn_loop_dbc"][0], abs=0.01)
    terms = sum(10 ** (values[name] / 10) for name in (
        "pn_thermal_1mhz_dbc", "pn_flicker_1mhz_dbc", "pn_tail_1mhz_dbc", "pn_regulated_1mhz_dbc", "pn_loop_1mhz_dbc"))
    assert values["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(terms), abs=2e-3)


@pytest.mark.parametrize("name", phase_noise.REGULATED_QUANTITIES)
def test_regulated_inputs_come_together(name):
    with open(CASES / REGULATED, "rb") as handle:
        values = tomllib.load(handle)
    del values["expected"]
    del values[name]
    with pytest.raises(ValueError, match=name):
        phase_noise.inputs_from_dict(values)


@pytest.mark.parametrize("name", ["loop_crossover_hz", "pushing_hz_a", "loop_input_noise_1mhz_v2_hz", "g_m1_start_s"])
def test_regulated_inputs_must_be_positive(name):
    with open(CASES / REGULATED, "rb") as handle:
        values = tomllib.load(handle)
    del values["expected"]
    values[name] = -1.0
    with pytest.raises(ValueError, match=name):
        phase_noise.inputs_from_dict(values)


# Refused inputs

def test_missing_rt_refused():
    with pytest.raises(ValueError, match="R_T"):
        phase_noise.load_inputs(CASES / "phase_noise_no_rt.toml")


def test_negative_rt_refused():
    with pytest.raises(ValueError, match="R_T"):
        phase_noise.load_inputs(CASES / "phase_noise_negative_rt.toml")


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf, "2000", True, None])
def test_unusable_rt_refused(value):
    values = valid_values()
    values["R_T_ohm"] = value
    with pytest.raises(ValueError, match="R_T"):
        phase_noise.inputs_from_dict(values)


def test_garbled_toml_refused():
    with pytest.raises(ValueError, match="TOML"):
        phase_noise.load_inputs(CASES / "phase_noise_garbled.toml")


def test_missing_file_refused():
    with pytest.raises(OSError):
        phase_noise.load_inputs(CASES / "phase_noise_absent.toml")


@pytest.mark.parametrize("name, value", [
    ("n", 1.0),
    ("n", 0.0),
    ("g_m1_s", None),
    ("L_T_h", -16.9e-9),
    ("L_T_h", 16.9),
    ("v_ov_v", 0.0),
    ("temperature_k", -1.0),
    ("drain_noise_points", [[1.0e4, 1.1e-21]]),
    ("drain_noise_points", [[1.0e4, 1.1e-21], [1.0e4, 1.0e-22]]),
    ("drain_noise_points", [[1.0e4, -1.1e-21], [1.0e9, 1.0e-22]]),
    ("tail_noise_2f0_a2_hz", -1.0e-22),
    ("R_t_ohm", 2000.0),
])
def test_bad_inputs_refused(name, value):
    values = valid_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ValueError, match=name):
        phase_noise.inputs_from_dict(values)


def test_gain_below_one_refused():
    inputs = phase_noise.inputs_from_dict(valid_values())
    with pytest.raises(ValueError, match="excess gain"):
        phase_noise.evaluate(inputs, gain=0.9)


# Drain-noise fit

def test_noise_fit_recovers_floor_and_flicker():
    points = [[1.0e5, 7.5e-22], [1.0e6, 3.0e-22], [2.0e9, 2.50025e-22]]
    for order in (points, points[::-1]):
        noise = phase_noise.drain_noise_fit(order)
        assert noise.floor_a2_hz == pytest.approx(2.5e-22, rel=1e-9, abs=0)
        assert noise.flicker_a2 == pytest.approx(5.0e-17, rel=1e-9, abs=0)
        assert noise.corner_hz == pytest.approx(2.0e5, rel=1e-9, abs=0)


def test_noise_fit_takes_geometric_mean():
    # A of 4e-16 from 1 kHz and 2.5e-17 from 1 MHz, geometric mean 1e-16
    top = 1.001e-22
    points = [[1.0e3, top + 4.0e-16 * (1e-3 - 1e-9)],
              [1.0e6, top + 2.5e-17 * (1e-6 - 1e-9)],
              [1.0e9, top]]
    noise = phase_noise.drain_noise_fit(points)
    assert noise.flicker_a2 == pytest.approx(1.0e-16, rel=1e-9, abs=0)
    assert noise.floor_a2_hz == pytest.approx(1.0e-22, rel=1e-9, abs=0)


def test_noise_point_on_floor_refused():
    with pytest.raises(ValueError, match="floor"):
        phase_noise.drain_noise_fit([[1.0e7, 1.01e-22], [1.0e9, 1.0e-22]])


def test_noise_floor_not_reached_refused():
    with pytest.raises(ValueError, match="floor"):
        phase_noise.drain_noise_fit([[1.0e6, 1.0e-19], [1.0e8, 1.0e-21]])


# Conduction angle

def test_gain_from_phi_hand_value():
    # cos 1.3 = 0.2675, 1.3^5 = 3.7129, 1 - 11 * 1.69/42 = 0.5574, 2/(15 pi) = 0.042441
    # a = 0.2675 / (0.042441 * 3.7129 * 0.5574) = 3.046
    assert phase_noise.excess_gain_from_phi(1.3) == pytest.approx(3.046, abs=0.002)


@pytest.mark.parametrize("gain", [1.5, 2.0, 3.046, 4.0, 5.0])
def test_bisection_inverts_gain(gain):
    phi = phase_noise.phi_from_excess_gain(gain)
    assert 1.1 < phi < 1.5
    assert phase_noise.excess_gain_from_phi(phi) == pytest.approx(gain, rel=1e-9, abs=0)


def test_bisection_finds_hand_angle():
    assert phase_noise.phi_from_excess_gain(3.0455388) == pytest.approx(1.3, abs=1e-6)


# Effective ISF

def test_fundamental_matches_closed_form():
    phi = 1.3
    c, s = math.cos(phi), math.sin(phi)
    integral = 2 * s - 2 * s**3 / 3 - 2 * c * (phi + s * c) + 2 * c**2 * s
    assert phase_noise.harmonic_current(phi, 1) == pytest.approx(integral / math.pi, rel=1e-6, abs=0)


def test_pure_cosine_has_no_dc_isf():
    dc, rms2 = phase_noise.effective_isf(1.3, 18.6, harmonics=())
    assert rms2 > 0
    assert dc**2 / rms2 < 1e-20


def test_isf_ratio_range_and_rise():
    dc, rms2 = phase_noise.effective_isf(1.3, 18.6)
    assert 0.015 < dc**2 / rms2 < 0.03
    inputs = phase_noise.load_inputs(CASES / "phase_noise_thermal_equal.toml")
    points = phase_noise.sweep(inputs)
    ratios = [point.isf_ratio for point in points]
    assert ratios == sorted(ratios) and ratios[0] < ratios[-1]
    assert len({round(point.thermal_dbc, 9) for point in points}) == 1


# Equation 20 against the step-by-step product of equation 13

@pytest.mark.parametrize("offset", [1.0e5, 1.0e6])
def test_eq20_matches_eq13(offset):
    inputs = phase_noise.load_inputs(CASES / "phase_noise_thermal_unequal.toml")
    noise = phase_noise.drain_noise_fit(inputs.drain_noise_points)
    estimate = phase_noise.evaluate(inputs, offset_hz=offset)
    step_by_step = phase_noise.flicker_eq13(inputs, noise, estimate.isf_ratio, offset)
    assert estimate.flicker == pytest.approx(step_by_step, rel=1e-12, abs=0)
    assert estimate.flicker > 0


def test_flicker_falls_30_db_a_decade():
    inputs = phase_noise.load_inputs(CASES / "phase_noise_thermal_unequal.toml")
    near = phase_noise.evaluate(inputs, offset_hz=1.0e5)
    far = phase_noise.evaluate(inputs, offset_hz=1.0e6)
    assert near.flicker_dbc - far.flicker_dbc == pytest.approx(30.0, abs=1e-9)


# Command line

def test_cli_prints_figures():
    result = run_cli("phase_noise_thermal_unequal.toml")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["excess_gain"] == pytest.approx(3.6, rel=1e-5, abs=0)
    assert values["pn_thermal_1mhz_dbc"] == pytest.approx(-130.2475, abs=0.01)
    assert values["corner_1f_hz"] == pytest.approx(2.0e5, rel=1e-5, abs=0)
    assert values["corner_1f3_hz"] == pytest.approx(
        values["corner_1f_hz"] * values["isf_ratio"], rel=1e-5, abs=0)
    assert values["pn_eq22_1mhz_dbc"] < values["pn_thermal_1mhz_dbc"] + 3.1
    terms = sum(10 ** (values[name] / 10) for name in ("pn_thermal_1mhz_dbc", "pn_flicker_1mhz_dbc", "pn_tail_1mhz_dbc"))
    assert values["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(terms), abs=2e-3)
    for name in ["phi_rad", "phi_eq14_rad", "corner_1f3_hz", "pn_flicker_1mhz_dbc",
                 "pn_tail_1mhz_dbc", "sweep_a2p0_pn_1mhz_dbc", "sweep_a4p0_pn_1mhz_dbc"]:
        assert math.isfinite(values[name])


def test_cli_refuses_negative_rt():
    result = run_cli("phase_noise_negative_rt.toml")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "R_T" in result.stderr


# The noise bench's own measurements of the loop

@pytest.fixture(scope="module")
def noise_bench():
    from measure import ngspice
    return ngspice.bench_module("noise")


def test_balance_known(noise_bench):
    level = [0.01 * k for k in range(61)]
    current = [40e-6 * (0.34 - x) for x in level]
    found, slope = noise_bench.balance(level, current)
    assert found == pytest.approx(0.34, abs=1e-9)
    assert slope == pytest.approx(40e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("case", ["swapped", "none", "twice"])
def test_balance_refuses_a_bad_sweep(noise_bench, case):
    level = [0.01 * k for k in range(61)]
    current = {
        "swapped": [-40e-6 * (0.34 - x) for x in level],
        "none": [40e-6 * (0.9 - x) for x in level],
        "twice": [40e-6 * (0.2 - x) * (0.4 - x) for x in level],
    }[case]
    with pytest.raises(noise_bench.MeasureError):
        noise_bench.balance(level, current)


def test_regulated_share_known(noise_bench):
    assert noise_bench.regulated_share(3.0e-22, 1.0e-22, "2 f0") == pytest.approx(2.0e-22, rel=1e-12, abs=0)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.regulated_share(1.0e-22, 3.0e-22, "2 f0")
