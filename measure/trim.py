"""Trim curve of the switched-capacitor bank and the tester's search for the code."""

from dataclasses import dataclass, replace
from numbers import Real
from pathlib import Path

import numpy as np

BITS = 6
CODES = 1 << BITS
UNTRIMMED = 32
TARGET_GHZ = 1.0
REFINE_BUDGET = 3
HEADER = "code,freq_ghz"


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    low_ghz: float
    high_ghz: float
    step_max_pct: float
    monotonic: int


@dataclass(frozen=True)
class Approximation:
    k: int
    measured: tuple


@dataclass(frozen=True)
class Trim:
    code: int
    freq_ghz: float
    k: int
    measured: tuple
    status: str
    monotonic: bool


def _frequency(value, what):
    if value is None:
        raise TrimError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimError(f"{what} is not a number ({value!r})")
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise TrimError(f"{what} must be finite and positive, not {value:g}")
    return value


def _code(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < CODES:
        raise TrimError(f"{what} must be a code from 0 to {CODES - 1}, not {value!r}")
    return int(value)


# curves

def check_curve(curve):
    """The curve as an array of 64 frequencies, index = code."""
    if curve is None:
        raise TrimError("the curve is missing")
    try:
        values = np.asarray(curve, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("the curve is not a list of numbers") from None
    if values.shape != (CODES,):
        raise TrimError(f"a curve holds {CODES} frequencies, not an array of shape {values.shape}")
    bad = np.flatnonzero(~np.isfinite(values) | (values <= 0))
    if bad.size:
        raise TrimError(f"code {bad[0]} has frequency {values[bad[0]]:g}")
    return values


def curve_from_resonances(f_zero, f_bits):
    """Frequencies of all 64 codes from the resonance at code 0 and with each bit alone (bit 0 first).

    Bit b adds r_b = (f_zero / f_b)^2 - 1 of the code-0 capacitance, and a
    code resonates at f_zero / sqrt(1 + sum of r_b over its set bits).
    """
    f_zero = _frequency(f_zero, "the resonance at code 0")
    if f_bits is None or isinstance(f_bits, (str, bytes)):
        raise TrimError("the resonances of the bits are missing")
    f_bits = list(f_bits)
    if len(f_bits) != BITS:
        raise TrimError(f"{len(f_bits)} bit resonances, {BITS} expected")

    ratios = np.empty(BITS)
    for bit, value in enumerate(f_bits):
        value = _frequency(value, f"the resonance of bit {bit} (trim{bit})")
        if not value < f_zero:
            raise TrimError(f"bit {bit} (trim{bit}) resonates at {value:g}, not below {f_zero:g} at code 0, so it adds no capacitance")
        ratios[bit] = (f_zero / value) ** 2 - 1

    codes = np.arange(CODES)
    set_bits = (codes[:, None] >> np.arange(BITS)) & 1
    return f_zero / np.sqrt(1 + set_bits @ ratios)


def monotonic(curve):
    """True where the frequency falls at every code step."""
    values = check_curve(curve)
    return bool(np.all(np.diff(values) < 0))


def figures(curve):
    values = check_curve(curve)
    steps = 100 * np.abs(values[:-1] - values[1:]) / values[1:]
    return Figures(float(values.min()), float(values.max()), float(steps.max()), int(monotonic(values)))


# search

def _consistent(points):
    return all(fa > fb for ca, fa in points for cb, fb in points if ca < cb)


class _Meter:
    """Measures a code on a curve or through a callable, and logs every measurement."""

    def __init__(self, measure):
        if callable(measure):
            self.curve = None
            self.function = measure
        else:
            self.curve = check_curve(measure)
            self.function = lambda code: self.curve[code]
        self.measured = []

    def __call__(self, code):
        freq = _frequency(self.function(code), f"the frequency at code {code}")
        self.measured.append((code, freq))
        return freq

    def monotonic(self):
        if self.curve is not None:
            return monotonic(self.curve)
        return _consistent(self.measured)


def successive_approximation(measure, target=TARGET_GHZ):
    """The tester's search from the MSB: k is the largest code at or above target on a monotonic curve."""
    target = _frequency(target, "the target")
    meter = _Meter(measure)
    k = 0
    for bit in reversed(range(BITS)):
        code = k | 1 << bit
        if meter(code) >= target:
            k = code
    return Approximation(k, tuple(meter.measured))


def refine(measure, k, target=TARGET_GHZ, budget=REFINE_BUDGET):
    """Measure k and k + 1, step once toward target if they do not bracket it, keep the closest.

    The status is bracketed, stepped, below_range (code 0 was measured below
    target), above_range (code 63 was measured at or above target) or
    unbracketed (the step was needed but the budget was spent). Monotonic is false where the
    measurements contradict a falling curve, or on a curve that is not
    monotonic anywhere.
    """
    target = _frequency(target, "the target")
    k = _code(k, "k")
    if isinstance(budget, bool) or not isinstance(budget, (int, np.integer)) or budget < 2:
        raise TrimError(f"the budget must be a whole number of at least 2 measurements, not {budget!r}")
    meter = _Meter(measure)

    pair = [k, k + 1] if k + 1 < CODES else [k]
    values = {code: meter(code) for code in pair}
    above = [values[code] >= target for code in pair]
    if all(above):
        following, edge = pair[-1] + 1, "above_range"
    elif not any(above):
        following, edge = k - 1, "below_range"
    else:
        following, edge = None, None

    if following is None:
        status = "bracketed"
    elif not 0 <= following < CODES:
        status = edge
    elif len(meter.measured) < budget:
        values[following] = meter(following)
        status = "stepped"
        if following == CODES - 1 and values[following] >= target:
            status = "above_range"
        elif following == 0 and values[following] < target:
            status = "below_range"
    else:
        status = "unbracketed"

    # ties keep the code measured first, which is k
    code = min(values, key=lambda code: abs(values[code] - target))
    return Trim(code, values[code], k, tuple(meter.measured), status, meter.monotonic())


def search(measure, target=TARGET_GHZ, budget=REFINE_BUDGET):
    """The successive approximation and the refinement, both on one curve or callable."""
    approximation = successive_approximation(measure, target)
    trim = refine(measure, approximation.k, target, budget)
    measured = approximation.measured + trim.measured
    consistent = trim.monotonic if not callable(measure) else _consistent(measured)
    return replace(trim, measured=measured, monotonic=consistent)


# errors

def error_pct(freq, target=TARGET_GHZ):
    freq = _frequency(freq, "the frequency")
    target = _frequency(target, "the target")
    return 100 * (freq / target - 1)


def drift_pct(freq, reference):
    freq = _frequency(freq, "the frequency")
    reference = _frequency(reference, "the reference frequency")
    return 100 * (freq / reference - 1)


# curve files

def write_curve(path, curve):
    values = check_curve(curve)
    lines = [HEADER] + [f"{code},{value:.12g}" for code, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None

    rows = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows or rows[0][1].replace(" ", "") != HEADER:
        raise TrimError(f"{path}: the first line must be {HEADER}")

    values = {}
    for number, line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) != 2:
                raise ValueError
            code, freq = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: garbled row {line!r}") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        if code in values:
            raise TrimError(f"{path}:{number}: code {code} is repeated")
        values[code] = freq

    missing = sorted(set(range(CODES)) - set(values))
    if missing:
        raise TrimError(f"{path}: code {missing[0]} is missing ({len(missing)} codes in all)")
    try:
        return check_curve([values[code] for code in range(CODES)])
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None
