import numpy as np
import pytest

from measure import regulation
from measure.spice_data import DataError, read_wrdata
from measure.waveform import MeasureError

VDD = 1.2
FREQ = 1e9
STEP_AT = 100e-9
STOP = 600e-9
SAMPLE = 10e-12


def run(shape, stop=STOP, at=STEP_AT):
    """Bench vectors of a 1 GHz tank whose envelope is shape(t - at) after the step at at."""
    time = np.arange(0, stop, SAMPLE)
    after = np.clip(time - at, 0, None)
    envelope = np.where(time < at, shape(np.zeros(1))[0], shape(after))
    return {"time": time, "step": np.where(time >= at, VDD, 0.0), "tank": envelope * np.sin(2 * np.pi * FREQ * time)}


def first_order(start, change, tau):
    return lambda t: start + change * (1 - np.exp(-t / tau))


def second_order(start, change, zeta, wn):
    wd = wn * np.sqrt(1 - zeta ** 2)

    def shape(t):
        decay = np.exp(-zeta * wn * t)
        return start + change * (1 - decay * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t)))
    return shape


def disturbance(level, size, rise, tau):
    return lambda t: level + size * (np.exp(-t / tau) - np.exp(-t / rise))


def reference(shape, stop=STOP):
    """Overshoot, time constant and ringing of an envelope, brute force on a fine grid."""
    t = np.arange(0, stop - STEP_AT, 1e-12)
    before = shape(np.zeros(1))[0]
    final = shape(np.array([1.0]))[0]
    d = shape(t) - final
    peak = int(np.argmax(np.abs(d)))
    # the correction starts at a jump past the final level of at least half the change of level
    push = np.sign(shape(t)[int(np.argmax(np.abs(shape(t) - before)))] - before)
    jump = int(np.argmax(push * d))
    if push * d[jump] > 0 and push * d[jump] >= 0.5 * abs(final - before):
        peak = jump
    largest = abs(d[peak])
    sign = np.sign(d[peak])
    overshoot = 100 * max(0.0, np.max(-sign * d[peak:])) / largest
    tau = t[peak + np.nonzero(np.abs(d[peak:]) <= largest / np.e)[0][0]] - t[peak]
    ringing = t[peak + np.nonzero(np.abs(d[peak:]) > 0.1 * largest)[0][-1]] - t[peak]
    return overshoot, 1e9 * tau, 1e9 * ringing


@pytest.mark.parametrize("change", [0.02, -0.02])
def test_first_order_step(change):
    result = regulation.measure(run(first_order(0.85, change, 40e-9)), VDD)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.5)
    assert result.time_constant_ns == pytest.approx(40.0, abs=1.5)
    assert result.ringing_tau == pytest.approx(np.log(10), abs=0.1)
    assert result.before_v == pytest.approx(0.85, abs=1e-3)
    assert result.final_v == pytest.approx(0.85 + change, abs=1e-3)
    assert np.sign(result.deviation_mv) == -np.sign(change)


@pytest.mark.parametrize("change", [0.03, -0.03])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_second_order_step(change, zeta):
    shape = second_order(0.85, change, zeta, 2 * np.pi * 5e6)
    result = regulation.measure(run(shape, stop=900e-9), VDD)
    overshoot, tau, ringing = reference(shape, stop=900e-9)
    assert result.overshoot_pct == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), abs=1.0)
    assert result.overshoot_pct == pytest.approx(overshoot, abs=1.0)
    assert result.time_constant_ns == pytest.approx(tau, abs=1.5)
    assert result.ringing_ns == pytest.approx(ringing, abs=2.0)


