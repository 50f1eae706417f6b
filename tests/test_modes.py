import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import modes  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

VDD = 1.2
STEP = 5e-12
PERIOD = 4e-9


def square(time, start, period, duty=0.5, stop=None):
    phase = np.mod(time - start, period)
    value = np.where((time >= start) & (phase < duty * period), VDD, 0.0)
    if stop is not None:
        value = np.where(time < stop, value, 0.0)
    return value


def high(time, start, stop=None):
    inside = time >= start if stop is None else (time >= start) & (time < stop)
    return np.where(inside, VDD, 0.0)


def envelope(time, start, stop=None):
    grown = np.where(time > start, 0.9 * (1 - np.exp(-(time - start) / 8e-9)), 0.0)
    if stop is not None:
        grown = np.where(time > stop, 0.9 * (1 - np.exp(-(stop - start) / 8e-9)) * np.exp(-(time - stop) / 5e-9), grown)
    return grown


def final_burst(time, start):
    """Signals of a clean burst from start: det 38.3 ns later, READY after 18 ckdiv edges, CLKOUT 4 ns on."""
    det = start + 38.3e-9
    ready = start + 110.3e-9
    first = start + 114e-9
    return {
        "ckdiv": square(time, start + 2e-9, PERIOD),
        "det": high(time, det),
        "ready": high(time, ready),
        "clkout": square(time, first, PERIOD),
        "tank": envelope(time, start) * np.sin(2 * np.pi * time / 1e-9),
    }


# restart and recount

def rerun_data(recount=False, ready_aborted=False, early=False, runt=False, loose=False, ready_at=None):
    time = np.arange(0, 211e-9, STEP)
    first, fall, final = 5e-9, 30e-9, 50e-9
    data = final_burst(time, final)
    data["time"] = time
    data["en"] = high(time, first, fall) + high(time, final)
    data["idd"] = np.full_like(time, 2e-3)
    data["tank"] = data["tank"] + envelope(time, first, fall) * np.sin(2 * np.pi * time / 1e-9) * (time < final)
    data["ckdiv"] = data["ckdiv"] + square(time, 8e-9, PERIOD, stop=fall)
    if recount:
        data["det"] = data["det"] + high(time, 20e-9, fall + 0.2e-9)
    if ready_aborted:
        data["ready"] = data["ready"] + high(time, 25e-9, fall + 0.5e-9)
    if early:
        data["clkout"] = np.maximum(data["clkout"], square(time, 120e-9, PERIOD, stop=160.3e-9))
    if runt:
        first_pulse = (time >= 164e-9) & (time < 168e-9)
        data["clkout"] = np.where(first_pulse, high(time, 164e-9, 164.6e-9), data["clkout"])
    if loose:
        data["clkout"] = np.maximum(data["clkout"], square(time, 32e-9, PERIOD, stop=40e-9))
    if ready_at is not None:
        data["ready"] = high(time, ready_at)
    return data


def test_restart_gives_known_figures():
    final = modes.measure_rerun(rerun_data(), VDD, det_at_fall=False)
    assert final.enable_to_clock_ns == pytest.approx(114.0, abs=0.05)
    assert final.qualify_edges == 18
    assert final.det_to_ready_ns == pytest.approx(72.0, abs=0.01)
    assert final.burst.duty_pct == pytest.approx(50.0, abs=0.3)


def test_recount_gives_known_figures():
    final = modes.measure_rerun(rerun_data(recount=True), VDD, det_at_fall=True)
    assert final.enable_to_clock_ns == pytest.approx(114.0, abs=0.05)
    assert final.qualify_edges == 18


def test_early_ready_in_final_burst_counts_fewer_edges():
    final = modes.measure_rerun(rerun_data(ready_at=120.3e-9), VDD, det_at_fall=False)
    assert final.qualify_edges == 8
    assert final.qualify_edges < modes.QUALIFY_EDGES


@pytest.mark.parametrize("fault, message", [("ready_aborted", "READY left VSS"), ("early", "before READY"),
                                            ("runt", "short"), ("loose", "CLKOUT left VSS")])
def test_unqualified_rerun_gives_no_value(fault, message):
    with pytest.raises(MeasureError, match=message):
        modes.measure_rerun(rerun_data(**{fault: True}), VDD, det_at_fall=False)


@pytest.mark.parametrize("recount", [False, True])
def test_abort_outside_its_window_gives_no_value(recount):
    with pytest.raises(MeasureError, match="missed its window"):
        modes.measure_rerun(rerun_data(recount=recount), VDD, det_at_fall=not recount)


