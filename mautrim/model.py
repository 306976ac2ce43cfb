"""mautrim model"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from numpy.polynomial import Chebyshev, Polynomial

from mautrim.measure import HARMONICS
from mautrim.trim import BITS, CODE_MAX, CODE_MIN, covers, sar_search, trim_pins

GAINS = (10, 20)
TEMPERATURES = (-40.0, 27.0, 85.0)
TRIM_TEMPERATURE = 27.0
SIGNAL_FREQUENCY = 10e3
SIGNAL_PP = 1.0
NOISE_BAND = (10.0, 100e3)
OFFSET_LIMIT_UV = 250.0
LOOP_SCALE = 2 * math.pi * 1e6
NEWTON_LIMIT = 20

# threshold mismatch of the kit, per device, in V um (models_global.spice, sw_mm_vth0_*)
PELGROM_V_UM = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8_lvt": 10.89e-3,
}

# The part's own mismatch drift is added at this many sigma, at either sign of the code.
DRIFT_SIGMAS = 3

YIELD_DRAWS = 10000
YIELD_SEED = "mautrim trim yield, ten thousand parts"


class ModelError(Exception):
    """The model cannot be fitted or evaluated."""


# ---------------------------------------------------------------------------------------------
# fitted parameters

@dataclass
class Poly:
    """A Chebyshev series in a scaled variable, as numpy keeps it."""
    coef: list
    domain: list

    @classmethod
    def fit(cls, x, y, degree):
        series = Chebyshev.fit(np.asarray(x, float), np.asarray(y, float), degree)
        return cls(list(map(float, series.coef)), list(map(float, series.domain)))

    @classmethod
    def from_power(cls, coef, domain=(-1.0, 1.0)):
        """The series of a power series in x, for short known polynomials."""
        series = Polynomial(coef).convert(kind=Chebyshev, domain=list(domain))
        return cls(list(map(float, series.coef)), list(map(float, domain)))

    def series(self):
        return Chebyshev(self.coef, domain=self.domain)

    def __call__(self, x):
        return self.series()(x)

    def slope(self, x=0.0):
        return float(self.series().deriv()(x))


@dataclass
class Poly2:
    """A polynomial in two scaled variables: sum of c[j][k] (x / xs)^j (y / ys)^k."""
    coef: list
    scale: list

    @classmethod
    def fit(cls, x, y, z, degrees, scale):
        x = np.asarray(x, float) / scale[0]
        y = np.asarray(y, float) / scale[1]
        terms = [(j, k) for j in range(degrees[0] + 1) for k in range(degrees[1] + 1)]
        matrix = np.stack([x ** j * y ** k for j, k in terms], axis=1)
        solution = np.linalg.lstsq(matrix, np.asarray(z, float), rcond=None)[0]
        coef = np.zeros((degrees[0] + 1, degrees[1] + 1))
        for (j, k), value in zip(terms, solution):
            coef[j, k] = value
        return cls(coef.tolist(), [float(scale[0]), float(scale[1])])

    def __call__(self, x, y):
        return np.polynomial.polynomial.polyval2d(np.asarray(x, float) / self.scale[0],
                                                  np.asarray(y, float) / self.scale[1], np.array(self.coef))

    def slope_x(self, x, y):
        derivative = np.polynomial.polynomial.polyder(np.array(self.coef), axis=0) / self.scale[0]
        return np.polynomial.polynomial.polyval2d(np.asarray(x, float) / self.scale[0],
                                                  np.asarray(y, float) / self.scale[1], derivative)


@dataclass
class Tap:
    """What follows the divider's tap: the feedback and the input-referred noise."""
    beta: Poly                 # V(INN) - V(VREF) against V(OUT) - V(VREF)
    noise_white: float         # V^2/Hz at the input
    noise_corner: float        # Hz


