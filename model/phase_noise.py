"""Phase noise of the Armstrong pair, after Phase noise analysis in CMOS differential Armstrong oscillator topology (Chlis, Pepe, Zito), Section 2."""

import dataclasses
import math
import os
import sys
import tomllib

# Keep numpy's BLAS on one thread, because its idle threads spin on cores that
# the simulations share.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

BOLTZMANN = 1.380649e-23
N_DEVICES = 2  # N of equations 12, 13 and 20
GRID_POINTS = 4096
HARMONICS = tuple(range(2, 8))
SWEEP_GAINS = (2.0, 2.5, 3.0, 3.5, 4.0)
REPORT_OFFSET_HZ = 1.0e6

# A lower point this close to the floor leaves its flicker part in the rounding
# of the printed PSD, so it is refused rather than fitted.
MIN_FLICKER_EXCESS = 0.05

QUANTITIES = {
    "f0_hz": "oscillation frequency f0",
    "R_T_ohm": "tank resistance R_T",
    "L_T_h": "tank inductance L_T",
    "C_p_f": "tank capacitance C_p",
    "n": "tank ratio n = Z_G/(Z_D + Z_G)",
    "V_tank_v": "tank amplitude V_tank",
    "g_m1_s": "pair transconductance g_m1",
    "i_d_a": "pair drain current",
    "v_ov_v": "pair overdrive V_GS - V_T",
    "w_m": "pair width W",
    "l_m": "pair length L",
    "temperature_k": "temperature T",
    "drain_noise_points": "pair drain-noise points [[f, S_i], ...]",
}
OPTIONAL_QUANTITIES = {
    "tail_noise_2f0_a2_hz": "tail drain noise at 2 f0",
    "g_m1_start_s": "pair transconductance at start-up, R on",
    "regulated_noise_2f0_a2_hz": "regulated tail part's drain noise at 2 f0",
    "regulated_noise_1mhz_a2_hz": "regulated tail part's drain noise at 1 MHz",
    "loop_input_noise_1mhz_v2_hz": "detector and OTA noise at the OTA input, at 1 MHz",
    "loop_gain_a_v": "tail current per volt at the OTA input, inside the loop's bandwidth",
    "loop_crossover_hz": "amplitude loop crossover",
    "pushing_hz_a": "frequency pushing by the tail current",
}

# Inputs that only make sense together; the regulated terms need all of them.
REGULATED_QUANTITIES = ("regulated_noise_2f0_a2_hz", "regulated_noise_1mhz_a2_hz", "loop_input_noise_1mhz_v2_hz",
                        "loop_gain_a_v", "loop_crossover_hz", "pushing_hz_a")


def _check_positive(name, value, label):
    if value is None:
        raise ValueError(f"{name}: {label} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: {label} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: {label} must be positive and finite, got {value!r}")


def _check_points(points):
    name = "drain_noise_points"
    label = QUANTITIES[name]
    if isinstance(points, (str, bytes)) or not hasattr(points, "__len__"):
        raise ValueError(f"{name}: {label} must be a list of pairs, got {points!r}")
    if len(points) < 2:
        raise ValueError(f"{name}: {label} needs at least two points, got {len(points)}")
    for point in points:
        if isinstance(point, (str, bytes)) or not hasattr(point, "__len__") or len(point) != 2:
            raise ValueError(f"{name}: every point must be [frequency_hz, psd_a2_hz], got {point!r}")
        _check_positive(name, point[0], "noise frequency")
        _check_positive(name, point[1], "drain-noise PSD")
    if len({point[0] for point in points}) != len(points):
        raise ValueError(f"{name}: two points share a frequency")


