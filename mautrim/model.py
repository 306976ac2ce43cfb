"""mautrim model"""

import argparse
import json
import math
import os
import re
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial

from mautrim.measure import DIVIDER_GAIN, HARMONICS, MeasurementError, Waveform, distortion
from mautrim.ngspice import Ngspice, SimulationError
from mautrim.trim import (BITS, CODE_MAX, CODE_MIN, TrimError, covers, defined_subcircuits, readable_file,
                          required_env, sar_search, trim_pins, write_levels)

ROOT = Path(__file__).resolve().parents[1]
CORE_LEVEL = ROOT / "spice" / "mautrim_core.spice"
TOP_LEVEL = ROOT / "spice" / "mautrim.spice"
SUPPLIES = ROOT / "benches" / "supplies_dc.spice"
THD_DECK = ROOT / "benches" / "thd.sp"
LOOP_DECK = ROOT / "benches" / "loop.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
FIT_FILE = "model.json"

TEMPERATURES = (-40.0, 27.0, 85.0)
TRIM_TEMPERATURE = 27.0
SIGNAL_FREQUENCY = 10e3
SIGNAL_PP = 1.0
NOISE_BAND = (10.0, 100e3)
OFFSET_LIMIT_UV = 250.0

# threshold mismatch of the kit, per device, in V um (models_global.spice, sw_mm_vth0_*)
PELGROM_V_UM = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8_lvt": 10.89e-3,
}

YIELD_DRAWS = 10000
YIELD_SEED = "mautrim trim yield, ten thousand parts"

# Sweeps of the held node A. Stage 2 spans the 1.0 Vpp swing in about 25 mV of V(A).
SWING_HALF = 0.55
STAGE1_SPAN = 3e-3
STAGE1_STEP = 0.2e-3
STAGE1_COMMON = (-0.08, -0.04, 0.0, 0.04, 0.08)
STAGE2_HALF_SPAN = 16e-3
STAGE2_STEP = 0.1e-3
DIVIDER_STEP = 0.02
NEWTON_LIMIT = 20

OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"


class ModelError(Exception):
    """The model cannot be fitted or evaluated."""


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# fitted parameters

@dataclass
class Poly:
    """A polynomial in a scaled variable, as numpy keeps it."""
    coef: list
    domain: list

    @classmethod
    def fit(cls, x, y, degree):
        poly = Polynomial.fit(np.asarray(x, float), np.asarray(y, float), degree)
        return cls(list(map(float, poly.coef)), list(map(float, poly.domain)))

    def polynomial(self):
        return Polynomial(self.coef, domain=self.domain)

    def __call__(self, x):
        return self.polynomial()(x)

    def slope(self, x=0.0):
        return float(self.polynomial().deriv()(x))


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
class Fit:
    """Everything the model needs, from the block runs at one corner."""
    corner: str
    temperature: float
    vref: float
    beta: Poly                 # V(INN) - V(VREF) against V(OUT) - V(VREF), divider alone
    stage1: Poly2              # current into A against V(INP) - V(INN) - vd0 and V(INN) - V(VREF), A held at va0
    stage2_inverse: Poly       # V(A) - va0 against V(OUT) - V(VREF), OUT loaded by the divider
    g1: float                  # first stage output conductance at A
    c_a: float                 # capacitance from A to ground
    c_c: float                 # capacitance from A to OUT
    va0: float
    vd0: float
    loop_numerator: list       # A(s), coefficients in s / (2 pi 1 MHz), lowest first
    loop_denominator: list
    noise_white: float         # V^2/Hz at the input
    noise_corner: float        # Hz
    unit_current: float        # A, one DAC unit
    bit_weights: list          # steps, TRIM0 to TRIM5, TRIM5 counting negative
    drift: dict = field(default_factory=dict)      # temperature -> gm1, unit current, vos at code 0
    mismatch: dict = field(default_factory=dict)   # sigma of the offset and of a unit

    @property
    def gm1(self):
        return abs(float(self.stage1.slope_x(0.0, 0.0)))

    @property
    def a2(self):
        return 1.0 / self.stage2_inverse.slope(0.0)

    @property
    def beta1(self):
        return self.beta.slope(0.0)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read the fit {path}: {error}") from None
        for name in ("beta", "stage2_inverse"):
            data[name] = Poly(**data[name])
        data["stage1"] = Poly2(**data["stage1"])
        data["drift"] = {float(key): value for key, value in data.get("drift", {}).items()}
        return cls(**data)


# ---------------------------------------------------------------------------------------------
# gain

LOOP_SCALE = 2 * math.pi * 1e6


def open_loop(fit, frequency):
    """A(j w) of the fitted loop, OUT over V(INP) - V(INN)."""
    s = 1j * 2 * math.pi * np.asarray(frequency, float) / LOOP_SCALE
    numerator = np.polyval(fit.loop_numerator[::-1], s)
    denominator = np.polyval(fit.loop_denominator[::-1], s)
    return numerator / denominator


