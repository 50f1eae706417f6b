"""Tests of the start-up measurements, the bias fit, the pair lookup and the Verilog-A model."""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import startup  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model.netlist import NetlistError, devices, pair_devices  # noqa: E402

STEP = 5e-12
EN = 5e-9


def logistic_tank(t_mid, tau, final=0.8, stop=150e-9, f0=1e9):
    time = np.arange(0, stop, STEP)
    envelope = final / (1 + np.exp(-(time - t_mid) / tau))
    return time, envelope * np.sin(2 * np.pi * f0 * time)


# start-up figures

def test_known_envelope_gives_known_t90():
    time, tank = logistic_tank(40e-9, 3e-9)
    result = startup.startup(time, tank, EN)
    expected = (40e-9 + 3e-9 * math.log(9) - EN) * 1e9
    assert result.t90_ns == pytest.approx(expected, abs=0.5)
    assert result.amplitude_v == pytest.approx(0.8, rel=2e-3)
    assert result.freq_ghz == pytest.approx(1.0, rel=1e-3)


def test_slower_growth_gives_a_later_t90():
    fast = startup.startup(*logistic_tank(40e-9, 3e-9), EN)
    slow = startup.startup(*logistic_tank(40e-9, 6e-9), EN)
    assert slow.t90_ns - fast.t90_ns == pytest.approx(3 * math.log(9), abs=0.6)


def test_amplitude_and_frequency_of_another_tank():
    time, tank = logistic_tank(30e-9, 2e-9, final=0.45, f0=0.9e9)
    result = startup.startup(time, tank, EN)
    assert result.amplitude_v == pytest.approx(0.45, rel=2e-3)
    assert result.freq_ghz == pytest.approx(0.9, rel=1e-3)


def test_growing_tank_gives_no_value():
    time, tank = logistic_tank(135e-9, 5e-9)
    with pytest.raises(MeasureError):
        startup.startup(time, tank, EN)


@pytest.mark.parametrize("case", ["empty", "short", "late_en", "flat"])
def test_missing_input_fails(case):
    time, tank = logistic_tank(40e-9, 3e-9)
    en = EN
    if case == "empty":
        time, tank = np.array([]), np.array([])
    elif case == "short":
        tank = tank[:-10]
    elif case == "late_en":
        en = time[-1] - 10e-9
    elif case == "flat":
        tank = np.zeros_like(time)
    with pytest.raises(MeasureError):
        startup.startup(time, tank, en)


def test_error_sign_in_both_orders():
    assert startup.error_pct(44.0, 40.0) == pytest.approx(10.0)
    assert startup.error_pct(40.0, 44.0) == pytest.approx(-100.0 * 4.0 / 44.0)
    with pytest.raises(MeasureError):
        startup.error_pct(40.0, 0.0)
    with pytest.raises(MeasureError):
        startup.error_pct(float("nan"), 40.0)


def resonance(frequency, f0, quality, peak=2.8):
    return peak / (1 + 1j * quality * (frequency / f0 - f0 / frequency))


@pytest.mark.parametrize("f0", [0.99625e9, 0.99690e9, 1.0471e9])
def test_peak_between_points(f0):
    frequency = np.linspace(0.6e9, 1.6e9, 801)
    assert startup.peak_frequency(frequency, resonance(frequency, f0, 15)) == pytest.approx(f0, abs=0.05e6)


def test_peak_at_the_band_edge_or_garbled_fails():
    frequency = np.linspace(0.6e9, 1.6e9, 801)
    with pytest.raises(MeasureError):
        startup.peak_frequency(frequency, resonance(frequency, 0.5e9, 15))
    gain = resonance(frequency, 1e9, 15)
    gain[3] = np.nan
    with pytest.raises(MeasureError):
        startup.peak_frequency(frequency, gain)
    with pytest.raises(MeasureError):
        startup.peak_frequency(frequency[:-1], gain)


# bias fit