@dataclasses.dataclass(frozen=True)
class Inputs:
    """Tank, pair operating point and .noise results at one corner, in SI units."""

    f0_hz: float
    R_T_ohm: float
    L_T_h: float
    C_p_f: float
    n: float
    V_tank_v: float
    g_m1_s: float
    i_d_a: float
    v_ov_v: float
    w_m: float
    l_m: float
    temperature_k: float
    drain_noise_points: tuple
    tail_noise_2f0_a2_hz: float | None = None
    g_m1_start_s: float | None = None
    regulated_noise_2f0_a2_hz: float | None = None
    regulated_noise_1mhz_a2_hz: float | None = None
    loop_input_noise_1mhz_v2_hz: float | None = None
    loop_gain_a_v: float | None = None
    loop_crossover_hz: float | None = None
    pushing_hz_a: float | None = None

    def __post_init__(self):
        for name, label in QUANTITIES.items():
            if name == "n":
                _check_positive(name, self.n, label)
                if self.n >= 1:
                    raise ValueError(f"n: {label} must lie between 0 and 1, got {self.n!r}")
            elif name == "drain_noise_points":
                _check_points(self.drain_noise_points)
            else:
                _check_positive(name, getattr(self, name), label)
        for name, label in OPTIONAL_QUANTITIES.items():
            if getattr(self, name) is not None:
                _check_positive(name, getattr(self, name), label)
        given = [name for name in REGULATED_QUANTITIES if getattr(self, name) is not None]
        if given and len(given) != len(REGULATED_QUANTITIES):
            missing = [name for name in REGULATED_QUANTITIES if name not in given]
            raise ValueError(f"{missing[0]}: {OPTIONAL_QUANTITIES[missing[0]]} is missing, "
                             f"and the regulated terms need it beside {given[0]}")

        # unit slips
        resonance = 1 / (2 * math.pi * math.sqrt(self.L_T_h * self.C_p_f))
        if not 0.8 < resonance / self.f0_hz < 1.25:
            raise ValueError(
                f"f0_hz: 1/(2 pi sqrt(L_T C_p)) is {resonance:.4g} Hz against f0 = "
                f"{self.f0_hz:.4g} Hz, check the units of L_T_h and C_p_f")

    @property
    def regulated(self):
        return self.pushing_hz_a is not None


def inputs_from_dict(values):
    """Inputs from a plain dict, as a bench script or a TOML file gives them."""
    known = set(QUANTITIES) | set(OPTIONAL_QUANTITIES)
    unknown = sorted(set(values) - known)
    if unknown:
        raise ValueError(f"unknown input {', '.join(unknown)}")
    for name, label in QUANTITIES.items():
        if values.get(name) is None:
            raise ValueError(f"{name}: {label} is missing")

    arguments = dict(values)
    points = values["drain_noise_points"]
    if isinstance(points, (list, tuple)):
        arguments["drain_noise_points"] = tuple(
            tuple(point) if isinstance(point, (list, tuple)) else point for point in points)
    return Inputs(**arguments)


def load_inputs(path):
    """Inputs from a TOML file."""
    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None

    # Test cases keep their hand-worked answers under [expected], which the model never reads.
    values.pop("expected", None)
    return inputs_from_dict(values)


# Pair drain noise

@dataclasses.dataclass(frozen=True)
class DrainNoise:
    floor_a2_hz: float
    flicker_a2: float

    @property
    def corner_hz(self):
        return self.flicker_a2 / self.floor_a2_hz


def drain_noise_fit(points):
    """Thermal floor S_th and flicker coefficient A of S_i(f) = S_th + A/f.

    The highest point sits on the floor. Each lower point gives A from its
    excess over the highest one, and A is their geometric mean so that each
    decade counts the same. Where the simulated slope is not exactly 1/f the
    points disagree, and the ones nearest the offsets of interest matter most.
    """
    ordered = sorted((float(f), float(s)) for f, s in points)
    top_frequency, top_psd = ordered[-1]

    coefficients = []
    for frequency, psd in ordered[:-1]:
        if psd < (1 + MIN_FLICKER_EXCESS) * top_psd:
            raise ValueError(
                f"drain_noise_points: {psd:.4g} A^2/Hz at {frequency:.4g} Hz is within "
                f"{MIN_FLICKER_EXCESS:.0%} of the floor {top_psd:.4g} A^2/Hz, so it gives no flicker part")
        coefficients.append((psd - top_psd) / (1 / frequency - 1 / top_frequency))
    flicker = math.exp(np.mean(np.log(coefficients)))
    floor = top_psd - flicker / top_frequency

    if flicker / top_frequency > 0.1 * top_psd:
        raise ValueError(
            f"drain_noise_points: the highest point ({top_frequency:.4g} Hz) is not on the thermal "
            f"floor, flicker is {flicker / top_frequency / top_psd:.0%} of it")
    return DrainNoise(floor, flicker)