def closed_loop_gain(fit, frequency):
    """OUT over INP with the divider closing the loop: A / (1 + beta A)."""
    gain = open_loop(fit, frequency)
    return gain / (1 + fit.beta1 * gain)


def gain_error(fit, frequency=SIGNAL_FREQUENCY):
    """Closed-loop gain magnitude against the nominal 10, as a fraction."""
    return float(abs(closed_loop_gain(fit, frequency)) / DIVIDER_GAIN - 1)


def fit_loop(frequency, gain, top=30e6):
    """A(s) = (a0 + a1 s) / (1 + b1 s + b2 s^2), least squares with Sanathanan-Koerner weights."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    keep = frequency <= top
    s = 1j * 2 * math.pi * frequency[keep] / LOOP_SCALE
    h = gain[keep]
    weight = 1 / np.abs(h)
    for _ in range(8):
        # a0 + a1 s - h b1 s - h b2 s^2 = h
        columns = np.stack([np.ones_like(s), s, -h * s, -h * s * s], axis=1) * weight[:, None]
        target = h * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        a0, a1, b1, b2 = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = 1 / np.abs(h * (1 + b1 * s + b2 * s * s))
    numerator = [float(a0), float(a1)]
    denominator = [1.0, float(b1), float(b2)]
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(model / h - 1)))
    return numerator, denominator, error


# ---------------------------------------------------------------------------------------------
# distortion

def suppression(fit, order, frequency=SIGNAL_FREQUENCY):
    """How far the loop pushes down stage 2's own harmonic of an order: beta gm1 A2 / |G1 + j n w (Cc + CA)|."""
    admittance = fit.g1 + 1j * order * 2 * math.pi * frequency * (fit.c_c + fit.c_a)
    return fit.beta1 * fit.gm1 * abs(fit.a2) / abs(admittance)


def _invert(poly, common, target, guess):
    """Solve poly(x, common) = target sample by sample by Newton's method."""
    x = np.array(guess, float)
    for _ in range(NEWTON_LIMIT):
        step = (poly(x, common) - target) / poly.slope_x(x, common)
        x -= step
        if np.max(np.abs(step)) <= 1e-15 + 1e-12 * np.max(np.abs(x)):
            return x
    raise ModelError("the first stage's polynomial did not invert")


