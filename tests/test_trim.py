import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import trim  # noqa: E402
from measure.trim import TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP_RATIO = 0.005


def binary_curve(f_zero):
    """Bank whose bit b adds exactly 2^b times 0.5% of the code-0 capacitance."""
    f_bits = [f_zero / math.sqrt(1 + STEP_RATIO * (1 << bit)) for bit in range(6)]
    return trim.curve_from_resonances(f_zero, f_bits)


def table(values):
    return lambda code: values[code]


class Counter:
    def __init__(self, curve):
        self.curve = curve
        self.calls = 0

    def __call__(self, code):
        self.calls += 1
        return self.curve[code]


# curve from resonances

def test_curve_hand_value():
    # code 37 sets bits 0, 2 and 5:
    # r0 = (1.2/1.19)^2 - 1 = 0.016877, r2 = (1.2/1.16)^2 - 1 = 0.070155, r5 = (1.2/0.95)^2 - 1 = 0.595568
    # f = 1.2 / sqrt(1.682600) = 0.925105
    curve = trim.curve_from_resonances(1.2, [1.19, 1.18, 1.16, 1.12, 1.05, 0.95])
    assert curve.shape == (64,)
    assert curve[37] == pytest.approx(0.925105, abs=1e-6)


def test_curve_passes_through_its_resonances():
    f_bits = [1.19, 1.18, 1.16, 1.12, 1.05, 0.95]
    curve = trim.curve_from_resonances(1.2, f_bits)
    assert curve[0] == pytest.approx(1.2)
    for bit, value in enumerate(f_bits):
        assert curve[1 << bit] == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("f_zero, f_bits", [
    (None, [1.1] * 6),
    (1.2, None),
    (1.2, [1.1] * 5),
    (1.2, [1.1] * 7),
    (1.2, [1.1, 1.1, None, 1.1, 1.1, 1.1]),
    (1.2, [1.1, 1.1, math.nan, 1.1, 1.1, 1.1]),
    (math.inf, [1.1] * 6),
    (-1.2, [1.1] * 6),
    (1.2, [1.1, 0.0, 1.1, 1.1, 1.1, 1.1]),
    (1.2, [1.1, "1.1", 1.1, 1.1, 1.1, 1.1]),
])
def test_bad_resonances_fail(f_zero, f_bits):
    with pytest.raises(TrimError):
        trim.curve_from_resonances(f_zero, f_bits)


@pytest.mark.parametrize("value", [1.2, 1.25])
def test_bit_that_adds_no_capacitance_is_named(value):
    f_bits = [1.19, 1.18, 1.16, value, 1.05, 0.95]
    with pytest.raises(TrimError, match="bit 3"):
        trim.curve_from_resonances(1.2, f_bits)


# figures

def test_figures_of_the_binary_curve():
    # ends 1.08 / sqrt(1 + 63 * 0.005) = 0.941805 and 1.08
    # largest step at code 0, 100 * (sqrt(1.005) - 1) = 0.249688%
    result = trim.figures(binary_curve(1.08))
    assert result.low_ghz == pytest.approx(0.941805, abs=1e-6)
    assert result.high_ghz == pytest.approx(1.08)
    assert result.step_max_pct == pytest.approx(0.249688, abs=1e-6)
    assert result.monotonic == 1


def linear_curve():
    return 1.1 - 0.002 * np.arange(64)


def test_flat_step_is_not_monotonic():
    curve = linear_curve()
    curve[10] = curve[9]
    result = trim.figures(curve)
    assert result.monotonic == 0
    assert result.step_max_pct == pytest.approx(100 * 0.004 / curve[11])


def test_reversed_step_is_not_monotonic_and_sets_the_step():
    # code 50 rises to 1.012, so the step to code 51 (0.998) is 0.014 / 0.998 = 1.402806%
    curve = linear_curve()
    curve[10] = curve[9]
    curve[50] = curve[49] + 0.01
    result = trim.figures(curve)
    assert result.monotonic == 0
    assert result.step_max_pct == pytest.approx(1.402806, abs=1e-6)


def test_ends_are_the_extremes_not_the_end_codes():
    curve = linear_curve()
    curve[1] = 1.15
    curve[62] = 0.9
    result = trim.figures(curve)
    assert result.high_ghz == 1.15
    assert result.low_ghz == 0.9