def excess_noise_factor(noise, g_m1, temperature):
    """gamma of equation 21."""
    return noise.floor_a2_hz / (4 * BOLTZMANN * temperature * g_m1)


# Gain and conduction angle

def excess_gain(g_m1, R_T, n):
    """Small-signal loop gain a, equation 17 with g_m1 in place of G_m1."""
    return g_m1 * R_T * n * (1 - n)


def steady_state_gm1_rt(n):
    """Equation 17 with G_m1 = I_1/V_1."""
    return 1 / (n * (1 - n))


def large_signal_fraction(phi):
    """Equation 19, G_m1 over beta V_1."""
    return 2 / (15 * math.pi) * phi**5 * (1 - 11 * phi**2 / 42)


def excess_gain_from_phi(phi):
    """Excess gain set by the conduction angle, from equations 14, 16, 17 and 19.

    At the bias point equation 16 gives g_m1 = beta V_1 cos(Phi), and in steady
    state equation 17 makes a = g_m1 R_T n(1 - n) equal to g_m1/G_m1.
    """
    return math.cos(phi) / large_signal_fraction(phi)


def phi_from_excess_gain(gain, iterations=60):
    """Half conduction angle Phi for an excess gain, by bisection.

    a(Phi) falls steadily from very large values near 0 to 0 at pi/2.
    """
    low, high = 0.05, math.pi / 2
    if not excess_gain_from_phi(high) < gain < excess_gain_from_phi(low):
        raise ValueError(f"excess gain {gain!r} is outside the conduction-angle relation")
    for _ in range(iterations):
        middle = (low + high) / 2
        if excess_gain_from_phi(middle) > gain:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def phi_eq14(v_ov, V_1):
    """Equation 14."""
    if v_ov >= V_1:
        raise ValueError(
            f"equation 14: overdrive {v_ov!r} V is not below V_1 = {V_1!r} V, so Phi is undefined")
    return math.acos(v_ov / V_1)


# Effective ISF, equations 11 and 13

def _phase_grid(points):
    return -math.pi + 2 * math.pi * np.arange(points) / points


def _pulse(phase, phi):
    return np.where(np.abs(phase) < phi, (np.cos(phase) - math.cos(phi)) ** 2, 0.0)


def harmonic_current(phi, k, points=GRID_POINTS):
    """Fourier coefficient k of the square-law pulse (cos phi - cos Phi)^2."""
    phase = _phase_grid(points)
    return float(2 * np.mean(_pulse(phase, phi) * np.cos(k * phase)))


def effective_isf(phi, q_tank, harmonics=HARMONICS, points=GRID_POINTS):
    """dc value and mean square of the effective ISF of the pair's flicker current."""
    phase = _phase_grid(points)
    fundamental = harmonic_current(phi, 1, points)

    # tank waveform derivatives, harmonics through Z(k w0)/R_T
    slope = -np.sin(phase)
    curvature = -np.cos(phase)
    for k in harmonics:
        impedance = 1 / (1 + 1j * q_tank * (k - 1 / k))
        amplitude = harmonic_current(phi, k, points) / fundamental * abs(impedance)
        angle = np.angle(impedance)
        slope -= k * amplitude * np.sin(k * phase + angle)
        curvature -= k**2 * amplitude * np.cos(k * phase + angle)

    # waveform ISF times the g_m1 modulation of equation 16
    isf = slope / (slope**2 + curvature**2)
    conducting = np.abs(phase) < phi
    modulation = np.where(conducting, (np.cos(phase) - math.cos(phi)) / (1 - math.cos(phi)), 0.0)
    effective = isf * modulation
    return float(np.mean(effective)), float(np.mean(effective**2))