def harmonics(fit, amplitude_pp=SIGNAL_PP, frequency=SIGNAL_FREQUENCY, points=256, tolerance=1e-13):
    """Output harmonics of the closed loop with a pure sine at INP, by harmonic balance.

    The loop is solved backwards from the output. For an output wave u, stage 2 sets V(A), node A's
    conductance and capacitances set the first stage's current, the first stage's inverse at the
    common mode of V(INN) sets the difference at its inputs, and the divider adds V(INN). The common
    mode matters: it moves the tail and with it gm1, which multiplies the quadrature current of Cc. The output is corrected until the input
    that it asks for is a pure sine. Returns the complex amplitudes of the output, index n for
    harmonic n.
    """
    if not amplitude_pp > 0:
        raise ModelError(f"amplitude {amplitude_pp} is not positive")
    omega = 2 * math.pi * frequency
    t = np.arange(points) / points / frequency
    order = np.arange(points // 2 + 1)
    s = 1j * omega * order
    stage1 = fit.stage1
    stage2_inverse = fit.stage2_inverse.polynomial()
    beta = fit.beta.polynomial()
    amplitude = amplitude_pp / 2

    # linearised input against output, harmonic by harmonic, for the update
    gm1 = float(fit.stage1.slope_x(0.0, 0.0))
    slope_a = fit.stage2_inverse.slope(0.0)
    jacobian = fit.beta1 + ((fit.g1 + s * (fit.c_a + fit.c_c)) * slope_a - s * fit.c_c) / gm1

    def derivative(wave):
        spectrum = np.fft.rfft(wave)
        return np.fft.irfft(spectrum * s, points)

    drive = amplitude * fit.beta1
    u = amplitude * np.cos(omega * t)
    vd = np.zeros(points)
    for _ in range(200):
        va = stage2_inverse(u) - stage2_inverse(0.0)
        current = fit.g1 * va + (fit.c_a + fit.c_c) * derivative(va) - fit.c_c * derivative(u)
        common = beta(u) - beta(0.0)
        vd = _invert(stage1, common, current + stage1(0.0, 0.0), vd)
        vin = vd + common
        residual = drive * np.cos(omega * t) - vin
        correction = np.fft.rfft(residual) / jacobian
        u = u + np.fft.irfft(correction, points)
        spectrum = np.fft.rfft(u) * 2 / points
        drive *= amplitude / abs(spectrum[1])
        if np.max(np.abs(residual)) < tolerance and abs(abs(spectrum[1]) - amplitude) < tolerance:
            return spectrum
    raise ModelError(f"harmonic balance did not converge at {amplitude_pp} Vpp and {frequency:g} Hz")


def distortion_db(fit, amplitude_pp=SIGNAL_PP, frequency=SIGNAL_FREQUENCY):
    """HD2, HD3 and THD (harmonics 2 to 10, as the THD bench sums them) in dB."""
    spectrum = harmonics(fit, amplitude_pp, frequency)
    fundamental = abs(spectrum[1])
    power = sum(abs(spectrum[n]) ** 2 for n in HARMONICS)
    return {
        "hd2_db": 20 * math.log10(abs(spectrum[2]) / fundamental),
        "hd3_db": 20 * math.log10(abs(spectrum[3]) / fundamental),
        "thd_db": 10 * math.log10(power / fundamental ** 2),
    }


def thd_against_amplitude(fit, amplitudes_pp, frequency=SIGNAL_FREQUENCY):
    return [distortion_db(fit, amplitude, frequency) for amplitude in amplitudes_pp]


def thd_against_frequency(fit, frequencies, amplitude_pp=SIGNAL_PP):
    return [distortion_db(fit, amplitude_pp, frequency) for frequency in frequencies]


# ---------------------------------------------------------------------------------------------
# noise

def fit_noise(frequency, density_squared):
    """White floor and flicker corner of S(f) = Sw (1 + fc / f), weighted to equal relative error."""
    frequency = np.asarray(frequency, float)
    density_squared = np.asarray(density_squared, float)
    if len(frequency) < 3 or np.any(density_squared <= 0):
        raise ModelError("the noise spectrum is too short or not positive")
    columns = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / density_squared[:, None]
    white, flicker = np.linalg.lstsq(columns, np.ones_like(frequency), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise ModelError(f"noise fit gave a white floor of {white:.3g} and flicker of {flicker:.3g}")
    return float(white), float(flicker / white)


def noise_density(fit, frequency):
    """Input-referred noise density in V/rtHz."""
    frequency = np.asarray(frequency, float)
    return np.sqrt(fit.noise_white * (1 + fit.noise_corner / frequency))


def noise_rms(fit, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Integral of the density from low to high, in V rms."""
    return math.sqrt(fit.noise_white * ((high - low) + fit.noise_corner * math.log(high / low)))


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
    """Drift in V/C of a part trimmed to a code at 27 C, worst of the two slopes out to -40 C and 85 C.

    The part's own mismatch offset is taken as constant, so only the amplifier's offset at code 0
    and the step move with temperature.
    """
    residuals = {temperature: fit.drift[temperature]["vos"]
                 - correction(code, step(fit, temperature), fit.bit_weights) for temperature in TEMPERATURES}
    return worst_slope(residuals)


def seed_from_name(name):
    return np.random.default_rng(list(name.encode()))


def trim_population(fit, draws=YIELD_DRAWS, seed=YIELD_SEED):
    """Draw parts, run the production search on each, and count the good and the uncovered ones."""
    random = seed_from_name(seed)
    sigma_offset = fit.mismatch["offset_sigma"]
    sigma_unit = fit.mismatch["unit_sigma"]
    offsets = fit.drift[TRIM_TEMPERATURE]["vos"] + sigma_offset * random.standard_normal(draws)
    units = 1 + sigma_unit * random.standard_normal((draws, (1 << BITS) - 1))
    step_v = step(fit)

    # each pin's current in steps, its signed weight times the mean of its units' draws
    first = np.cumsum([0] + [1 << bit for bit in range(BITS)])
    pin_steps = np.stack([fit.bit_weights[bit] * units[:, first[bit]:first[bit + 1]].mean(axis=1)
                          for bit in range(BITS)], axis=1)
    levels = {code: np.array(trim_pins(code), float) for code in range(CODE_MIN, CODE_MAX + 1)}

    good = 0
    uncovered = 0
    codes = []
    residuals = []
    for offset, pins in zip(offsets, pin_steps):
        def vos(code):
            return offset - step_v * float(np.dot(pins, levels[code]))

        result = sar_search(lambda code: DIVIDER_GAIN * vos(code))
        residual = vos(result.code)
        covered = covers(DIVIDER_GAIN * vos(CODE_MIN), DIVIDER_GAIN * vos(CODE_MAX))
        uncovered += not covered
        good += covered and abs(residual) * 1e6 <= OFFSET_LIMIT_UV
        codes.append(result.code)
        residuals.append(residual)
    return {
        "draws": draws,
        "yield": good / draws,
        "uncovered": uncovered,
        "code_min": int(min(codes)),
        "code_max": int(max(codes)),
        "residual_max": float(np.max(np.abs(residuals))),
    }


def mismatch_sigma(areas, gm1, gm3, unit_gm_over_id):
    """Sigma of the input offset and of one DAC unit from the kit's threshold mismatch and the device areas."""
    pair = PELGROM_V_UM["nfet_01v8_lvt"] * math.sqrt(1 / areas["m1"] + 1 / areas["m2"])
    mirror = PELGROM_V_UM["pfet_01v8_lvt"] * math.sqrt(1 / areas["m3"] + 1 / areas["m4"])
    offset = math.hypot(pair, mirror * gm3 / gm1)
    unit = unit_gm_over_id * PELGROM_V_UM["nfet_01v8"] / math.sqrt(areas["unit"])
    return {"offset_sigma": offset, "unit_sigma": unit, "pair_sigma": pair, "mirror_sigma": mirror * gm3 / gm1,
            "gm3": gm3, "unit_gm_over_id": unit_gm_over_id}


DEVICE = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)


def _size(text, name):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise ModelError(f"device line without {name}: {text.strip()}")
    return float(match[1])


def subcircuit_body(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text)
    if not match:
        raise ModelError(f"no subcircuit {name} in the netlist")
    return match[1]


def device_areas(netlist_text):
    """Gate areas in um^2 of the pair, the mirror and one DAC unit, from the sign-off's netlist."""
    areas = {"m1": 0.0, "m2": 0.0, "m3": 0.0, "m4": 0.0}
    # the drawn core holds its devices, its schematic holds them in the first stage's cell
    names = defined_subcircuits(netlist_text)
    body = subcircuit_body(netlist_text, "mautrim_ota" if "mautrim_ota" in names else "mautrim_core")
    for line in body.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        drain, gate, source, _, model, sizes = match.groups()
        area = _size(sizes, "w") * _size(sizes, "l")
        ends = {drain.lower(), source.lower()}
        gate = gate.lower()
        if model == "nfet_01v8_lvt" and gate == "inn" and "x" in ends:
            areas["m1"] += area
        elif model == "nfet_01v8_lvt" and gate == "inp" and "a" in ends:
            areas["m2"] += area
        elif model == "pfet_01v8_lvt" and gate == "x" and "x" in ends:
            areas["m3"] += area
        elif model == "pfet_01v8_lvt" and gate == "x" and "a" in ends:
            areas["m4"] += area
    units = {}
    for line in subcircuit_body(netlist_text, "mautrim_trimdac").splitlines():
        match = DEVICE.match(line)
        name = line.split()[0].lower() if line.strip() else ""
        unit = re.match(r"xu(\d+)_(\d+)_\d+$", name)
        if match and unit and match[2].lower() == "nb":
            units.setdefault(unit.groups(), 0.0)
            units[unit.groups()] += _size(match[6], "w") * _size(match[6], "l")
    if len(units) != (1 << BITS) - 1:
        raise ModelError(f"found {len(units)} DAC units in the netlist, expected {(1 << BITS) - 1}")
    areas["unit"] = min(units.values())
    missing = [name for name, area in areas.items() if area <= 0]
    if missing:
        raise ModelError(f"no devices found for {', '.join(missing)} in the netlist")
    return areas


# ---------------------------------------------------------------------------------------------
# block runs

def _control_free(text, folder):
    """A deck's circuit with every .control block removed and its fixtures inlined."""
    lines = []
    skipping = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            skipping = True
            continue
        if word.startswith(".endc"):
            skipping = False
            continue
        if skipping:
            continue
        include = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if include and not include[1].startswith("../spice/"):
            path = (folder / include[1]).resolve()
            try:
                lines += _control_free(path.read_text(), path.parent)
            except OSError as error:
                raise ModelError(f"cannot read the fixture {path}: {error.strerror}") from None
            continue
        lines.append(line)
    return lines


def control_lines(text):
    block = re.search(r"(?ims)^\s*\.control\s*$(.*?)^\s*\.endc", text)
    return [line.strip() for line in block[1].splitlines() if line.strip()] if block else []


def bench_circuit(deck, header, netlist, levels):
    """A plain bench deck rewritten for the sign-off's header, netlist and the levels above them."""
    text = Path(deck).read_text()
    title, *body = text.splitlines()
    levels_included = [line for line in body if re.match(r"(?i)^\s*\.include\s+\.\./spice/", line)]
    if not levels_included:
        raise ModelError(f"{deck} no longer includes the levels from spice/, so it cannot be rewritten")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{levels}"']
    for line in _control_free("\n".join(body), Path(deck).parent):
        if re.match(r"(?i)^\s*\.include\s+\.\./spice/", line) or line.strip().lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines + [".end"]) + "\n"


def stage_deck(header, netlist, levels, supplies):
    pins = " ".join(f"trim{bit}" for bit in range(BITS))
    lines = [
        "* mautrim model, blocks with node A held",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{levels}"',
        f'.include "{supplies}"',
        "vvss vss 0 dc 0",
        OPTIONS,
        "",
        "* INN above the reference by the common mode, INP above INN by vd",
        "vinn inn vref dc 0",
        "vd inp inn dc 0",
        "",
        "* node A held, OUT free until rhold closes for the capacitance runs",
        "va a 0 dc 1.2 ac 0",
        "vo ohold 0 dc {vref} ac 0",
        "rhold ohold out 1e12",
        "",
        "* current into X for the mirror's gm",
        "ix 0 x dc 0",
        "",
        "* trim DAC through current probes",
        "vprobex x dacx dc 0",
        "vprobea a daca dc 0",
        "vprobenb nb dacnb dc 0",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(BITS)]
    lines += [
        "",
        "xcore inp inn out x a nb iref vdd vss mautrim_core",
        f"xtrim dacx daca dacnb {pins} vdd vss mautrim_trimdac",
        "xdiv out tap vref gain vdd vss mautrim_divider",
        f"xwires x a nb out inn vref {pins} gain vss mautrim_wires",
        "cload out 0 2p",
        "",
        "* gain of 10",
        "vgain gain 0 dc 0",
        "",
        "* divider alone",
        "vdivider divout 0 dc {vref}",
        "xdivalone divout divtap vref gain vdd vss mautrim_divider",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Blocks:
    """The stage deck in one ngspice instance: sweeps and operating points at one temperature at a time."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.va0 = None

    def op(self, *names):
        before = self.spice.plot()
        printed = self.spice.command("op")
        if self.spice.plot() == before:
            raise SimulationError("op made no new plot")
        if any("transient op" in line.lower() for line in printed):
            raise ModelError("an operating point converged only through the transient fallback")
        return [self.spice.value(name) for name in names]

    def sweep(self, source, start, stop, increment, *names):
        self.spice.command(f"dc {source} {float(start)!r} {float(stop)!r} {float(increment)!r}")
        vectors = [np.array(self.spice.vector(name)) for name in names]
        if len({len(vector) for vector in vectors}) != 1 or len(vectors[0]) < 3:
            raise ModelError(f"sweep of {source} gave vectors of lengths {[len(vector) for vector in vectors]}")
        return vectors

    def set(self, source, value):
        self.spice.command(f"alter {source} dc = {float(value)!r}")

    def set_temperature(self, temperature):
        self.spice.command(f"option temp={temperature!r}")

    def set_code(self, code):
        for bit, level in enumerate(trim_pins(code)):
            self.set(f"vtrim{bit}", level * self.vdd)

    def find_va0(self, target):
        """V(A) that puts OUT on the reference, with the first stage out of the loop."""
        self.set("vd", 0.0)
        start, stop = 0.5 * self.vdd, self.vdd - 0.2
        held, out = self.sweep("va", start, stop, 5e-3, "a", "out")
        crossing = np.nonzero(np.diff(np.sign(out - target)))[0]
        if len(crossing) != 1:
            raise ModelError(f"OUT crosses {target} V {len(crossing)} times as V(A) goes from {start} V to {stop} V")
        k = crossing[0]
        va = held[k] + (target - out[k]) * (held[k + 1] - held[k]) / (out[k + 1] - out[k])
        slope = (out[k + 1] - out[k]) / (held[k + 1] - held[k])
        for _ in range(NEWTON_LIMIT):
            self.set("va", va)
            (value,) = self.op("out")
            if abs(value - target) < 1e-5:
                self.va0 = va
                return va
            va -= (value - target) / slope
        raise ModelError("V(A) for OUT on the reference did not converge")

    def first_stage(self, delta=0.5e-3):
        """vd0 where the first stage gives no current into A, the slope there, and the DAC's currents."""
        points = []
        for vd in (-delta, 0.0, delta):
            self.set("vd", vd)
            points.append(self.op("va#branch", "vprobex#branch", "vprobea#branch"))
        self.set("vd", 0.0)
        current = Polynomial.fit([-delta, 0.0, delta], [point[0] for point in points], 2).convert()
        roots = [root.real for root in current.roots() if abs(root.imag) < 1e-12 and abs(root.real) < 20e-3]
        if len(roots) != 1:
            raise ModelError(f"the first stage's current has {len(roots)} zeros within 20 mV")
        vd0 = roots[0]
        gm = float(current.deriv()(vd0))
        sink_x, sink_a = points[1][1], points[1][2]
        return vd0, gm, sink_x, sink_a

    def dac_currents(self, code):
        self.set_code(code)
        sink_x, sink_a = self.op("vprobex#branch", "vprobea#branch")
        return sink_x, sink_a


def run_blocks(blocks, corner_temperature, vref, with_drift=True):
    """Every block fit at the corner, and the drift points at the three temperatures."""
    started = time.process_time()
    blocks.set_temperature(corner_temperature)
    blocks.set_code(0)
    va0 = blocks.find_va0(vref)
    report(f"V(A) for OUT at {vref} V: {va0:.6f} V")

    # DAC: unit current from the total sink, each bit's weight from its pin alone
    total = sum(blocks.dac_currents(0))
    unit = total / ((1 << BITS) - 1)
    difference0 = np.subtract(*blocks.dac_currents(0))
    weights = []
    for bit in range(BITS):
        code = -(1 << bit) if bit == BITS - 1 else (1 << bit)
        weights.append(float((np.subtract(*blocks.dac_currents(code)) - difference0) / (2 * unit)))
    blocks.set_code(0)
    report(f"DAC unit {unit * 1e9:.3f} nA, bit weights {', '.join(f'{weight:+.4f}' for weight in weights)}")

    # first stage at code 0
    vd0, gm1_signed, _, _ = blocks.first_stage()
    report(f"first stage: vd0 {vd0 * 1e6:+.2f} uV, gm1 {abs(gm1_signed) * 1e6:.2f} uS")
    result = {"va0": va0, "vd0": vd0, "unit_current": unit, "bit_weights": weights, "gm1": abs(gm1_signed)}
    if not with_drift:
        return result

    differences, commons, currents = [], [], []
    for common in STAGE1_COMMON:
        blocks.set("vinn", common)
        vd, current = blocks.sweep("vd", vd0 - STAGE1_SPAN, vd0 + STAGE1_SPAN, STAGE1_STEP, "v-sweep", "va#branch")
        differences.append(vd - vd0)
        commons.append(np.full_like(vd, common))
        currents.append(current)
    blocks.set("vinn", 0.0)
    result["stage1"] = Poly2.fit(np.concatenate(differences), np.concatenate(commons), np.concatenate(currents),
                                 (5, 3), (1e-3, 0.05))
    blocks.set("vd", vd0)

    # first stage output conductance at A
    blocks.set("va", va0 - 1e-3)
    (low,) = blocks.op("va#branch")
    blocks.set("va", va0 + 1e-3)
    (high,) = blocks.op("va#branch")
    result["g1"] = -(high - low) / 2e-3

    # stage 2 across the swing, as V(A) against OUT
    held, out = blocks.sweep("va", va0 - STAGE2_HALF_SPAN, va0 + STAGE2_HALF_SPAN, STAGE2_STEP, "a", "out")
    inside = np.abs(out - vref) <= SWING_HALF + 0.05
    if out[inside].min() > vref - SWING_HALF or out[inside].max() < vref + SWING_HALF:
        raise ModelError(f"the stage 2 sweep reaches only {out.min():.3f} V to {out.max():.3f} V")
    result["stage2_inverse"] = Poly.fit(out[inside] - vref, held[inside] - va0, 9)
    blocks.set("va", va0)
    (out0,) = blocks.op("out")

    # divider alone
    driven, tap, reference = blocks.sweep("vdivider", vref - SWING_HALF - 0.05, vref + SWING_HALF + 0.05,
                                          DIVIDER_STEP, "divout", "divtap", "vref")
    result["beta"] = Poly.fit(driven - reference, tap - reference, 3)

    # capacitances at A from 10 kHz with OUT held where it rests
    blocks.set("vo", out0)
    blocks.spice.command("alter rhold = 1e-3")
    omega = 2 * math.pi * SIGNAL_FREQUENCY
    blocks.spice.command("alter @va[acmag] = 1")
    blocks.spice.command(f"ac lin 1 {SIGNAL_FREQUENCY!r} {SIGNAL_FREQUENCY!r}")
    total_c = -np.array(blocks.spice.vector("va#branch"))[0].imag / omega
    blocks.spice.command("alter @va[acmag] = 0")
    blocks.spice.command("alter @vo[acmag] = 1")
    blocks.spice.command(f"ac lin 1 {SIGNAL_FREQUENCY!r} {SIGNAL_FREQUENCY!r}")
    result["c_c"] = np.array(blocks.spice.vector("va#branch"))[0].imag / omega
    result["c_a"] = total_c - result["c_c"]
    blocks.spice.command("alter @vo[acmag] = 0")
    blocks.spice.command("alter rhold = 1e12")

    # mirror gm from the impedance of X
    pushed, vx = blocks.sweep("ix", -40e-9, 40e-9, 20e-9, "i-sweep", "x")
    result["gm3"] = 1 / np.polyfit(pushed, vx, 1)[0]

    # DAC unit gm/ID from a small step of its gate line
    blocks.set("vprobenb", -1e-3)
    high = sum(blocks.op("vprobex#branch", "vprobea#branch"))
    blocks.set("vprobenb", 1e-3)
    low = sum(blocks.op("vprobex#branch", "vprobea#branch"))
    blocks.set("vprobenb", 0.0)
    result["unit_gm_over_id"] = (high - low) / 2e-3 / total
    report(f"G1 {result['g1'] * 1e6:.3f} uS, Cc {result['c_c'] * 1e12:.3f} pF, CA {result['c_a'] * 1e12:.3f} pF, "
           f"gm3 {result['gm3'] * 1e6:.2f} uS, unit gm/ID {result['unit_gm_over_id']:.2f} /V")

    # drift points
    drift = {}
    for temperature in TEMPERATURES:
        blocks.set_temperature(temperature)
        blocks.find_va0(vref)
        vd0_t, gm_t, sink_x, sink_a = blocks.first_stage()
        drift[temperature] = {"gm1": abs(gm_t), "unit_current": (sink_x + sink_a) / ((1 << BITS) - 1), "vos": -vd0_t}
        report(f"{temperature:+.0f} C: vos at code 0 {-vd0_t * 1e6:+.2f} uV, gm1 {abs(gm_t) * 1e6:.2f} uS, "
               f"unit {drift[temperature]['unit_current'] * 1e9:.3f} nA")
    blocks.set_temperature(corner_temperature)
    result["drift"] = drift
    report(f"block runs took {time.process_time() - started:.1f} s of CPU")
    return result


def run_loop(spice, deck):
    """Open-loop gain of the amplifier broken at INN, as the loop bench builds it."""
    spice.source(deck)
    spice.command("ac dec 20 1 100meg")
    frequency = np.array(spice.vector("frequency")).real
    gain = -np.array(spice.vector("out")) / np.array(spice.vector("inn"))
    numerator, denominator, error = fit_loop(frequency, gain)
    report(f"A(s) fitted up to 30 MHz within {error * 100:.2f} %, A0 {20 * math.log10(abs(numerator[0])):.2f} dB")
    return numerator, denominator, error


def run_noise(spice, deck):
    """Input-referred density of the closed loop from .noise, and ngspice's own integral."""
    spice.source(deck)
    spice.command(f"noise v(out) vsig dec 20 {NOISE_BAND[0]!r} {NOISE_BAND[1]!r}")
    totals = spice.plot()
    total = spice.value("inoise_total")
    number = re.fullmatch(r"noise(\d+)", totals)
    if not number:
        raise ModelError(f"noise left the plot {totals!r}, not a noise plot")
    spice.command(f"setplot noise{int(number[1]) - 1}")
    frequency = np.array(spice.vector("frequency")).real
    density = np.array(spice.vector("inoise_spectrum")).real
    white, corner = fit_noise(frequency, density ** 2)
    return white, corner, total


def run_transient(spice, deck_text, deck):
    """The THD bench's own circuit and transient, measured as the THD bench measures it."""
    commands = [line for line in control_lines(THD_DECK.read_text()) if line.split()[0].lower() == "tran"]
    if len(commands) != 1:
        raise ModelError(f"the THD bench holds {len(commands)} tran commands, expected one")
    Path(deck).write_text(deck_text)
    spice.source(deck)
    spice.command(commands[0])
    time_axis = np.array(spice.vector("time")).real
    wave = Waveform(time_axis, np.array(spice.vector("inp")).real, np.array(spice.vector("out")).real)
    return distortion(wave, SIGNAL_FREQUENCY, 4)


def figures(fit, population):
    """The model's own figures, by name."""
    result = {
        "gain_vv": float(abs(closed_loop_gain(fit, SIGNAL_FREQUENCY))),
        "gain_error_pct": 100 * gain_error(fit),
        "step_uv": step(fit) * 1e6,
        "bit_weight_error_steps": bit_weight_error(fit.bit_weights),
        "noise_white_nv": math.sqrt(fit.noise_white) * 1e9,
        "noise_corner_hz": fit.noise_corner,
        "noise_uvrms": noise_rms(fit) * 1e6,
        "offset_sigma_uv": fit.mismatch["offset_sigma"] * 1e6,
        "unit_sigma_pct": fit.mismatch["unit_sigma"] * 100,
    }
    for bit, weight in enumerate(fit.bit_weights):
        result[f"bit{bit}_weight"] = weight
    result.update(distortion_db(fit))
    result["suppression_hd2_db"] = 20 * math.log10(suppression(fit, 2))
    if population:
        result["yield_pct"] = 100 * population["yield"]
        result["uncovered"] = population["uncovered"]
        result["draws"] = population["draws"]
        result["residual_max_uv"] = population["residual_max"] * 1e6
        drifts = {code: trimmed_drift(fit, code) for code in (population["code_min"], population["code_max"], 0)}
        worst = max(drifts, key=lambda code: abs(drifts[code]))
        result["drift_uv_per_c"] = abs(drifts[worst]) * 1e6
        result["drift_code"] = worst
        result["drift_untrimmed_uv_per_c"] = abs(drifts[0]) * 1e6
    return result


def run_bench(part):
    header = readable_file(required_env("SIGNOFF_HEADER", ModelError), "header", ModelError)
    netlist = readable_file(required_env("SIGNOFF_NETLIST", ModelError), "netlist", ModelError)
    folder = Path(required_env("SIGNOFF_DIR", ModelError)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temperature = float(required_env("SIGNOFF_TEMP", ModelError))
    vdd = float(required_env("SIGNOFF_VDD", ModelError))
    vref = float(required_env("SIGNOFF_VREF", ModelError))
    report(f"{part} at corner {corner}, {temperature:g} C, VDD {vdd} V, VREF {vref} V")

    # keep the levels that the netlist lacks
    netlist_text = Path(netlist).read_text()
    levels, _ = write_levels(netlist, folder, CORE_LEVEL, TOP_LEVEL)

    # stage deck
    deck = folder / "stages.sp"
    deck.write_text(stage_deck(header, netlist, levels, readable_file(SUPPLIES, "supplies fixture", ModelError)))
    spice = Ngspice(str(folder / "model_ngspice.log"))
    try:
        spice.source(str(deck))
        if not any("compatibility modes selected: hs a" in line.lower() for line in spice.lines):
            raise ModelError("ngspice did not take the kit's ngbehavior=hsa, so it simulates another circuit")
        blocks = Blocks(spice, vdd)
        measured = run_blocks(blocks, temperature, vref, with_drift=(part == "all"))
        if part == "dac":
            step_v = 2 * measured["unit_current"] / measured["gm1"]
            print(f"step_uv = {step_v * 1e6:.3f}")
            for bit, weight in enumerate(measured["bit_weights"]):
                print(f"bit{bit}_weight = {weight:.4f}")
            print(f"bit_weight_error_steps = {bit_weight_error(measured['bit_weights']):.4f}")
            return

        # loop and noise, from the loop and noise benches' circuits
        loop = folder / "loop.sp"
        loop.write_text(bench_circuit(LOOP_DECK, header, netlist, levels))
        numerator, denominator, _ = run_loop(spice, str(loop))
        noise = folder / "noise.sp"
        noise.write_text(bench_circuit(NOISE_DECK, header, netlist, levels))
        white, corner_hz, noise_total = run_noise(spice, str(noise))

        areas = device_areas(netlist_text)
        fit = Fit(
            corner=corner, temperature=temperature, vref=vref,
            beta=measured["beta"], stage1=measured["stage1"], stage2_inverse=measured["stage2_inverse"],
            g1=measured["g1"], c_a=measured["c_a"], c_c=measured["c_c"], va0=measured["va0"], vd0=measured["vd0"],
            loop_numerator=numerator, loop_denominator=denominator,
            noise_white=white, noise_corner=corner_hz,
            unit_current=measured["unit_current"], bit_weights=measured["bit_weights"],
            drift=measured["drift"],
            mismatch=mismatch_sigma(areas, measured["gm1"], measured["gm3"], measured["unit_gm_over_id"]),
        )
        fit.save(folder / FIT_FILE)
        report(f"fit written to {folder / FIT_FILE}")

        # model figures
        started = time.process_time()
        population = trim_population(fit)
        report(f"{population['draws']} parts trimmed in {time.process_time() - started:.1f} s of CPU, codes "
               f"{population['code_min']} to {population['code_max']}")
        model = figures(fit, population)

        # the transistors' own THD
        started = time.process_time()
        measured_thd = run_transient(spice, bench_circuit(THD_DECK, header, netlist, levels), str(folder / "thd.sp"))
        report(f"THD transient took {time.process_time() - started:.1f} s of CPU")
    finally:
        spice.close()

    print(f"noise_spice_uvrms = {noise_total * 1e6:.4f}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"thd_transistors_db = {measured_thd.thd_db:.4f}")
    print(f"gain_transistors_vv = {measured_thd.gain_vv:.6f}")
    print(f"gain_agree_pct = {abs(model['gain_vv'] / measured_thd.gain_vv - 1) * 100:.4f}")
    print(f"thd_agree_db = {abs(model['thd_db'] - measured_thd.thd_db):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.model",
                                     description="fit the model from block runs at the sign-off's corner")
    parser.add_argument("part", nargs="?", choices=("all", "dac"), default="all",
                        help="all: every fit, the model's figures and the THD transient; dac: the trim DAC's step "
                             "and bit weights alone")
    arguments = parser.parse_args(argv)
    try:
        run_bench(arguments.part)
    except (ModelError, SimulationError, MeasurementError, TrimError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