def test_ready_without_det_gives_no_value():
    data = rerun_data()
    data["det"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        modes.measure_rerun(data, VDD, det_at_fall=False)


def test_rerun_needs_both_bursts():
    data = rerun_data()
    data["en"] = high(data["time"], 50e-9)
    with pytest.raises(MeasureError):
        modes.measure_rerun(data, VDD, det_at_fall=False)


@pytest.mark.parametrize("name", ["det", "ckdiv", "ready"])
def test_rerun_missing_vector_gives_no_value(name):
    data = rerun_data()
    del data[name]
    with pytest.raises(MeasureError, match=name):
        modes.measure_rerun(data, VDD, det_at_fall=False)


# stop

def stop_data(fall=169e-9, clock_stop=169.4e-9, again=270e-9, swap=False, stale=False):
    time = np.arange(0, again + 161e-9, STEP)
    rise = 5e-9
    data = final_burst(time, again)
    data["time"] = time
    data["en"] = high(time, rise, fall) + high(time, again)
    data["ready"] = data["ready"] + high(time, 120.3e-9, fall + 0.3e-9)
    data["clkout"] = data["clkout"] + square(time, 124e-9, PERIOD, stop=clock_stop)
    data["tank"] = data["tank"] + envelope(time, rise, fall) * np.sin(2 * np.pi * time / 1e-9) * (time < again)
    data["ckdiv"] = data["ckdiv"] + square(time, 7e-9, PERIOD, stop=fall)
    data["det"] = np.maximum(data["det"], high(time, 43.3e-9, None if stale else fall + 0.2e-9))
    data["idd"] = np.full_like(time, 2e-3)
    bump = np.exp(-(((time - fall - 3e-9) / 1e-9) ** 2)) * (time >= fall)
    running = np.where((time < fall) | (time >= again), 1.2, 1.0)
    vdg = (running + 0.3 * bump, running + 0.25 * bump)
    data["vdg_p"], data["vdg_n"] = vdg[::-1] if swap else vdg
    return data


@pytest.mark.parametrize("swap", [False, True])
def test_stop_gives_known_figures(swap):
    stop = modes.measure_stop(stop_data(swap=swap), VDD)
    assert stop.stop_to_low_ns == pytest.approx(0.4, abs=0.01)
    assert stop.vdg_ringdown_v == pytest.approx(1.3, abs=1e-3)
    assert stop.vdg_running_v == pytest.approx(1.2, abs=1e-3)
    assert stop.ringdown_left < 0.01
    assert stop.again.enable_to_clock_ns == pytest.approx(114.0, abs=0.05)
    assert stop.again.qualify_edges == 18


def test_slow_stop_is_measured_in_full():
    stop = modes.measure_stop(stop_data(clock_stop=171.5e-9), VDD)
    assert stop.stop_to_low_ns == pytest.approx(1.0, abs=0.01)


def test_clock_running_after_stop_gives_no_value():
    with pytest.raises(MeasureError, match="not held low"):
        modes.measure_stop(stop_data(clock_stop=185e-9), VDD)


def test_stop_in_a_low_phase_gives_no_value():
    with pytest.raises(MeasureError, match="already low"):
        modes.measure_stop(stop_data(fall=171e-9, clock_stop=170e-9), VDD)


def test_unfinished_ringdown_gives_no_value():
    with pytest.raises(MeasureError, match="still swings"):
        modes.measure_stop(stop_data(again=175e-9), VDD)


def test_stale_detector_after_power_down_gives_no_value():
    # det held through the power-down never rises in the later burst
    with pytest.raises(MeasureError, match="det low"):
        modes.measure_stop(stop_data(stale=True), VDD)


def test_stop_without_a_later_burst_gives_no_value():
    data = stop_data()
    data["en"] = high(data["time"], 5e-9, 169e-9)
    with pytest.raises(MeasureError, match="a rise, a fall and a rise"):
        modes.measure_stop(data, VDD)


@pytest.mark.parametrize("name", ["vdg_n", "det"])
def test_stop_missing_vector_gives_no_value(name):
    data = stop_data()
    del data[name]
    with pytest.raises(MeasureError, match=name):
        modes.measure_stop(data, VDD)


# power-up

def powerup_data(rise=1020e-9, ready_pulse=False, clock_pulse=False):
    time = np.concatenate((np.arange(0, 1000e-9, 1e-9), np.arange(1000e-9, rise + 161e-9, STEP)))
    data = final_burst(time, rise)
    data["time"] = time
    data["supply"] = VDD * np.minimum(time / 1e-6, 1.0)
    data["en"] = high(time, rise)
    data["idd"] = np.full_like(time, 2e-3)
    if ready_pulse:
        data["ready"] = data["ready"] + high(time, 500e-9, 510e-9)
    if clock_pulse:
        data["clkout"] = data["clkout"] + high(time, 700e-9, 702e-9)
    return data


def test_powerup_gives_known_figures():
    final = modes.measure_powerup(powerup_data(), VDD)
    assert final.enable_to_clock_ns == pytest.approx(114.0, abs=0.05)
    assert final.qualify_edges == 18


@pytest.mark.parametrize("fault", [{"ready_pulse": True}, {"clock_pulse": True}, {"rise": 900e-9}])
def test_unclean_powerup_gives_no_value(fault):
    with pytest.raises(MeasureError):
        modes.measure_powerup(powerup_data(**fault), VDD)


# post entry

POSTS = ["mode_restart", "mode_recount", "mode_stop", "powerup", "macro", "oscillator", "powerdown"]


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("bench", POSTS)
def test_post_without_data_gives_no_value(bench, tmp_path):
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "no value" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("bench", ["", "oscillator_post", "detector"])
def test_post_of_an_unknown_bench_fails(bench, tmp_path):
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("bench", POSTS)
def test_post_with_garbled_data_gives_no_value(bench, tmp_path):
    (tmp_path / f"{bench}.dat").write_text("time en ready\n0 0 0\n1e-9 1.2 oops\n")
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "no value" in result.stderr