# Phase-noise terms

def k_mu_n(flicker_a2, l, g_m1, v_ov):
    """K mu_n from the .noise flicker part A = S_fl(f) f, equations 15 and 16.

    Equation 15 at the bias point gives K = A C_ox W L / g_m1^2, and the square
    law behind equation 16 gives mu_n C_ox = g_m1 L / (W V_ov), so C_ox and W cancel.
    """
    return flicker_a2 * l**2 / (g_m1 * v_ov)


def flicker_eq20(n, k_mu, isf_ratio, loading, offset_hz, V_tank, R_T, C_p, l):
    """Equation 20, with isf_ratio = w_1/f^3 / w_1/f and loading = n^2 G_m1 R_T + 1.

    Equations 15 and 16 give S_fl/(cos phi - cos Phi)^2 = K beta^2 V_1^2/(C_ox W L f),
    which times Gamma_rms^2 of equation 12 is (1-n)^2 K mu_n I_1/(2 N^2 L^2 f).
    Equation 13 with equation 11, f = dw/2pi, q_max = V_tank C_p and
    I_1 = V_tank (n^2 G_m1 R_T + 1)/R_T from equations 17 and 18 then gives this.
    """
    dw = 2 * math.pi * offset_hz
    return (math.pi * (1 - n) ** 2 * k_mu / (2 * N_DEVICES) * isf_ratio * loading
            / (dw**3 * V_tank * R_T * C_p**2 * l**2))


def flicker_eq13(inputs, noise, isf_ratio, offset_hz):
    """Equation 13 built up from equations 11, 12, 15, 16, 17 and 18, to check equation 20."""
    n = inputs.n
    beta = inputs.g_m1_s / inputs.v_ov_v
    k_over_cox = noise.flicker_a2 * inputs.w_m * inputs.l_m / inputs.g_m1_s**2

    V_1 = n * inputs.V_tank_v
    I_1 = V_1 * (n**2 * steady_state_gm1_rt(n) + 1) / (inputs.R_T_ohm * n)
    isf_rms2 = (1 - n) ** 2 / N_DEVICES**2 * I_1 / (2 * beta * V_1**2)
    isf_dc2 = isf_ratio * isf_rms2

    psd_per_swing2 = k_over_cox * beta**2 * V_1**2 / (inputs.w_m * inputs.l_m * offset_hz)
    q_max = inputs.V_tank_v * inputs.C_p_f
    dw = 2 * math.pi * offset_hz
    return N_DEVICES / (2 * q_max**2 * dw**2) * isf_dc2 * psd_per_swing2


def thermal_eq21(temperature, gamma, n, V_tank, C_p, offset_hz, R_T):
    """Equation 21."""
    dw = 2 * math.pi * offset_hz
    return (BOLTZMANN * temperature * (1 + gamma * (1 - n) / n)
            / (V_tank**2 * C_p**2 * dw**2 * R_T))


def total_eq22(flicker, thermal):
    """Equation 22, in dBc/Hz."""
    return 10 * math.log10(flicker + thermal)


def tail_estimate(tail_psd, V_tank, C_p, offset_hz):
    """Phase noise from the tail's own noise near 2 f0, an estimate outside the paper's expressions.

    The pair steers the tail current into the tank as (i_tail/2) sgn(v), whose
    fundamental is 2/pi of i_tail, and moving a tone from 2 f0 down to f0 halves
    that again. So S_tail/pi^2 enters the tank relation behind equation 21,
    L = S_i/(4 V_tank^2 C_p^2 dw^2), which is equation 21's first term for
    S_i = 4 k_B T/R_T. The third-harmonic path of the switching is left out.
    """
    dw = 2 * math.pi * offset_hz
    return tail_psd / math.pi**2 / (4 * V_tank**2 * C_p**2 * dw**2)


def loop_suppression(crossover_hz, offset_hz):
    """Share of a tail current's own low-frequency noise power that the amplitude loop leaves.

    The integrator makes the loop gain f_c/(j f), so a disturbance of the tail
    is left as f/(f - j f_c) of itself.
    """
    return offset_hz**2 / (offset_hz**2 + crossover_hz**2)