@pytest.mark.parametrize("curve", [None, np.ones(63), np.ones(65), np.ones((64, 1)), np.full(64, np.nan), "curve"])
def test_bad_curve_fails(curve):
    with pytest.raises(TrimError):
        trim.figures(curve)


@pytest.mark.parametrize("value", [np.nan, np.inf, 0.0, -1.0])
def test_bad_point_is_named(value):
    curve = linear_curve()
    curve[40] = value
    with pytest.raises(TrimError, match="code 40"):
        trim.check_curve(curve)


# the tester's search

def test_search_keeps_k_when_it_is_closer():
    # 1 + 0.005 c = 1.08^2 gives c = 33.28, so k = 33
    # f(33) = 1.000601 and f(34) = 0.998460, so k is the closer
    result = trim.search(binary_curve(1.08))
    assert (result.k, result.code, result.status) == (33, 33, "bracketed")
    assert result.freq_ghz == pytest.approx(1.000601, abs=1e-6)
    assert [code for code, _ in result.measured] == [32, 48, 40, 36, 34, 33, 33, 34]
    assert result.monotonic


def test_search_keeps_k_plus_1_when_it_is_closer():
    # 1 + 0.005 c = 1.09^2 gives c = 37.62, so k = 37
    # f(37) = 1.001307 and f(38) = 0.999201, so k + 1 is the closer
    result = trim.search(binary_curve(1.09))
    assert (result.k, result.code, result.status) == (37, 38, "bracketed")
    assert result.freq_ghz == pytest.approx(0.999201, abs=1e-6)
    assert [code for code, _ in result.measured] == [32, 48, 40, 36, 38, 37, 37, 38]


def test_code_exactly_at_target_is_kept():
    # steps of 2^-7 GHz are exact in binary, so f(32) equals the target exactly
    curve = 1.0 + (32 - np.arange(64)) / 128
    result = trim.search(curve)
    assert (result.k, result.code, result.status) == (32, 32, "bracketed")
    assert result.freq_ghz == 1.0


def test_search_through_a_callable_matches_the_curve():
    curve = binary_curve(1.09)
    assert trim.search(table(curve)) == trim.search(curve)


@pytest.mark.parametrize("at_k, above_k, code", [
    (1.002, 0.997, 20),
    (1.003, 0.998, 21),
    (0.998, 1.003, 20),
])
def test_closer_of_k_and_k_plus_1(at_k, above_k, code):
    result = trim.refine(table({20: at_k, 21: above_k}), 20)
    assert result.code == code
    assert result.status == "bracketed"
    assert result.monotonic == (at_k > above_k)


def test_target_above_the_curve_ends_at_code_0():
    curve = binary_curve(1.08)
    result = trim.search(curve, target=1.2)
    assert (result.k, result.code, result.status) == (0, 0, "below_range")
    assert result.freq_ghz == pytest.approx(1.08)


def test_target_below_the_curve_ends_at_code_63():
    curve = binary_curve(1.08)
    result = trim.search(curve, target=0.9)
    assert (result.k, result.code, result.status) == (63, 63, "above_range")
    assert [code for code, _ in result.measured][-1] == 63


def test_refinement_steps_up_when_both_are_above():
    result = trim.refine(binary_curve(1.08), 32)
    assert [code for code, _ in result.measured] == [32, 33, 34]
    assert (result.code, result.status) == (33, "stepped")


def test_refinement_steps_down_when_both_are_below():
    result = trim.refine(binary_curve(1.08), 34)
    assert [code for code, _ in result.measured] == [34, 35, 33]
    assert (result.code, result.status) == (33, "stepped")
    far = trim.refine(binary_curve(1.08), 62)
    assert [code for code, _ in far.measured] == [62, 63, 61]
    assert (far.code, far.status) == (61, "stepped")


def test_refinement_stops_at_either_end():
    curve = binary_curve(1.08)
    top = trim.refine(curve, 62, target=0.9)
    assert [code for code, _ in top.measured] == [62, 63]
    assert (top.code, top.status) == (63, "above_range")
    last = trim.refine(curve, 63, target=0.9)
    assert [code for code, _ in last.measured] == [63]
    assert (last.code, last.status) == (63, "above_range")
    bottom = trim.refine(curve, 0, target=1.2)
    assert [code for code, _ in bottom.measured] == [0, 1]
    assert (bottom.code, bottom.status) == (0, "below_range")