@pytest.mark.parametrize("tau_bias, tau_delay", [(6e-9, 1.5e-9), (3e-9, 2.5e-9), (12e-9, 0.3e-9)])
def test_bias_fit_recovers_its_poles(tau_bias, tau_delay):
    time = np.arange(0, 80e-9, 0.05e-9)
    fitted = startup.fit_bias(time, startup.two_pole(time, tau_bias, tau_delay))
    assert fitted[0] == pytest.approx(tau_bias, rel=0.03)
    assert fitted[1] == pytest.approx(tau_delay, abs=0.15e-9)
    assert sum(fitted) == pytest.approx(tau_bias + tau_delay, rel=0.01)


def test_two_pole_is_symmetric_and_starts_flat():
    time = np.linspace(0, 20e-9, 201)
    assert np.allclose(startup.two_pole(time, 5e-9, 1e-9), startup.two_pole(time, 1e-9, 5e-9))
    step = startup.two_pole(np.array([0.0, 0.1e-9, 100e-9]), 5e-9, 1e-9)
    assert step[0] == pytest.approx(0.0, abs=1e-12)
    assert step[1] < 0.002
    assert step[2] == pytest.approx(1.0, abs=1e-6)


def test_unsettled_or_garbled_bias_fails():
    time = np.arange(0, 20e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        startup.fit_bias(time, startup.two_pole(time, 30e-9, 1e-9))
    share = startup.two_pole(time, 2e-9, 1e-9)
    share[50] = np.nan
    with pytest.raises(MeasureError):
        startup.fit_bias(time, share)
    with pytest.raises(MeasureError):
        startup.fit_bias(time[:5], share[:5])


# the pair's fingers

EXTRACTED = """* core, extracted
.subckt core dp dn gp gn vb nbias iref en enb vdd vss
X0 tail nbias vss vss sg13_lv_nmos w=2u l=0.5u
X1 dn gn tail vss sg13_lv_nmos w=2u l=0.13u
X2 tail gp dp vss sg13_lv_nmos w=2u l=0.13u
X3 dp gp tail vss sg13_lv_nmos w=2u
+ l=0.13u
X4 vss gp vss vss sg13_lv_nmos w=2u l=0.13u
X5 vb en vtop vss rppd l=4u w=1u
.ends core
"""

HIERARCHICAL = """.subckt pair dp dn gp gn tail vss
xm1a dp gp tail vss sg13_lv_nmos w=44u l=0.13u ng=22 $ one side
xm1b dn gn tail vss sg13_lv_nmos w=44u l=0.13u ng=22
.ends pair
.subckt core dp dn gp gn vb nbias iref en enb vdd vss
xpair dp dn gp gn tail vss pair
.ends core
"""


def test_fingers_of_an_extracted_core():
    assert pair_devices(EXTRACTED, ROOT) == ["n.xcore.x2.nsg13_lv_nmos", "n.xcore.x3.nsg13_lv_nmos"]
    assert pair_devices(EXTRACTED, ROOT, gate="gn", drains=("dn", "tail")) == ["n.xcore.x1.nsg13_lv_nmos"]


def test_fingers_of_a_hierarchical_core():
    assert pair_devices(HIERARCHICAL, ROOT) == ["n.xcore.xpair.xm1a.nsg13_lv_nmos"]


def test_core_of_the_project_is_found():
    assert pair_devices(".include circuits/core.spice\n", ROOT) == ["n.xcore.xpair.xm1a.nsg13_lv_nmos"]


@pytest.mark.parametrize("text", ["", EXTRACTED.replace("gp", "gq"), HIERARCHICAL.replace(".subckt pair", ".subckt other")])
def test_missing_core_or_pair_fails(text):
    with pytest.raises(NetlistError):
        pair_devices(text, ROOT)


# the Verilog-A model itself, against its own equation

MODEL = {"f0": 1.0e9, "q": 10.0, "r_t": 2000.0, "n": 0.5, "a": 3.0, "tau_bias": 2e-12, "tau_delay": 1e-12,
         "i_tail": 1.0e-3, "seed": 1e-3, "vdd": 1.2, "sharpness": 2.0}


def envelope_equation(parameters, time):
    """Euler integration of the model's envelope with the bias already on, and its final amplitude."""
    w0 = 2 * math.pi * parameters["f0"]
    r_loaded = parameters["r_t"] * (1 - parameters["n"]) ** 2
    g_out = parameters.get("g_out", 0.0)
    r_tank = 1 / (1 / r_loaded - g_out)
    q_tank = parameters["q"] * r_tank / r_loaded
    a_tank = (parameters["a"] / r_loaded - g_out) * r_tank
    limit = 4 / math.pi * parameters["i_tail"] * r_tank
    m = parameters["sharpness"]
    amplitude = np.empty_like(time)
    value = parameters["seed"]
    for k, t in enumerate(time):
        amplitude[k] = value
        if k + 1 < time.size and t >= EN + 100e-12:
            gain = a_tank / (1 + (a_tank * value / limit) ** m) ** (1 / m)
            value *= math.exp(w0 / (2 * q_tank) * (gain - 1) * (time[k + 1] - t))
    return amplitude, limit * (1 - a_tank ** -m) ** (1 / m)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup_model")
    target = folder / "startup.osdi"
    result = subprocess.run([os.environ.get("OPENVAF", "openvaf"), str(ROOT / "model" / "startup.va"), "-o", str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_model(folder, parameters, stop=100e-9, step=5e-12):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'startup.osdi'}\n")
    (folder / "deck.sp").write_text(f"""startup model alone
ven en 0 pwl(0 0 {EN} 0 {EN + 100e-12} 1.2)
nstartup outp outn envelope regulation en 0 startup_model {words}
.model startup_model wakeclk_startup
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let tank = v(outp) - v(outn)
let envelope = v(envelope)
let regulation = v(regulation)
wrdata model.dat tank envelope regulation
quit
.endc
.end
""")
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = np.loadtxt(folder / "model.dat", skiprows=1)
    run_model.regulation = rows[:, 3]
    return rows[:, 0], rows[:, 1], rows[:, 2]


def test_model_follows_its_envelope_equation(compiled):
    time, tank, envelope = run_model(compiled, MODEL)
    expected, final = envelope_equation(MODEL, time)
    assert envelope[time < EN] == pytest.approx(MODEL["seed"], rel=1e-3)
    assert envelope[-1] == pytest.approx(final, rel=2e-3)
    grown = time[np.argmax(envelope >= 0.9 * final)]
    grown_expected = time[np.argmax(expected >= 0.9 * final)]
    assert grown == pytest.approx(grown_expected, abs=0.3e-9)

    result = startup.startup(time, tank, EN)
    assert result.amplitude_v == pytest.approx(final, rel=3e-3)
    assert result.freq_ghz == pytest.approx(1.0, rel=1e-3)


def test_model_waits_for_its_bias(compiled):
    slow = dict(MODEL, tau_bias=8e-9, tau_delay=2e-9)
    fast_time, _, fast = run_model(compiled, MODEL)
    slow_time, _, slow_envelope = run_model(compiled, slow)
    final = slow_envelope[-1]
    assert final == pytest.approx(fast[-1], rel=2e-3)
    # the seed decays with 2Q/w0 until the gain passes 1, so the slow bias costs more than its own delay
    delay = slow_time[np.argmax(slow_envelope >= 0.9 * final)] - fast_time[np.argmax(fast >= 0.9 * final)]
    assert delay > 10e-9
    assert np.min(slow_envelope) < 0.5 * MODEL["seed"]


def test_output_conductance_keeps_the_small_signal_growth(compiled):
    loaded = dict(MODEL, g_out=2e-4)
    time, _, envelope = run_model(compiled, loaded)
    expected, final = envelope_equation(loaded, time)
    assert final > 1.05 * envelope_equation(MODEL, time)[1]
    assert envelope[-1] == pytest.approx(final, rel=2e-3)

    # while the seed is small, the growth is (w0 / 2Q)(a - 1) of the loaded tank whatever g_out
    early = (time > EN + 1e-9) & (time < EN + 6e-9)
    slope = np.polyfit(time[early], np.log(envelope[early]), 1)[0]
    assert slope == pytest.approx(2 * math.pi * MODEL["f0"] / (2 * MODEL["q"]) * (MODEL["a"] - 1), rel=0.02)
    grown = time[np.argmax(envelope >= 0.9 * final)]
    assert grown == pytest.approx(time[np.argmax(expected >= 0.9 * final)], abs=0.3e-9)


# the amplitude loop

# F + R with F half the tail: the open-loop amplitude is 0.600 V with R on and 0.281 V with F alone
REGULATED = dict(MODEL, fixed_share=0.5, gain_exponent=0.5, target=0.45, attack_begin=0.40, attack_end=0.55,
                 rate=5.0e7, slew_rate=2.0e7, steer_center=0.9, steer_width=0.08, t_arm=10e-9, tau_reg=10e-12)
LOOP_STOP = 400e-9
LOOP_STEP = 20e-12


def share_amplitude(parameters, share):
    """Steady amplitude with the tail at share of F + R, where the limiter's effective gain is 1."""
    a_share = parameters["a"] * share ** parameters["gain_exponent"]
    limit = 4 / math.pi * parameters["i_tail"] * share * parameters["r_t"] * (1 - parameters["n"]) ** 2
    m = parameters["sharpness"]
    return limit * (a_share ** m - 1) ** (1 / m) / a_share


def steal_of(parameters, amplitude):
    """The attack pair's share of the steering unit: 1/20 at attack_begin, 1 at attack_end, 2 at most."""
    span = parameters["attack_end"] - parameters["attack_begin"]
    return 2 / (1 + math.exp(-math.log(39) * (amplitude - parameters["attack_end"]) / span))


def bisect(function, low, high, steps=80):
    """Root of an increasing function between low and high."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def attack_equilibrium(parameters):
    """Lowest amplitude that the attack alone holds, with the integrator at R on.

    The envelope is a first-order system, so with no delay in the attack it
    cannot pass this point on its way up.
    """
    fixed = parameters["fixed_share"]
    return bisect(lambda amplitude: amplitude - share_amplitude(
        parameters, fixed + (1 - fixed) * max(1 - steal_of(parameters, amplitude), 0)), 0.3, parameters["attack_end"])


def test_steal_has_its_knee_where_named():
    assert steal_of(REGULATED, REGULATED["attack_begin"]) == pytest.approx(0.05, rel=1e-9)
    assert steal_of(REGULATED, REGULATED["attack_end"]) == pytest.approx(1.0, rel=1e-9)


def test_loop_settles_at_its_target_with_r_partly_on(compiled):
    time, tank, envelope = run_model(compiled, REGULATED, LOOP_STOP, LOOP_STEP)
    regulation = run_model.regulation
    assert envelope[-1] == pytest.approx(REGULATED["target"], rel=2e-3)

    # R as the steady state asks: the share of F + R whose own amplitude is the target
    share = bisect(lambda s: share_amplitude(REGULATED, s) - REGULATED["target"], 0.5, 1.0)
    expected = (share - 0.5) / 0.5
    assert 0.2 < expected < 0.8
    assert regulation[-1] == pytest.approx(expected, abs=5e-3)
    before = time < EN + REGULATED["t_arm"] - 0.5e-9
    assert np.all(regulation[before] > 0.995)

    result = startup.startup(time, tank, EN)
    assert result.amplitude_v == pytest.approx(REGULATED["target"], rel=3e-3)


def test_unreachable_target_leaves_the_open_loop_amplitude(compiled):
    parameters = dict(REGULATED, target=0.9, attack_begin=0.85, attack_end=1.0)
    _, _, envelope = run_model(compiled, parameters, LOOP_STOP, LOOP_STEP)
    open_loop = share_amplitude(parameters, 1.0)
    assert open_loop == pytest.approx(0.6002, abs=1e-3)
    assert envelope[-1] == pytest.approx(open_loop, rel=2e-3)
    assert run_model.regulation[-1] == pytest.approx(1.0, abs=2e-3)


def test_attack_bounds_the_overshoot(compiled):
    # a slow integrator leaves the start to the attack alone
    slow = dict(REGULATED, rate=1.0e3, slew_rate=1.0e3)
    bound = attack_equilibrium(slow)
    assert REGULATED["target"] < bound < REGULATED["attack_end"]
    _, _, envelope = run_model(compiled, slow, 150e-9, LOOP_STEP)
    assert np.max(envelope) == pytest.approx(bound, rel=5e-3)
    assert np.max(envelope) <= bound * 1.002

    # A lag of tau_reg in the regulated part lets the envelope grow for about
    # that long past the bound, at most at the full small-signal rate.
    lagged = dict(slow, tau_reg=0.5e-9)
    growth = 2 * math.pi * MODEL["f0"] / (2 * MODEL["q"]) * (MODEL["a"] - 1)
    _, _, envelope = run_model(compiled, lagged, 150e-9, LOOP_STEP)
    assert bound < np.max(envelope) <= bound * math.exp(growth * lagged["tau_reg"])

    # without the attack the start runs up to the open-loop amplitude
    unguarded = dict(slow, attack_begin=5.0, attack_end=6.0)
    _, _, envelope = run_model(compiled, unguarded, 150e-9, LOOP_STEP)
    assert np.max(envelope) > 0.98 * share_amplitude(unguarded, 1.0)


def test_integrator_is_held_until_armed(compiled):
    # no attack and a late arming: the start reaches the open-loop amplitude, then the integrator pulls it back
    late = dict(REGULATED, t_arm=60e-9, attack_begin=5.0, attack_end=6.0)
    time, _, envelope = run_model(compiled, late, LOOP_STOP, LOOP_STEP)
    held = time < EN + late["t_arm"] - 0.5e-9
    assert np.max(envelope[held]) > 0.98 * share_amplitude(late, 1.0)
    assert np.all(run_model.regulation[held] > 0.995)
    assert envelope[-1] == pytest.approx(late["target"], rel=3e-3)


# devices under a block, for the bank's stress

BANK = """
.subckt section p n tb vss
xc p v cap_cmim w=5u l=5u
xs v tb vss vss sg13_lv_nmos w=2u l=0.13u
xr v n vss rppd w=0.5u l=10u
.ends section
.subckt bank dp dn t0 vdd vss
xinv tb t0 vdd vss sg13g2_inv_1
xd0 dp dn tb vss section
xp dp tb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bank
"""


def test_devices_map_ports_and_inner_nets(tmp_path):
    nets = {"dp": "xdut.dp", "dn": "xdut.dn", "t0": "t0", "vdd": "vdd", "vss": "0"}
    found = dict(devices(BANK, tmp_path, "bank", "xdut.xbank", nets))
    assert found == {
        "xdut.xbank.xd0.xs": ["xdut.xbank.xd0.v", "xdut.xbank.tb", "0", "0"],
        "xdut.xbank.xp": ["xdut.dp", "xdut.xbank.tb", "vdd", "vdd"],
    }


def test_devices_need_every_port(tmp_path):
    with pytest.raises(NetlistError):
        devices(BANK, tmp_path, "bank", "xdut.xbank", {"dp": "dp"})


def test_devices_of_a_missing_block_fail(tmp_path):
    with pytest.raises(NetlistError):
        devices(BANK, tmp_path, "nobank", "xdut.xbank", {})


# the regulator's block-run measurements

@pytest.fixture(scope="module")
def bench():
    from measure import ngspice
    return ngspice.bench_module("model")


def test_steering_fit_recovers_its_curve(bench):
    voltage = np.linspace(0, 1.2, 121)
    current = 0.85e-3 + 0.85e-3 * (1 + np.tanh((voltage - 0.62) / 0.07)) / 2
    fixed, centre, width = bench.steering_fit(voltage, current)
    assert fixed == pytest.approx(0.5, abs=1e-3)
    assert centre == pytest.approx(0.62, abs=1e-3)
    assert width == pytest.approx(0.07, rel=0.01)

    # an unequal split gives its own share
    fixed, _, _ = bench.steering_fit(voltage, 0.5e-3 + 1.5e-3 * (1 + np.tanh((voltage - 0.62) / 0.07)) / 2)
    assert fixed == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("case", ["falling", "flat", "short", "nan"])
def test_steering_fit_refuses_a_bad_sweep(bench, case):
    voltage = np.linspace(0, 1.2, 121)
    current = 0.85e-3 + 0.85e-3 * (1 + np.tanh((voltage - 0.62) / 0.07)) / 2
    if case == "falling":
        current = current[::-1]
    elif case == "flat":
        current = np.full_like(voltage, 1e-3)
    elif case == "short":
        voltage, current = voltage[:5], current[:5]
    else:
        current[40] = np.nan
    with pytest.raises(MeasureError):
        bench.steering_fit(voltage, current)


@pytest.mark.parametrize("exponent", [0.5, 0.8])
def test_gain_exponent_known(bench, exponent):
    current = np.linspace(0.4e-3, 1.7e-3, 40)
    assert bench.gain_exponent(current, 0.02 * (current / 1e-3) ** exponent) == pytest.approx(exponent, abs=1e-6)


def test_gain_exponent_refuses_a_bad_sweep(bench):
    current = np.linspace(0.4e-3, 1.7e-3, 40)
    with pytest.raises(MeasureError):
        bench.gain_exponent(current, -0.02 * current)
    with pytest.raises(MeasureError):
        bench.gain_exponent(np.full(40, 1e-3), np.full(40, 0.02))


def attack_curve(begin, end, steered=0.999):
    amplitude = np.linspace(0.3, 1.4, 200)
    steal = 2 / (1 + np.exp(-math.log(39) * (amplitude - end) / (end - begin)))
    return amplitude, np.maximum(steered - steal, 0)


@pytest.mark.parametrize("begin, end", [(0.80, 0.98), (0.70, 1.10)])
def test_attack_fit_recovers_begin_and_end(bench, begin, end):
    amplitude, share = attack_curve(begin, end)
    fitted = bench.attack_fit(amplitude, share, 0.999)
    assert fitted == pytest.approx((begin, end), abs=2e-3)


def test_attack_fit_refuses_a_bad_curve(bench):
    amplitude, share = attack_curve(0.8, 0.98)
    with pytest.raises(MeasureError):
        bench.attack_fit(amplitude, np.full_like(share, 0.999), 0.999)
    with pytest.raises(MeasureError):
        bench.attack_fit(amplitude[::-1], share[::-1], 0.999)
    garbled = share.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        bench.attack_fit(amplitude, garbled, 0.999)


def test_target_crossing_known(bench):
    amplitude = np.linspace(0.5, 1.2, 50)
    target, slope = bench.target_crossing(amplitude, 12e-6 * (0.85 - amplitude))
    assert target == pytest.approx(0.85, abs=1e-6)
    assert slope == pytest.approx(12e-6, rel=1e-6)
    # the other sign is an OTA wired the wrong way round
    with pytest.raises(MeasureError):
        bench.target_crossing(amplitude, -12e-6 * (0.85 - amplitude))
    with pytest.raises(MeasureError):
        bench.target_crossing(amplitude, 12e-6 * (1.5 - amplitude))


def test_saturation_current_known(bench):
    # 20 uA tanh with 15 uA/V, 0.5 V past the target: 20 tanh(0.375) = 7.166 uA
    assert bench.saturation_current(15e-6, 0.5, 20e-6 * math.tanh(0.375)) == pytest.approx(20e-6, rel=1e-4)
    assert bench.saturation_current(15e-6, 0.5, 7.5e-6) == pytest.approx(75e-6)
    with pytest.raises(MeasureError):
        bench.saturation_current(15e-6, 0.5, -7e-6)


def test_settling_time_known(bench):
    time = np.linspace(0, 1000e-9, 10001)
    envelope = 0.85 * (1 + 0.2 * np.exp(-time / 50e-9))
    # over 20 ns the envelope moves by 0.2 e^(-t/50) (1 - e^(-0.4)) / (1 + 0.2 e^(-t/50)), under 1%
    # once 0.2 e^(-t/50) < 0.01 / 0.31968 = 0.03128, so from 50 ns ln(0.2 / 0.03128) = 92.8 ns
    assert bench.settling_time(time, envelope) == pytest.approx(92.8e-9, abs=0.3e-9)
    # a rise that still moves 1.1% in the last 20 ns of its run
    with pytest.raises(MeasureError):
        bench.settling_time(time[:3001], 1 - 0.8 * np.exp(-time[:3001] / 100e-9))
    with pytest.raises(MeasureError):
        bench.settling_time(time, -envelope)


def test_cycle_means_known(bench):
    time = np.linspace(0, 20e-9, 20001)
    value = 3e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time) + 1e-4 * (time > 10e-9)
    centres, means = bench.cycle_means(time, value, 1e-9, 2e-9, 18e-9)
    assert centres.size == 16
    assert means[:8] == pytest.approx(np.full(8, 3e-3), rel=1e-4)
    assert means[8:] == pytest.approx(np.full(8, 3.1e-3), rel=1e-4)
    with pytest.raises(MeasureError):
        bench.cycle_means(time, value, 1e-9, 2e-9, 30e-9)


def test_arming_delay_known(bench):
    time = np.linspace(0, 60e-9, 6001)
    en = 1.2 * np.clip((time - 5e-9) / 0.1e-9, 0, 1)
    armed = 1.2 * np.clip((time - 34e-9) / 0.1e-9, 0, 1)
    data = {"time": time, "en": en, "armed": armed}
    assert bench.arming_delay(data, 1.2) == pytest.approx(29e-9, abs=0.05e-9)
    with pytest.raises(MeasureError):
        bench.arming_delay(dict(data, armed=np.zeros_like(time)), 1.2)


def test_regulation_figures_known(bench):
    # gates driven as the bench drives them, a gate-to-drain ratio of 0.8, so the amplitude is 2.5 times the gate peak
    period = 1e-9
    start = 55e-9
    time = np.arange(0, start + bench.DRIVE_RAMP + 10e-9, 10e-12)
    gate = bench.DRIVE_LOW + (bench.DRIVE_HIGH - bench.DRIVE_LOW) * np.clip((time - start) / bench.DRIVE_RAMP, 0, 1)
    amplitude = 2.5 * gate
    begin, end, target = 0.90, 1.05, 0.85
    steal = 2 / (1 + np.exp(-math.log(39) * (amplitude - end) / (end - begin)))
    share = np.maximum(0.5 - steal, 0)
    # the driven tail falls by 8% over the foot of the ramp and rises by 3% at its top
    lift = 1 - 0.08 * np.clip((amplitude - 0.3) / 0.4, 0, 1) + 0.03 * np.clip((amplitude - 1.2) / 0.4, 0, 1)
    ripple = np.sin(2 * np.pi * time / period)
    data = {"time": time, "itail": 1.1e-3 * lift * (0.5 + 0.5 * share) * (1 + 0.02 * ripple),
            "ota": 15e-6 * (target - amplitude) + 5e-6 * ripple}
    found = bench.regulation_figures(data, period, 0.8, 0.5, start)
    assert found["target"] == pytest.approx(target, abs=3e-3)
    assert found["ota_slope"] == pytest.approx(15e-6, rel=0.02)
    assert (found["attack_begin"], found["attack_end"]) == pytest.approx((begin, end), abs=0.01)

    # a ratio taken the wrong way up moves every amplitude
    wrong = bench.regulation_figures(data, period, 1.25, 0.5, start)
    assert wrong["target"] == pytest.approx(target * 0.8 / 1.25, abs=3e-3)


def test_attack_span_bounds_the_steep_fall(bench):
    current = np.concatenate((np.linspace(1.225, 1.21, 20), np.linspace(1.20, 0.86, 8), np.linspace(0.86, 0.89, 20)))
    knee, bottom = bench.attack_span(current)
    assert (knee, bottom) == (19, 27)
    with pytest.raises(MeasureError):
        bench.attack_span(current[:29])
    with pytest.raises(MeasureError):
        bench.attack_span(np.linspace(0.8, 1.2, 40))