def loop_current_psd(input_psd, gain_a_v, crossover_hz, offset_hz):
    """Tail current noise that the loop makes from noise at its OTA input.

    Inside its bandwidth the loop moves the tail until the detector's output
    follows the noise, gain_a_v amperes a volt; above it the integrator rolls
    off as f_c/f.
    """
    return input_psd * gain_a_v**2 * crossover_hz**2 / (offset_hz**2 + crossover_hz**2)


def flicker_at(psd_1mhz, offset_hz):
    """A low-frequency PSD given at 1 MHz, moved to another offset as 1/f.

    Only the report's own offset is exact; the others assume that flicker
    dominates there, which overstates the noise above its corner.
    """
    return psd_1mhz * REPORT_OFFSET_HZ / offset_hz


def pushing_estimate(current_psd, pushing_hz_a, offset_hz):
    """Phase noise of a low-frequency tail current noise through frequency pushing.

    The tail noise frequency-modulates the tank with K = df/dI_tail, so
    S_phi = K^2 S_I/f^2 and L = S_phi/2.
    """
    return pushing_hz_a**2 * current_psd / (2 * offset_hz**2)


def decibels(value):
    return 10 * math.log10(value)


# Estimates

@dataclasses.dataclass(frozen=True)
class Estimate:
    excess_gain: float
    phi_rad: float
    isf_ratio: float
    corner_1f3_hz: float
    flicker: float
    thermal: float
    tail: float | None
    regulated: float | None = None
    loop: float | None = None

    @property
    def flicker_dbc(self):
        return decibels(self.flicker)

    @property
    def thermal_dbc(self):
        return decibels(self.thermal)

    @property
    def eq22_dbc(self):
        return total_eq22(self.flicker, self.thermal)

    @property
    def total_dbc(self):
        """Every source the inputs give: the pair and tank of equation 22, the tail and the loop where they are known."""
        return decibels(self.flicker + self.thermal + (self.tail or 0.0) + (self.regulated or 0.0) + (self.loop or 0.0))

    @property
    def tail_dbc(self):
        return None if self.tail is None else decibels(self.tail)

    @property
    def regulated_dbc(self):
        return None if self.regulated is None else decibels(self.regulated)

    @property
    def loop_dbc(self):
        return None if self.loop is None else decibels(self.loop)


def evaluate(inputs, gain=None, offset_hz=REPORT_OFFSET_HZ, harmonics=HARMONICS):
    """Phase-noise terms at one offset, at the inputs' own excess gain or at another one.

    Another gain keeps the tank, the amplitude and the device noise, and moves
    only the conduction angle and with it the effective ISF.
    """
    noise = drain_noise_fit(inputs.drain_noise_points)
    gamma = excess_noise_factor(noise, inputs.g_m1_s, inputs.temperature_k)
    if gain is None:
        gain = excess_gain(inputs.g_m1_s, inputs.R_T_ohm, inputs.n)
    if gain <= 1:
        raise ValueError(f"excess gain a = g_m1 R_T n (1 - n) is {gain:.4g}, so the oscillator never starts")

    phi = phi_from_excess_gain(gain)
    q_tank = inputs.R_T_ohm / (2 * math.pi * inputs.f0_hz * inputs.L_T_h)
    isf_dc, isf_rms2 = effective_isf(phi, q_tank, harmonics)
    isf_ratio = isf_dc**2 / isf_rms2
    corner = noise.corner_hz * isf_ratio  # equation 11

    loading = inputs.n**2 * steady_state_gm1_rt(inputs.n) + 1
    flicker = flicker_eq20(
        inputs.n, k_mu_n(noise.flicker_a2, inputs.l_m, inputs.g_m1_s, inputs.v_ov_v),
        isf_ratio, loading, offset_hz, inputs.V_tank_v, inputs.R_T_ohm, inputs.C_p_f, inputs.l_m)
    thermal = thermal_eq21(inputs.temperature_k, gamma, inputs.n, inputs.V_tank_v,
                           inputs.C_p_f, offset_hz, inputs.R_T_ohm)
    tail = None
    if inputs.tail_noise_2f0_a2_hz is not None:
        tail = tail_estimate(inputs.tail_noise_2f0_a2_hz, inputs.V_tank_v, inputs.C_p_f, offset_hz)
    regulated = loop = None
    if inputs.regulated:
        regulated = regulated_estimate(inputs, offset_hz)
        input_psd = flicker_at(inputs.loop_input_noise_1mhz_v2_hz, offset_hz)
        loop = pushing_estimate(loop_current_psd(input_psd, inputs.loop_gain_a_v, inputs.loop_crossover_hz, offset_hz),
                                inputs.pushing_hz_a, offset_hz)
    return Estimate(gain, phi, isf_ratio, corner, flicker, thermal, tail, regulated, loop)