def test_refinement_steps_to_either_end():
    curve = binary_curve(1.08)
    top = trim.refine(curve, 61, target=0.9)
    assert (top.code, top.status) == (63, "above_range")
    bottom = trim.refine(curve, 1, target=1.2)
    assert (bottom.code, bottom.status) == (0, "below_range")


def test_non_monotonic_curve_is_reported():
    curve = binary_curve(1.08)
    curve[[20, 21]] = curve[[21, 20]]
    assert trim.figures(curve).monotonic == 0
    assert not trim.search(curve).monotonic
    assert not trim.refine(curve, 33).monotonic


def test_contradicting_measurements_are_reported():
    # code 40 measures above code 32, which no falling curve allows
    values = dict(enumerate(binary_curve(1.08)))
    values[40] = 1.05
    result = trim.search(table(values))
    assert [code for code, _ in result.measured][:3] == [32, 48, 40]
    assert not result.monotonic


# measurement budget

@pytest.mark.parametrize("budget", [2, 3])
def test_refinement_stays_within_its_budget(budget):
    curve = binary_curve(1.08)
    for k in range(64):
        for target in (0.9, 1.0, 1.2):
            counter = Counter(curve)
            result = trim.refine(counter, k, target, budget)
            assert counter.calls == len(result.measured) <= budget


def test_spent_budget_leaves_the_pair_unbracketed():
    result = trim.refine(binary_curve(1.08), 32, budget=2)
    assert [code for code, _ in result.measured] == [32, 33]
    assert (result.code, result.status) == (33, "unbracketed")


@pytest.mark.parametrize("budget", [1, 0, 2.5, True, None])
def test_bad_budget_fails(budget):
    with pytest.raises(TrimError):
        trim.refine(binary_curve(1.08), 32, budget=budget)


@pytest.mark.parametrize("k", [-1, 64, 3.0, None])
def test_bad_k_fails(k):
    with pytest.raises(TrimError):
        trim.refine(binary_curve(1.08), k)


@pytest.mark.parametrize("value", [math.nan, -1.0, None])
def test_bad_measurement_fails(value):
    values = dict(enumerate(binary_curve(1.08)))
    values[34] = value
    with pytest.raises(TrimError, match="code 34"):
        trim.refine(table(values), 33)


# errors

def test_error_and_drift_signs():
    assert trim.error_pct(1.0025) == pytest.approx(0.25)
    assert trim.error_pct(0.99, 1.0) == pytest.approx(-1.0)
    assert trim.drift_pct(1.003, 1.0) == pytest.approx(0.3)
    assert trim.drift_pct(1.0, 1.003) == pytest.approx(-0.299103, abs=1e-6)


@pytest.mark.parametrize("freq, target", [(0.0, 1.0), (1.0, math.nan), (None, 1.0), (1.0, -1.0)])
def test_bad_error_inputs_fail(freq, target):
    with pytest.raises(TrimError):
        trim.error_pct(freq, target)
    with pytest.raises(TrimError):
        trim.drift_pct(freq, target)


# curve files

def test_curve_file_round_trip(tmp_path):
    curve = binary_curve(1.09)
    path = tmp_path / "trim_curve.csv"
    trim.write_curve(path, curve)
    assert path.read_text().splitlines()[0] == "code,freq_ghz"
    assert np.allclose(trim.read_curve(path), curve, rtol=1e-11, atol=0)


def test_read_known_curve():
    curve = trim.read_curve(CASES / "trim_linear.csv")
    assert curve[0] == 1.1
    assert curve[17] == pytest.approx(1.066)
    assert curve[63] == pytest.approx(0.974)


@pytest.mark.parametrize("case, message", [
    ("trim_garbled.csv", "19: garbled row '17,1.O66'"),
    ("trim_repeated.csv", "code 20 is repeated"),
    ("trim_missing.csv", "code 63 is missing"),
    ("trim_header.csv", "first line must be code,freq_ghz"),
    ("trim_nan.csv", "code 5 has frequency nan"),
    ("trim_absent.csv", "absent.csv: missing"),
])
def test_bad_curve_file_fails(case, message):
    with pytest.raises(TrimError, match=message):
        trim.read_curve(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("code,freq_ghz\n", "code 0 is missing"),
    ("code,freq_ghz\n0,1.1,1.0\n", "garbled"),
    ("code,freq_ghz\n64,0.9\n", "outside"),
])
def test_short_curve_file_fails(tmp_path, text, message):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        trim.read_curve(path)