@dataclass
class Fit:
    """Everything the model needs, from the block runs at one corner."""
    corner: str
    temperature: float
    vref: float
    swing: float               # largest output amplitude within the fits, V peak
    taps: dict                 # gain -> Tap
    stage1: Poly2              # current into A against V(INP) - V(INN) - vd0 and V(INN) - V(VREF), A held at va0
    stage2_inverse: Poly       # V(A) - va0 against V(OUT) - V(VREF), OUT loaded by the divider
    g1: float                  # first stage output conductance at A
    c_a: float                 # capacitance from A to ground
    c_c: float                 # capacitance from A to OUT
    va0: float
    vd0: float
    loop_numerator: list       # A(s), OUT over V(INP) - V(INN), coefficients in s / (2 pi 1 MHz)
    loop_denominator: list
    unit_current: float        # A, one DAC unit
    bit_weights: list          # steps, TRIM0 to TRIM5, TRIM5 counting negative
    drift: dict = field(default_factory=dict)      # temperature -> gm1, unit current, vos, mismatch sigma
    mismatch: dict = field(default_factory=dict)   # sigma of the offset and of a unit

    @property
    def gm1(self):
        return abs(float(self.stage1.slope_x(0.0, 0.0)))

    @property
    def a2(self):
        return 1.0 / self.stage2_inverse.slope(0.0)

    def tap(self, gain):
        if gain not in self.taps:
            raise ModelError(f"the model has no fit at a gain of {gain}")
        return self.taps[gain]

    def beta1(self, gain=10):
        return self.tap(gain).beta.slope(0.0)

    def save(self, path):
        data = asdict(self)
        data["taps"] = {str(gain): value for gain, value in data["taps"].items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            data["stage2_inverse"] = Poly(**data["stage2_inverse"])
            data["stage1"] = Poly2(**data["stage1"])
            data["taps"] = {int(gain): Tap(Poly(**tap.pop("beta")), **tap) for gain, tap in data["taps"].items()}
            data["drift"] = {float(key): value for key, value in data.get("drift", {}).items()}
            return cls(**data)
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise ModelError(f"cannot read the fit {path}: {error}") from None


# ---------------------------------------------------------------------------------------------
# gain

def open_loop(fit, frequency):
    """A(j w) of the amplifier, OUT over V(INP) - V(INN), with the divider as load."""
    s = 1j * 2 * math.pi * np.asarray(frequency, float) / LOOP_SCALE
    return np.polyval(fit.loop_numerator[::-1], s) / np.polyval(fit.loop_denominator[::-1], s)


def loop_gain(fit, frequency, gain=10):
    return fit.beta1(gain) * open_loop(fit, frequency)


def closed_loop_gain(fit, frequency, gain=10):
    """OUT over INP with the divider closing the loop at the tap: A / (1 + beta A)."""
    return open_loop(fit, frequency) / (1 + loop_gain(fit, frequency, gain))


def gain_error(fit, frequency=SIGNAL_FREQUENCY, gain=10):
    """Closed-loop gain magnitude against the tap's count of units, as a fraction."""
    return float(abs(closed_loop_gain(fit, frequency, gain)) / gain - 1)


# ---------------------------------------------------------------------------------------------
# distortion

def suppression(fit, order, frequency=SIGNAL_FREQUENCY, gain=10):
    """How far the loop pushes down stage 2's own harmonic of an order: beta gm1 A2 / |G1 + j n w (Cc + CA)|."""
    admittance = fit.g1 + 1j * order * 2 * math.pi * frequency * (fit.c_c + fit.c_a)
    return fit.beta1(gain) * fit.gm1 * abs(fit.a2) / abs(admittance)


def _invert(poly, common, target, guess):
    """Solve poly(x, common) = target sample by sample by Newton's method."""
    x = np.array(guess, float)
    for _ in range(NEWTON_LIMIT):
        step = (poly(x, common) - target) / poly.slope_x(x, common)
        x -= step
        if np.max(np.abs(step)) <= 1e-15 + 1e-12 * np.max(np.abs(x)):
            return x
    raise ModelError("the first stage's polynomial did not invert")


def harmonics(fit, amplitude_pp=SIGNAL_PP, frequency=SIGNAL_FREQUENCY, gain=10, points=256, tolerance=1e-13):
    """Output harmonics of the closed loop with a pure sine at INP, by harmonic balance.

    The loop is solved backwards from the output. For an output wave u, stage 2 sets V(A), node A's
    conductance and capacitances set the first stage's current, the first stage's inverse at the
    common mode of V(INN) sets the difference at its inputs, and the divider adds V(INN). The output
    is corrected until the input that it asks for is a pure sine. Returns the complex amplitudes of
    the output, index n for harmonic n.
    """
    if not amplitude_pp > 0:
        raise ModelError(f"amplitude {amplitude_pp} is not positive")
    if amplitude_pp / 2 > fit.swing * (1 + 1e-9):
        raise ModelError(f"{amplitude_pp:g} Vpp lies beyond the fits, which hold up to {2 * fit.swing:g} Vpp")
    omega = 2 * math.pi * frequency
    t = np.arange(points) / points / frequency
    s = 1j * omega * np.arange(points // 2 + 1)
    stage2_inverse = fit.stage2_inverse.series()
    beta = fit.tap(gain).beta.series()
    beta1 = fit.beta1(gain)
    gm1 = float(fit.stage1.slope_x(0.0, 0.0))
    amplitude = amplitude_pp / 2

    # linearised input against output, harmonic by harmonic, for the update
    jacobian = beta1 + ((fit.g1 + s * (fit.c_a + fit.c_c)) * fit.stage2_inverse.slope(0.0) - s * fit.c_c) / gm1

    def derivative(wave):
        return np.fft.irfft(np.fft.rfft(wave) * s, points)

    drive = amplitude * beta1
    u = amplitude * np.cos(omega * t)
    vd = np.zeros(points)
    for _ in range(200):
        va = stage2_inverse(u) - stage2_inverse(0.0)
        current = fit.g1 * va + (fit.c_a + fit.c_c) * derivative(va) - fit.c_c * derivative(u)
        common = beta(u) - beta(0.0)
        vd = _invert(fit.stage1, common, current + fit.stage1(0.0, 0.0), vd)
        residual = drive * np.cos(omega * t) - (vd + common)
        u = u + np.fft.irfft(np.fft.rfft(residual) / jacobian, points)
        spectrum = np.fft.rfft(u) * 2 / points
        drive *= amplitude / abs(spectrum[1])
        if np.max(np.abs(residual)) < tolerance and abs(abs(spectrum[1]) - amplitude) < tolerance:
            return spectrum
    raise ModelError(f"harmonic balance did not converge at {amplitude_pp} Vpp and {frequency:g} Hz")


def distortion_db(fit, amplitude_pp=SIGNAL_PP, frequency=SIGNAL_FREQUENCY, gain=10):
    """HD2, HD3 and THD (harmonics 2 to 10, as the THD bench sums them) in dB."""
    spectrum = harmonics(fit, amplitude_pp, frequency, gain)
    fundamental = abs(spectrum[1])
    power = sum(abs(spectrum[n]) ** 2 for n in HARMONICS)
    return {
        "hd2_db": 20 * math.log10(abs(spectrum[2]) / fundamental),
        "hd3_db": 20 * math.log10(abs(spectrum[3]) / fundamental),
        "thd_db": 10 * math.log10(power / fundamental ** 2),
    }


def thd_against_amplitude(fit, amplitudes_pp, frequency=SIGNAL_FREQUENCY, gain=10):
    return [distortion_db(fit, amplitude, frequency, gain) for amplitude in amplitudes_pp]


def thd_against_frequency(fit, frequencies, amplitude_pp=SIGNAL_PP, gain=10):
    return [distortion_db(fit, amplitude_pp, frequency, gain) for frequency in frequencies]


# ---------------------------------------------------------------------------------------------
# noise

def noise_density(fit, frequency, gain=10):
    """Input-referred noise density in V/rtHz: S(f) = Sw (1 + fc / f)."""
    tap = fit.tap(gain)
    return np.sqrt(tap.noise_white * (1 + tap.noise_corner / np.asarray(frequency, float)))


def noise_rms(fit, gain=10, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Integral of the density from low to high, in V rms."""
    tap = fit.tap(gain)
    return math.sqrt(tap.noise_white * ((high - low) + tap.noise_corner * math.log(high / low)))


# ---------------------------------------------------------------------------------------------
# offset against trim code

BINARY_WEIGHTS = [1 << bit for bit in range(BITS - 1)] + [-(1 << (BITS - 1))]


def step(fit, temperature=None):
    """Trim step in V at the input: two units moved across the mirror, over gm1."""
    if temperature is None:
        return 2 * fit.unit_current / fit.gm1
    point = fit.drift[float(temperature)]
    return 2 * point["unit_current"] / point["gm1"]


def correction(code, step_v, weights):
    """Offset that the DAC removes at a code, against code 0, from each pin's signed weight in steps.

    Code 0 holds every pin low, so each pin that a code sets high adds its weight (TRIM5 counts -32).
    """
    return step_v * sum(weight * level for weight, level in zip(weights, trim_pins(code)))


def offset_against_code(fit, codes, offset_at_zero=None):
    """Input offset in V at each code, from the untrimmed offset at code 0."""
    base = fit.drift[TRIM_TEMPERATURE]["vos"] if offset_at_zero is None else offset_at_zero
    return [base - correction(code, step(fit), fit.bit_weights) for code in codes]


def bit_weight_error(weights):
    """Largest distance of a pin's signed weight from its two's complement value, in steps."""
    return max(abs(weight - nominal) for weight, nominal in zip(weights, BINARY_WEIGHTS))


# ---------------------------------------------------------------------------------------------
# drift and yield

def worst_slope(values):
    """The steeper of the two slopes from 27 C out to -40 C and to 85 C, signed, of values by temperature."""
    slopes = [(values[temperature] - values[TRIM_TEMPERATURE]) / (temperature - TRIM_TEMPERATURE)
              for temperature in TEMPERATURES if temperature != TRIM_TEMPERATURE]
    return max(slopes, key=abs)


def trimmed_drift(fit, code):
    """Drift in V/C of a part trimmed to a code at 27 C, the worse of the slopes out to -40 C and 85 C.

    On each side the amplifier's offset at code 0 and the step move as fitted, and the part's own
    mismatch offset moves by DRIFT_SIGMAS of its sigma, which adds to the slope at either sign.
    """
    def residual(temperature):
        return fit.drift[temperature]["vos"] - correction(code, step(fit, temperature), fit.bit_weights)

    sides = []
    for temperature in TEMPERATURES:
        if temperature == TRIM_TEMPERATURE:
            continue
        span = temperature - TRIM_TEMPERATURE
        slope = (residual(temperature) - residual(TRIM_TEMPERATURE)) / span
        spread = DRIFT_SIGMAS * fit.drift[temperature].get("mismatch_sigma", 0.0) / abs(span)
        sides.append(abs(slope) + spread)
    return max(sides)


def mismatch_drift(fit):
    """The part's own mismatch drift at DRIFT_SIGMAS, V/C, on the worse side of 27 C."""
    return max(DRIFT_SIGMAS * fit.drift[temperature].get("mismatch_sigma", 0.0) / abs(temperature - TRIM_TEMPERATURE)
               for temperature in TEMPERATURES if temperature != TRIM_TEMPERATURE)


def offset_change_sigma(sensitivity, sensitivity_at_trim, threshold_sigmas):
    """Sigma in V of the change of a part's own mismatch offset from 27 C, from each device's dVos/dVth."""
    return math.sqrt(sum((threshold_sigmas[key] * (sensitivity[key] - sensitivity_at_trim[key])) ** 2
                         for key in threshold_sigmas))


def seed_from_name(name):
    return np.random.default_rng(list(name.encode()))


def trim_population(fit, draws=YIELD_DRAWS, seed=YIELD_SEED):
    """Draw parts, run the production search on each at a gain of 10, and count the good and the uncovered ones."""
    random = seed_from_name(seed)
    offsets = fit.drift[TRIM_TEMPERATURE]["vos"] + fit.mismatch["offset_sigma"] * random.standard_normal(draws)
    units = 1 + fit.mismatch["unit_sigma"] * random.standard_normal((draws, (1 << BITS) - 1))
    step_v = step(fit)

    # each pin's current in steps, its signed weight times the mean of its units' draws
    first = np.cumsum([0] + [1 << bit for bit in range(BITS)])
    pin_steps = np.stack([fit.bit_weights[bit] * units[:, first[bit]:first[bit + 1]].mean(axis=1)
                          for bit in range(BITS)], axis=1)
    levels = {code: np.array(trim_pins(code), float) for code in range(CODE_MIN, CODE_MAX + 1)}

    good = uncovered = 0
    codes, residuals = [], []
    for offset, pins in zip(offsets, pin_steps):
        def vos(code):
            return offset - step_v * float(np.dot(pins, levels[code]))

        result = sar_search(lambda code: GAINS[0] * vos(code))
        residual = vos(result.code)
        covered = covers(GAINS[0] * vos(CODE_MIN), GAINS[0] * vos(CODE_MAX))
        uncovered += not covered
        good += covered and abs(residual) * 1e6 <= OFFSET_LIMIT_UV
        codes.append(result.code)
        residuals.append(residual)
    return {"draws": draws, "yield": good / draws, "uncovered": uncovered, "code_min": int(min(codes)),
            "code_max": int(max(codes)), "residual_max": float(np.max(np.abs(residuals)))}


def mismatch_sigma(areas, gm1, gm3, unit_sigma):
    """Sigma of the input offset from the kit's threshold mismatch and the device areas, with the DAC unit's.

    The unit's sigma is measured on the unit itself, because the kit raises a narrow device's threshold
    mismatch well above what its area alone gives.
    """
    pair = PELGROM_V_UM["nfet_01v8_lvt"] * math.sqrt(1 / areas["m1"] + 1 / areas["m2"])
    mirror = PELGROM_V_UM["pfet_01v8_lvt"] * math.sqrt(1 / areas["m3"] + 1 / areas["m4"])
    return {"offset_sigma": math.hypot(pair, mirror * gm3 / gm1), "unit_sigma": unit_sigma, "pair_sigma": pair,
            "mirror_sigma": mirror * gm3 / gm1, "gm3": gm3}