def regulated_estimate(inputs, offset_hz):
    """The regulated tail part's own noise: near 2 f0 as the tail's, and at the offset through pushing,
    less what the loop takes out inside its bandwidth."""
    high = tail_estimate(inputs.regulated_noise_2f0_a2_hz, inputs.V_tank_v, inputs.C_p_f, offset_hz)
    low_psd = flicker_at(inputs.regulated_noise_1mhz_a2_hz, offset_hz) * loop_suppression(inputs.loop_crossover_hz, offset_hz)
    return high + pushing_estimate(low_psd, inputs.pushing_hz_a, offset_hz)


def sweep(inputs, gains=SWEEP_GAINS, offset_hz=REPORT_OFFSET_HZ):
    return [evaluate(inputs, gain, offset_hz) for gain in gains]


def report(inputs):
    """Figures as (name, value) pairs, at 1 MHz offset."""
    noise = drain_noise_fit(inputs.drain_noise_points)
    point = evaluate(inputs)
    figures = [("excess_gain", point.excess_gain)]
    if inputs.g_m1_start_s is not None:
        figures += [("excess_gain_start", excess_gain(inputs.g_m1_start_s, inputs.R_T_ohm, inputs.n)),
                    ("excess_gain_steady", point.excess_gain)]
    figures += [
        ("phi_rad", point.phi_rad),
        ("phi_eq14_rad", phi_eq14(inputs.v_ov_v, inputs.n * inputs.V_tank_v)),
        ("square_law_ratio", inputs.g_m1_s * inputs.v_ov_v / (2 * inputs.i_d_a)),
        ("gamma", excess_noise_factor(noise, inputs.g_m1_s, inputs.temperature_k)),
        ("corner_1f_hz", noise.corner_hz),
        ("isf_ratio", point.isf_ratio),
        ("corner_1f3_hz", point.corner_1f3_hz),
        ("pn_thermal_1mhz_dbc", point.thermal_dbc),
        ("pn_flicker_1mhz_dbc", point.flicker_dbc),
        ("pn_eq22_1mhz_dbc", point.eq22_dbc),
    ]
    if point.tail is not None:
        figures.append(("pn_tail_1mhz_dbc", point.tail_dbc))
    if point.regulated is not None:
        figures += [("pn_regulated_1mhz_dbc", point.regulated_dbc), ("pn_loop_1mhz_dbc", point.loop_dbc)]
    figures.append(("pn_1mhz_dbc", point.total_dbc))

    for estimate in sweep(inputs):
        prefix = "sweep_a" + f"{estimate.excess_gain:.1f}".replace(".", "p")
        figures += [
            (prefix + "_phi_rad", estimate.phi_rad),
            (prefix + "_corner_1f3_hz", estimate.corner_1f3_hz),
            (prefix + "_pn_flicker_1mhz_dbc", estimate.flicker_dbc),
            (prefix + "_pn_thermal_1mhz_dbc", estimate.thermal_dbc),
            (prefix + "_pn_1mhz_dbc", estimate.total_dbc),
        ]
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m model.phase_noise INPUTS.toml", file=sys.stderr)
        return 2
    try:
        figures = report(load_inputs(arguments[0]))
    except (OSError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