def test_ringing_grows_as_damping_falls():
    light = regulation.measure(run(second_order(0.85, 0.03, 0.2, 2 * np.pi * 5e6), stop=1500e-9), VDD)
    heavy = regulation.measure(run(second_order(0.85, 0.03, 0.7, 2 * np.pi * 5e6), stop=1500e-9), VDD)
    assert light.ringing_tau > 5 > heavy.ringing_tau
    assert light.overshoot_pct > 20 > heavy.overshoot_pct


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_disturbance_returns(size):
    shape = disturbance(0.85, size, 2e-9, 50e-9)
    result = regulation.measure(run(shape), VDD)
    overshoot, tau, ringing = reference(shape)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.5)
    assert result.final_v == pytest.approx(0.85, abs=1e-3)
    assert result.time_constant_ns == pytest.approx(tau, abs=1.5)
    assert result.ringing_ns == pytest.approx(ringing, abs=2.0)
    assert np.sign(result.deviation_mv) == np.sign(size)


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_jump_over_a_moved_level(size):
    """A fast jump that the loop corrects, with the final level moved by half the jump's size the same way."""
    jump = disturbance(0.85, size, 2e-9, 30e-9)
    shape = lambda t: jump(t) + 0.5 * size * (1 - np.exp(-t / 2e-9))
    result = regulation.measure(run(shape), VDD)
    overshoot, tau, ringing = reference(shape)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.5)
    assert result.final_v == pytest.approx(0.85 + 0.5 * size, abs=1e-3)
    assert result.static_change_pct == pytest.approx(100 * 0.5 * size / 0.85, abs=0.2)
    assert result.time_constant_ns == pytest.approx(tau, abs=1.5)
    assert result.ringing_ns == pytest.approx(ringing, abs=2.0)
    assert np.sign(result.deviation_mv) == np.sign(size)


def test_smoothing_removes_a_ripple_of_the_divided_clock():
    data = run(first_order(0.85, 0.02, 40e-9))
    cycle = np.floor(data["time"] * FREQ)
    data["tank"] *= 1 + 0.004 * np.where(cycle % 4 == 0, 1.0, -1 / 3)
    result = regulation.measure(data, VDD)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.5)
    assert result.time_constant_ns == pytest.approx(40.0, abs=2.0)


def test_no_step_edge_fails():
    data = run(first_order(0.85, 0.02, 40e-9))
    data["step"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        regulation.measure(data, VDD)


def test_two_step_edges_fail():
    data = run(first_order(0.85, 0.02, 40e-9))
    data["step"] = np.where((data["time"] > STEP_AT) & (data["time"] < 300e-9), VDD, 0.0)
    with pytest.raises(MeasureError):
        regulation.measure(data, VDD)


def test_missing_vector_fails():
    data = run(first_order(0.85, 0.02, 40e-9))
    del data["tank"]
    with pytest.raises(MeasureError):
        regulation.measure(data, VDD)


def test_unsettled_run_fails():
    with pytest.raises(MeasureError):
        regulation.measure(run(first_order(0.85, 0.02, 200e-9)), VDD)


def test_step_lost_in_ripple_fails():
    data = run(first_order(0.85, 1e-5, 40e-9))
    data["tank"] *= 1 + 0.01 * np.sin(2 * np.pi * 37e6 * data["time"])
    with pytest.raises(MeasureError):
        regulation.measure(data, VDD)


def test_dead_tank_fails():
    data = run(first_order(0.85, 0.02, 40e-9))
    data["tank"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        regulation.measure(data, VDD)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "regulation_step.dat"
    path.write_text("time step tank\n0 0 0.1\n1e-12 zero 0.2\n")
    with pytest.raises(DataError):
        read_wrdata(path)


def test_femtovolt_crossings_before_the_start_are_left_out():
    shape = first_order(0.85, 0.02, 40e-9)
    clean = regulation.measure(run(shape), VDD)
    data = run(shape)
    # a run from rest: a few fV of numerical noise, sampled unevenly, before the tank starts
    quiet = data["time"] < 20e-9
    data["time"] = np.concatenate([[0.0, 2e-13, 4e-13, 8e-13, 1.6e-12, 3.2e-12, 6.4e-12], data["time"][1:]])
    noise = np.array([0.0, -2e-15, -4e-15, -3e-15, -1e-15, 9e-16, -7e-14])
    data["tank"] = np.concatenate([noise, np.where(quiet[1:], 0.0, data["tank"][1:])])
    data["step"] = np.concatenate([np.zeros(6), data["step"]])
    result = regulation.measure(data, VDD)
    assert result.overshoot_pct == pytest.approx(clean.overshoot_pct, abs=0.5)
    assert result.static_change_pct == pytest.approx(clean.static_change_pct, rel=1e-3)
