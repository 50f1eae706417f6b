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


def run_model(folder, parameters, stop=100e-9):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'startup.osdi'}\n")
    (folder / "deck.sp").write_text(f"""startup model alone
ven en 0 pwl(0 0 {EN} 0 {EN + 100e-12} 1.2)
nstartup outp outn envelope en 0 startup_model {words}
.model startup_model wakeclk_startup
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop} 0 5p
let tank = v(outp) - v(outn)
let envelope = v(envelope)
wrdata model.dat tank envelope
quit
.endc
.end
""")
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = np.loadtxt(folder / "model.dat", skiprows=1)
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
