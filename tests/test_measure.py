import numpy as np
import pytest

from measure import loopgain, macro, oscillator, waveform
from measure.spice_data import DataError, read_wrdata

VDD = 1.2
STEP = 2e-12


def square(time, start, period, duty, stop=None, vdd=VDD):
    phase = np.mod(time - start, period)
    value = np.where((time >= start) & (phase < duty * period), vdd, 0.0)
    if stop is not None:
        value = np.where(time < stop, value, 0.0)
    return value


def step(time, at, vdd=VDD):
    return np.where(time >= at, vdd, 0.0)


# crossings and edges

def test_crossings_of_a_sine():
    time = np.arange(0, 5e-9, STEP)
    value = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rises = waveform.crossings(time, value, 0.0, "rise")
    falls = waveform.crossings(time, value, 0.0, "fall")
    assert rises[0] == pytest.approx(0.3 / (2 * np.pi) * 1e-9, abs=1e-13)
    assert falls[0] - rises[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert waveform.mean_period(rises) == pytest.approx(1e-9, rel=1e-6)


def test_runt_is_not_a_full_edge():
    time = np.arange(0, 20e-9, STEP)
    value = square(time, 2e-9, 4e-9, 0.5)
    runt = (time > 0.5e-9) & (time < 0.8e-9)
    value = np.where(runt, 0.5 * VDD, value)
    edges = waveform.full_edges(time, value, 0.1 * VDD, 0.9 * VDD, "rise")
    assert edges[0] == pytest.approx(2e-9, abs=2 * STEP)
    assert edges.size == 5


def test_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.mean(time, value, 0.0, 4.0) == pytest.approx(3.0 / 4.0)
    with pytest.raises(waveform.MeasureError):
        waveform.mean(time, value, 0.0, 5.0)


def test_cycle_peaks_of_a_sine():
    time = np.arange(0, 10e-9, STEP)
    value = 0.45 * np.sin(2 * np.pi * 1e9 * time)
    _, peaks = waveform.cycle_peaks(time, value, 1e-9, 9e-9)
    assert np.allclose(peaks, 0.45, rtol=1e-3)


def test_bad_arrays_fail():
    with pytest.raises(waveform.MeasureError):
        waveform.crossings([0, 1, 0.5], [0, 1, 0], 0.5)
    with pytest.raises(waveform.MeasureError):
        waveform.crossings([0, 1], [0, 1, 2], 0.5)


# loop gain

def resonant(frequency, peak, f0, quality):
    return peak / (1 + 1j * quality * (frequency / f0 - f0 / frequency))


def test_loop_gain_recovers_the_loaded_gain():
    frequency = np.logspace(8, 10, 400)
    forward = resonant(frequency, 3.0, 1e9, 10)
    source = 200.0 + 0j
    load = 1.0 / (1.0 / 2000 + 1j * 2 * np.pi * frequency * 50e-15)
    t_voltage = forward - source / load
    t_current = (forward - 1) * load / source
    gain = loopgain.loop_gain(t_voltage, t_current)
    assert np.allclose(gain, forward * load / (source + load))


def test_zero_phase_crossing_of_a_resonance():
    frequency = np.linspace(0.5e9, 1.5e9, 1001)
    gain = resonant(frequency, 2.5, 1.02e9, 18)
    f, magnitude = loopgain.worst_crossing(frequency, gain)
    assert f == pytest.approx(1.02e9, rel=1e-4)
    assert magnitude == pytest.approx(2.5, rel=1e-3)


def test_crossing_through_180_degrees_is_ignored():
    frequency = np.linspace(0.5e9, 1.5e9, 1001)
    gain = -resonant(frequency, 2.5, 1e9, 18)
    assert loopgain.worst_crossing(frequency, gain) is None


def test_worst_crossing_takes_the_larger_in_either_order():
    frequency = np.linspace(0.5e9, 10e9, 20001)
    low = resonant(frequency, 0.2, 1e9, 5)
    high = resonant(frequency, 0.4, 6e9, 5)
    for gain in (low + high, high + low):
        f, magnitude = loopgain.worst_crossing(frequency, gain)
        assert f == pytest.approx(6e9, rel=0.02)


# the whole-macro bench

def burst_data(early=False, runt=False, held=True, duty=0.5, second_start=None):
    time = np.arange(0, 260e-9, 5e-12)
    en_rise, en_fall = 5e-9, 200e-9
    ready = 120e-9
    first = 122e-9
    tank_period = 1e-9
    envelope = np.where(time > en_rise, 0.9 * (1 - np.exp(-(time - en_rise) / 8e-9)), 0.0)
    envelope = np.where(time > en_fall, envelope * np.exp(-(time - en_fall) / 5e-9), envelope)
    tank = envelope * np.sin(2 * np.pi * time / tank_period)
    clkout = square(time, first, 4 * tank_period, duty, stop=en_fall + 1e-9)
    if early:
        clkout = np.maximum(clkout, square(time, 60e-9, 4e-9, 0.5, stop=ready))
    if runt:
        clkout = np.where((time >= first) & (time < first + 0.6e-9), VDD, np.where((time >= first) & (time < first + 4e-9), 0.0, clkout))
    if not held:
        clkout = np.maximum(clkout, square(time, 230e-9, 4e-9, 0.5))
    return {
        "time": time,
        "en": step(time, en_rise) - step(time, en_fall),
        "ready": step(time, ready) - step(time, en_fall + 0.5e-9),
        "clkout": clkout,
        "tank": tank,
        "idd": np.full_like(time, 2e-3),
        "nbias": np.where(time > en_rise, 0.48 * (1 - np.exp(-(time - en_rise) / 4e-9)), 0.0),
        "vb": np.where(time > en_rise, 0.9 * (1 - np.exp(-(time - en_rise) / 6e-9)) + 0.04 * envelope * np.sin(4 * np.pi * time / tank_period), 0.0),
    }


def test_clean_burst_gives_known_figures():
    result = macro.measure(burst_data(), VDD, bursts=1)[0]
    assert result.enable_to_clock_ns == pytest.approx(117.0, abs=0.05)
    assert result.divide_ratio == pytest.approx(4.0, abs=1e-3)
    assert result.duty_pct == pytest.approx(50.0, abs=0.3)
    assert result.power_mw == pytest.approx(2.4, rel=1e-6)
    grown = 8.0 * np.log(10.0)
    assert result.startup_90_ns == pytest.approx(grown, abs=1.0)
    assert result.tail_settle_ns == pytest.approx(4.0 * np.log(20.0), abs=0.05)
    assert result.vb_settle_ns == pytest.approx(6.0 * np.log(20.0), abs=0.05)


def test_settling_ignores_tank_ripple():
    # 44 mV of ripple at twice the tank frequency on a 0.9 V node would hold
    # it outside 5% for the whole burst if it were not averaged out
    time = np.arange(0, 100e-9, 5e-12)
    node = 0.9 * (1 - np.exp(-time / 6e-9)) + 0.044 * np.sin(4 * np.pi * time / 1e-9)
    assert macro.tail_settle(time, node, 0.0, 100e-9, period=1e-9) * 1e9 == pytest.approx(6.0 * np.log(20.0), abs=0.1)
    assert macro.tail_settle(time, node, 0.0, 100e-9) * 1e9 > 90.0


def test_duty_is_high_time_over_period():
    result = macro.measure(burst_data(duty=0.4), VDD, bursts=1)[0]
    assert result.duty_pct == pytest.approx(40.0, abs=0.3)


@pytest.mark.parametrize("fault", ["early", "runt", "held"])
def test_unqualified_clock_gives_no_value(fault):
    options = {"early": {"early": True}, "runt": {"runt": True}, "held": {"held": False}}[fault]
    with pytest.raises(waveform.MeasureError):
        macro.measure(burst_data(**options), VDD, bursts=1)


def test_missing_edges_give_no_value():
    data = burst_data()
    data["clkout"] = np.where(data["time"] > 140e-9, 0.0, data["clkout"])
    with pytest.raises(waveform.MeasureError):
        macro.measure(data, VDD, bursts=1)


def test_wrong_burst_count_gives_no_value():
    with pytest.raises(waveform.MeasureError):
        macro.measure(burst_data(), VDD, bursts=2)


# the oscillator bench

def test_oscillator_figures():
    time = np.arange(0, 100e-9, STEP)
    en = VDD - step(time, 80e-9)
    tank = 0.8 * np.sin(2 * np.pi * 1.05e9 * time)
    tank = np.where(time > 80e-9, tank * np.exp(-(time - 80e-9) / 5e-9), tank)
    nbias = 0.45 + 0.01 * np.sin(2 * np.pi * 2.1e9 * time) + 0.05 * step(time, 85e-9)
    data = {"time": time, "en": en, "tank": tank, "vdg_p": 0.5 + 0.6 * np.abs(tank), "vdg_n": 0.5 + 0.7 * np.abs(tank), "tail": 0.3 + 0.1 * step(time, 80e-9),
            "nbias": nbias, "nbias_copy": 0.45 + 0.0005 * np.sin(2 * np.pi * 2.1e9 * time)}
    result = oscillator.measure(data, VDD)
    assert result.freq_ghz == pytest.approx(1.05, rel=1e-4)
    assert result.tank_amplitude_v == pytest.approx(0.8, rel=2e-3)
    assert result.vdg_peak_v == pytest.approx(0.5 + 0.7 * 0.8, rel=1e-3)
    assert result.tail_v == pytest.approx(0.3)
    # 20 mV peak to peak at twice the tank frequency, the step after EN falls left out
    assert result.nbias_ripple_mv == pytest.approx(20.0, rel=0.01)
    assert result.copy_ripple_mv == pytest.approx(1.0, rel=0.01)


def test_running_peak_leaves_out_the_static_stress():
    # 1.32 V before the tank runs (gates at 0 V), 0.9 V peak while it runs
    time = np.arange(0, 100e-9, STEP)
    en = VDD - step(time, 80e-9)
    tank = np.where(time > 10e-9, 0.8 * np.sin(2 * np.pi * 1.0e9 * time), 0.0)
    static = np.where(time < 10e-9, 1.32, 0.0)
    data = {"time": time, "en": en, "tank": tank, "vdg_p": np.maximum(static, 0.5 + 0.5 * tank),
            "vdg_n": np.maximum(static, 0.5 - 0.4 * tank), "tail": 0.3 + 0 * time}
    result = oscillator.measure(data, VDD)
    assert result.vdg_peak_v == pytest.approx(1.32)
    assert result.vdg_running_v == pytest.approx(0.9, rel=1e-3)


def test_steady_window_is_the_last_cycles_before_en_falls():
    time = np.arange(0, 100e-9, STEP)
    data = {"time": time, "en": VDD - step(time, 80.3e-9), "tank": np.sin(2 * np.pi * 1.0e9 * time)}
    start, stop = oscillator.steady_window(data, VDD)
    assert stop == pytest.approx(80e-9, abs=2 * STEP)
    assert stop - start == pytest.approx(oscillator.CYCLES * 1e-9, abs=2 * STEP)


def switch_waves(time, gate_low):
    drain = 0.6 + 0.45 * np.sin(2 * np.pi * 1e9 * time)
    return {"d": drain, "g": np.full_like(time, gate_low), "s": 0.6 - 0.45 * np.sin(2 * np.pi * 1e9 * time)}


def test_device_stress_finds_the_worst_pair():
    time = np.arange(0, 20e-9, STEP)
    voltages = switch_waves(time, 0.0)
    devices = [("m1", ["d", "g", "s", "0"])]
    peak, device, pair = oscillator.device_stress(time, voltages, devices, 0, 20e-9)
    # drain to source swings 0.9 V peak, drain to gate 1.05 V
    assert peak == pytest.approx(1.05, rel=1e-3)
    assert device == "m1"
    assert set(pair) in ({"d", "g"}, {"s", "g"}, {"d", "0"}, {"s", "0"})


def test_device_stress_takes_the_worse_device_in_either_order():
    time = np.arange(0, 20e-9, STEP)
    voltages = {"a": np.full_like(time, 0.4), "b": np.full_like(time, 1.3), "c": np.full_like(time, 0.1)}
    small, large = ("m_small", ["a", "c"]), ("m_large", ["b", "c"])
    for order in ([small, large], [large, small]):
        peak, device, _ = oscillator.device_stress(time, voltages, order, 0, 20e-9)
        assert device == "m_large"
        assert peak == pytest.approx(1.2)


def test_device_stress_only_in_the_window():
    time = np.arange(0, 20e-9, STEP)
    voltages = {"a": np.where(time < 5e-9, 2.0, 0.5)}
    peak, _, _ = oscillator.device_stress(time, voltages, [("m", ["a", "0"])], 10e-9, 20e-9)
    assert peak == pytest.approx(0.5)


def test_device_stress_without_a_terminal_fails():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(waveform.MeasureError):
        oscillator.device_stress(time, {"a": time}, [("m", ["a", "missing"])], 0, 20e-9)


def test_oscillator_without_cycles_fails():
    time = np.arange(0, 100e-9, STEP)
    data = {"time": time, "en": VDD - step(time, 80e-9), "tank": np.zeros_like(time), "vdg_p": time, "vdg_n": time, "tail": time}
    with pytest.raises(waveform.MeasureError):
        oscillator.measure(data, VDD)


# ngspice data files

def test_wrdata_reader(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e9 1.0 2.0 3.0\n 2e9 4.0 5.0 6.0\n")
    data = read_wrdata(path)
    assert data["v(a)"][1] == 4.0 + 5.0j
    assert data["v(b)"][0] == 3.0


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 1.0 x\n", " time v(a)\n 1.0 2.0 3.0\n", " time v(a)\n 1.0 nan\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(DataError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "absent.dat")


# the power-down bench

def test_powerdown_current_window():
    from measure import powerdown

    time = np.linspace(0, 3e-6, 30001)
    en = VDD - step(time, 0.4e-6)
    idd = np.where(time < 0.4e-6, 2e-3, 1e-6 + 1e-6 * (time > 2.1e-6))
    data = {"time": time, "en": en, "idd": idd}
    assert powerdown.idd_ua(data, VDD) == pytest.approx(1.0 + 0.6, rel=1e-3)
    with pytest.raises(waveform.MeasureError):
        powerdown.idd_ua({"time": time[:20000], "en": en[:20000], "idd": idd[:20000]}, VDD)


def test_fundamental_of_a_distorted_wave():
    time = np.arange(0, 30e-9, STEP)
    value = 0.3 + 0.5 * np.cos(2 * np.pi * 1e9 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 3e9 * time)
    assert waveform.fundamental(time, value, 1e-9, 5e-9, 20) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(waveform.MeasureError):
        waveform.fundamental(time, value, 1e-9, 15e-9, 20)
