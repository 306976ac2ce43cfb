"""mautrim model fits"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial

from mautrim import model, unit_sweep
from mautrim.measure import MeasurementError, distortion, read_wave
from mautrim.model import (GAINS, PELGROM_V_UM, SIGNAL_FREQUENCY, TEMPERATURES, TRIM_TEMPERATURE, Fit,
                           ModelError, Poly, Poly2, Tap)
from mautrim.ngspice import ERROR, Ngspice, SimulationError, kit_environment
from mautrim.trim import BITS, TrimError, defined_subcircuits, readable_file, required_env, trim_pins, write_levels

ROOT = Path(__file__).resolve().parents[1]
CORE_LEVEL = ROOT / "spice" / "mautrim_core.spice"
TOP_LEVEL = ROOT / "spice" / "mautrim_routed.spice"
SUPPLIES = ROOT / "benches" / "supplies_dc.spice"
THD_DECK = ROOT / "benches" / "thd.sp"
LOOP_DECK = ROOT / "benches" / "loop.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
DAC_SCHEMATIC = ROOT / "spice" / "mautrim_trimdac.spice"
THD_WAVE = "thd_wave.txt"
FIT_FILE = "model.json"

# The fits reach the datasheet's largest THD amplitude, 1.6 Vpp, with a margin for the harmonics.
SWING = 0.8
SWING_MARGIN = 0.02
LEAST_SWING = 0.5

# Sweeps of the held node A. Stage 2 spans 1.2 Vpp in about 32 mV of V(A), swept finely, and
# 1.6 Vpp in about 130 mV, where M6 or M7 leaves saturation and a coarser step serves.
STAGE1_SPAN = 3e-3
STAGE1_STEP = 0.2e-3
STAGE1_COMMON = (-0.1, -0.05, 0.0, 0.05, 0.1)
STAGE2_MIDDLE = 16e-3
STAGE2_STEP = 0.2e-3
STAGE2_REACH = 0.1
STAGE2_OUTER_STEP = 1e-3

# The curvature at rest, which sets HD2, settles within 0.3 % only once the series follows the
# sweep within 20 nV at A; ngspice's own tolerance on OUT is about 20 nV there.
STAGE2_DEGREES = range(21, 66, 4)
STAGE2_TOLERANCE = 20e-9
DIVIDER_STEP = 0.02

# Threshold shift of one device for its share of the offset, either way.
THRESHOLD_STEP = 5e-3

OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# fits of measured curves

def fit_loop(frequency, gain, top=30e6):
    """A(s) = (a0 + a1 s) / (1 + b1 s + b2 s^2), least squares with Sanathanan-Koerner weights."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    keep = frequency <= top
    s = 1j * 2 * math.pi * frequency[keep] / model.LOOP_SCALE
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
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    return numerator, denominator, float(np.max(np.abs(fitted / h - 1)))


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


def fit_stage2(out, held, swing):
    """V(A) against OUT over OUT - VREF within swing, in the lowest degree that follows the sweep within tolerance."""
    inside = np.abs(out) <= swing
    for degree in STAGE2_DEGREES:
        poly = Poly.fit(out[inside], held[inside], degree)
        error = float(np.max(np.abs(poly(out[inside]) - held[inside])))
        if error <= STAGE2_TOLERANCE:
            return poly, degree, error
    raise ModelError(f"stage 2 over +-{swing:.3f} V is not followed within {STAGE2_TOLERANCE * 1e6:g} uV "
                     f"at degree {STAGE2_DEGREES[-1]} ({error * 1e6:.3g} uV)")


def fit_swing(out, reference):
    """Largest output amplitude that the fits can hold, from the output range that the stage 2 sweep reached."""
    reach = min(reference - float(np.min(out)), float(np.max(out)) - reference) - 2 * SWING_MARGIN
    swing = min(SWING, reach)
    if swing < LEAST_SWING:
        raise ModelError(f"the stage 2 sweep reaches only {np.min(out):.3f} V to {np.max(out):.3f} V")
    return swing


# ---------------------------------------------------------------------------------------------
# devices of the netlist

DEVICE = re.compile(r"^\s*(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)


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


def device_groups(netlist_text):
    """Fingers of the pair (m1, m2) and the mirror (m3, m4) as (ngspice device, model, area in um^2)."""
    groups = {"m1": [], "m2": [], "m3": [], "m4": []}
    # the drawn core holds its devices, its schematic holds them in the first stage's cell
    schematic = "mautrim_ota" in defined_subcircuits(netlist_text)
    prefix = "xcore.xota" if schematic else "xcore"
    for line in subcircuit_body(netlist_text, "mautrim_ota" if schematic else "mautrim_core").splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name, drain, gate, source, _, kind, sizes = match.groups()
        ends = {drain.lower(), source.lower()}
        gate = gate.lower()
        group = {("nfet_01v8_lvt", "inn", "x"): "m1", ("nfet_01v8_lvt", "inp", "a"): "m2",
                 ("pfet_01v8_lvt", "x", "x"): "m3", ("pfet_01v8_lvt", "x", "a"): "m4"}
        for (model_name, gate_net, end), key in group.items():
            if kind == model_name and gate == gate_net and end in ends:
                device = f"m.{prefix}.{name.lower()}.msky130_fd_pr__{kind}"
                groups[key].append((device, kind, _size(sizes, "w") * _size(sizes, "l")))
    missing = [key for key, fingers in groups.items() if not fingers]
    if missing:
        raise ModelError(f"no devices found for {', '.join(missing)} in the netlist")
    return groups


def device_areas(netlist_text):
    """Gate areas in um^2 of the pair and the mirror, from the sign-off's netlist."""
    return {key: sum(area for _, _, area in fingers) for key, fingers in device_groups(netlist_text).items()}


def unit_sigma(header, folder):
    """Relative sigma of one DAC unit from mismatch runs of the schematic's unit at the header's corner.

    The drawn DAC matches its schematic in LVS, and its extraction renames the unit's devices, so the
    unit's shape is read from the schematic.
    """
    try:
        shape = unit_sweep.schematic_unit(DAC_SCHEMATIC.read_text())
        runs = []
        for seed in unit_sweep.SEEDS:
            deck = unit_sweep.deck_text(f"trim DAC unit, {unit_sweep.UNITS} units, mismatch seed {seed}",
                                        unit_sweep.mismatch_header(Path(header).read_text(), seed), [shape],
                                        unit_sweep.UNITS)
            _, (currents, _) = unit_sweep.run((f"unit_seed{seed}", deck, unit_sweep.UNITS, [shape]), folder)
            runs.append(currents[shape.name])
    except (unit_sweep.SweepError, OSError) as error:
        raise ModelError(f"unit mismatch run: {error}") from None
    sigma = unit_sweep.pooled_sigma(runs)
    report(f"DAC unit ({shape.describe()}) sigma {sigma * 100:.3f} % over {len(runs)} runs of "
           f"{unit_sweep.UNITS} units")
    return sigma


def threshold_sigmas(groups):
    """Sigma of each device's threshold in V, from the kit's mismatch over its whole gate area."""
    return {key: PELGROM_V_UM[fingers[0][1]] / math.sqrt(sum(area for _, _, area in fingers))
            for key, fingers in groups.items()}


# ---------------------------------------------------------------------------------------------
# decks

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


def bench_circuit(deck, header, netlist, levels, parameters=None):
    """A plain bench deck rewritten for the sign-off's header, netlist and the levels above them.

    Each of parameters replaces the value of a .param line that the deck or its fixtures hold once.
    """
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
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"(?i)^\s*\.param\s+{name}\s*=\s*\S+\s*$")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ModelError(f"{deck} holds {len(found)} lines '.param {name}=...', expected one")
        lines[found[0]] = f".param {name}={value}"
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
        "",
        "* trim and gain pins, each through 1 kOhm",
    ]
    for pin in [f"trim{bit}" for bit in range(BITS)] + ["gain"]:
        lines += [f"v{pin} {pin}_source 0 dc 0", f"r{pin} {pin}_source {pin} 1k"]
    lines += [
        "",
        "xcore inp inn out x a nb iref vdd vss mautrim_core",
        f"xtrim dacx daca dacnb {pins} vdd vss mautrim_trimdac",
        "xdiv out tap vref gain vdd vss mautrim_divider",
        f"xrouting vdd vss inp vref out iref {pins} gain inn x a nb mautrim_routing",
        "cload out 0 2p",
        "",
        "* divider alone",
        "vdivider divout 0 dc {vref}",
        "xdivalone divout divtap vref gain vdd vss mautrim_divider",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# block runs

class Blocks:
    """The stage deck in one ngspice instance: sweeps and operating points at one temperature at a time."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.va0 = None
        self.thresholds = {}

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

    def set_gain(self, gain):
        self.set("vgain", self.vdd if gain == GAINS[1] else 0.0)

    def shift_threshold(self, fingers, shift):
        """Move the threshold of every finger of a device by shift from its own, or back with 0."""
        for device, _, _ in fingers:
            if device not in self.thresholds:
                self.thresholds[device] = self.spice.value(f"@{device}[delvto]")
            self.spice.command(f"alter @{device}[delvto] = {self.thresholds[device] + shift!r}")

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
        for _ in range(model.NEWTON_LIMIT):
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
        return vd0, float(current.deriv()(vd0)), points[1][1], points[1][2]

    def offset_sensitivities(self, groups):
        """d Vos / d Vth of each device of the pair and the mirror, from a shift of its threshold either way."""
        result = {}
        for key, fingers in groups.items():
            offsets = []
            for shift in (THRESHOLD_STEP, -THRESHOLD_STEP):
                self.shift_threshold(fingers, shift)
                try:
                    offsets.append(-self.first_stage()[0])
                finally:
                    self.shift_threshold(fingers, 0.0)
            result[key] = (offsets[0] - offsets[1]) / (2 * THRESHOLD_STEP)
        return result

    def dac_currents(self, code):
        self.set_code(code)
        return self.op("vprobex#branch", "vprobea#branch")

    def mirror_gm(self):
        pushed, vx = self.sweep("ix", -40e-9, 40e-9, 20e-9, "i-sweep", "x")
        return 1 / np.polyfit(pushed, vx, 1)[0]


def run_dac(blocks, corner_temperature, vref):
    """The DAC's unit and bit weights and the first stage at code 0."""
    blocks.set_temperature(corner_temperature)
    blocks.set_code(0)
    va0 = blocks.find_va0(vref)
    report(f"V(A) for OUT at {vref} V: {va0:.6f} V")

    # unit current from the total sink, each bit's weight from its pin alone
    total = sum(blocks.dac_currents(0))
    unit = total / ((1 << BITS) - 1)
    difference0 = np.subtract(*blocks.dac_currents(0))
    weights = []
    for bit in range(BITS):
        code = -(1 << bit) if bit == BITS - 1 else (1 << bit)
        weights.append(float((np.subtract(*blocks.dac_currents(code)) - difference0) / (2 * unit)))
    blocks.set_code(0)
    report(f"DAC unit {unit * 1e9:.3f} nA, bit weights {', '.join(f'{weight:+.4f}' for weight in weights)}")

    vd0, gm1_signed, _, _ = blocks.first_stage()
    report(f"first stage: vd0 {vd0 * 1e6:+.2f} uV, gm1 {abs(gm1_signed) * 1e6:.2f} uS")
    return {"va0": va0, "vd0": vd0, "unit_current": unit, "unit_total": total, "bit_weights": weights,
            "gm1": abs(gm1_signed)}


def run_stages(blocks, vref, result):
    """Both stages, the divider at each tap and the capacitances at A, around V(A) = va0."""
    va0, vd0 = result["va0"], result["vd0"]

    # stage 1 against the difference and the common mode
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

    # stage 2 across the whole swing, as V(A) against OUT
    pieces = [blocks.sweep("va", va0 - STAGE2_REACH, va0 - STAGE2_MIDDLE, STAGE2_OUTER_STEP, "a", "out"),
              blocks.sweep("va", va0 - STAGE2_MIDDLE, va0 + STAGE2_MIDDLE, STAGE2_STEP, "a", "out"),
              blocks.sweep("va", va0 + STAGE2_MIDDLE, va0 + STAGE2_REACH, STAGE2_OUTER_STEP, "a", "out")]
    held, out = (np.concatenate(vectors) for vectors in zip(*pieces))
    swing = fit_swing(out, vref)
    poly, degree, error = fit_stage2(out - vref, held - va0, swing + SWING_MARGIN)
    result.update(swing=swing, stage2_inverse=poly)
    report(f"stage 2 fitted over OUT - VREF of +-{swing + SWING_MARGIN:.3f} V at degree {degree}, "
           f"within {error * 1e9:.2f} nV at A")
    blocks.set("va", va0)
    (out0,) = blocks.op("out")

    # divider alone at each tap
    result["betas"] = {}
    for gain in GAINS:
        blocks.set_gain(gain)
        span = swing + 2 * SWING_MARGIN
        driven, tap, reference = blocks.sweep("vdivider", vref - span, vref + span, DIVIDER_STEP,
                                              "divout", "divtap", "vref")
        result["betas"][gain] = Poly.fit(driven - reference, tap - reference, 3)
    blocks.set_gain(GAINS[0])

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

    # mirror gm
    result["gm3"] = blocks.mirror_gm()
    report(f"G1 {result['g1'] * 1e6:.3f} uS, Cc {result['c_c'] * 1e12:.3f} pF, CA {result['c_a'] * 1e12:.3f} pF, "
           f"gm3 {result['gm3'] * 1e6:.2f} uS")


def run_drift(blocks, corner_temperature, vref, groups):
    """Offset at code 0, gm1, the unit current and each device's share of the offset at each temperature.

    The part's own mismatch moves its offset by the change of each device's share times the sigma of
    its threshold, which the kit draws as a shift that holds over temperature.
    """
    sigmas = threshold_sigmas(groups)
    drift = {}
    for temperature in TEMPERATURES:
        blocks.set_temperature(temperature)
        blocks.find_va0(vref)
        vd0, gm, sink_x, sink_a = blocks.first_stage()
        drift[temperature] = {"gm1": abs(gm), "unit_current": (sink_x + sink_a) / ((1 << BITS) - 1), "vos": -vd0,
                              "sensitivity": blocks.offset_sensitivities(groups)}
        shares = ", ".join(f"{key} {value:+.4f}" for key, value in drift[temperature]["sensitivity"].items())
        report(f"{temperature:+.0f} C: vos at code 0 {-vd0 * 1e6:+.2f} uV, gm1 {abs(gm) * 1e6:.2f} uS, "
               f"unit {drift[temperature]['unit_current'] * 1e9:.3f} nA, dVos/dVth {shares}")
    blocks.set_temperature(corner_temperature)
    for temperature in TEMPERATURES:
        drift[temperature]["mismatch_sigma"] = model.offset_change_sigma(
            drift[temperature]["sensitivity"], drift[TRIM_TEMPERATURE]["sensitivity"], sigmas)
    return drift


def run_loop(spice, deck):
    """Open-loop gain of the amplifier broken at INN, as the loop bench builds it."""
    spice.source(deck)
    spice.command("ac dec 20 1 100meg")
    frequency = np.array(spice.vector("frequency")).real
    gain = -np.array(spice.vector("out")) / np.array(spice.vector("inn"))
    numerator, denominator, error = fit_loop(frequency, gain)
    report(f"A(s) fitted up to 30 MHz within {error * 100:.2f} %, A0 {20 * math.log10(abs(numerator[0])):.2f} dB")
    return numerator, denominator


def run_noise(spice, deck):
    """Input-referred density of the closed loop from .noise, and ngspice's own integral."""
    spice.source(deck)
    spice.command(f"noise v(out) vsig dec 20 {model.NOISE_BAND[0]!r} {model.NOISE_BAND[1]!r}")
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


class Transient:
    """The THD bench's own circuit and transient in a batch ngspice of its own, beside the block fits."""

    def __init__(self, circuit, folder):
        control = re.search(r"(?ims)^\s*\.control\s*$.*?^\s*\.endc\s*$", THD_DECK.read_text())
        if not control or len([line for line in control_lines(control[0]) if line.split()[0].lower() == "tran"]) != 1:
            raise ModelError(f"{THD_DECK} holds no control block with one tran command")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "thd.sp"
        deck.write_text(circuit.replace("\n.end\n", f"\n{control[0]}\n.end\n"))
        self.log = self.folder / "thd_ngspice.log"
        with open(self.log, "w") as log_file:
            self.process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                            env=kit_environment(self.folder), stdout=log_file,
                                            stderr=subprocess.STDOUT)

    def result(self):
        """THD and gain, measured as the THD bench measures them, once the run has ended."""
        status = self.process.wait()
        errors = [line.strip() for line in self.log.read_text(errors="replace").splitlines() if ERROR.search(line)]
        if errors:
            raise ModelError(f"THD transient in {self.folder}: {errors[0]}")
        if status != 0:
            raise ModelError(f"THD transient in {self.folder}: ngspice exited with status {status}")
        return distortion(read_wave(self.folder / THD_WAVE), SIGNAL_FREQUENCY, 4)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


# ---------------------------------------------------------------------------------------------
# figures

def suffix(gain):
    return "" if gain == GAINS[0] else f"_gain{gain}"


def figures(fit, population):
    """The model's own figures, by name; those at a gain of 20 end in _gain20."""
    result = {
        "swing_vpp": 2 * fit.swing,
        "step_uv": model.step(fit) * 1e6,
        "bit_weight_error_steps": model.bit_weight_error(fit.bit_weights),
        "offset_sigma_uv": fit.mismatch["offset_sigma"] * 1e6,
        "unit_sigma_pct": fit.mismatch["unit_sigma"] * 100,
    }
    for bit, weight in enumerate(fit.bit_weights):
        result[f"bit{bit}_weight"] = weight
    for gain in GAINS:
        tap = fit.tap(gain)
        end = suffix(gain)
        result[f"gain{end}_vv"] = float(abs(model.closed_loop_gain(fit, SIGNAL_FREQUENCY, gain)))
        result[f"gain_error{end}_pct"] = 100 * model.gain_error(fit, SIGNAL_FREQUENCY, gain)
        result[f"noise_white{end}_nv"] = math.sqrt(tap.noise_white) * 1e9
        result[f"noise_corner{end}_hz"] = tap.noise_corner
        result[f"noise{end}_uvrms"] = model.noise_rms(fit, gain) * 1e6
        for name, value in model.distortion_db(fit, gain=gain).items():
            result[name.replace("_db", f"{end}_db")] = value
        result[f"suppression_hd2{end}_db"] = 20 * math.log10(model.suppression(fit, 2, gain=gain))
    if population:
        result["yield_pct"] = 100 * population["yield"]
        result["uncovered"] = population["uncovered"]
        result["draws"] = population["draws"]
        result["residual_max_uv"] = population["residual_max"] * 1e6
        drifts = {code: model.trimmed_drift(fit, code) for code in (population["code_min"], population["code_max"], 0)}
        worst = max(drifts, key=drifts.get)
        result["drift_uv_per_c"] = drifts[worst] * 1e6
        result["drift_code"] = worst
        result["drift_untrimmed_uv_per_c"] = drifts[0] * 1e6
        result["drift_mismatch_uv_per_c"] = model.mismatch_drift(fit) * 1e6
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

    # the transistors' own THD at each gain, running while the blocks are fitted
    transients = {}
    if part == "all":
        for index, gain in enumerate(GAINS):
            circuit = bench_circuit(THD_DECK, header, netlist, levels, {"gain": index})
            transients[gain] = Transient(circuit, folder / f"thd{suffix(gain)}")
        report("THD transients started at both gains")

    # stage deck
    deck = folder / "stages.sp"
    deck.write_text(stage_deck(header, netlist, levels, readable_file(SUPPLIES, "supplies fixture", ModelError)))
    spice = Ngspice(str(folder / "model_ngspice.log"))
    try:
        spice.source(str(deck))
        if not any("compatibility modes selected: hs a" in line.lower() for line in spice.lines):
            raise ModelError("ngspice did not take the kit's ngbehavior=hsa, so it simulates another circuit")
        blocks = Blocks(spice, vdd)
        started = time.process_time()
        measured = run_dac(blocks, temperature, vref)
        if part == "dac":
            print(f"step_uv = {2 * measured['unit_current'] / measured['gm1'] * 1e6:.3f}")
            for bit, weight in enumerate(measured["bit_weights"]):
                print(f"bit{bit}_weight = {weight:.4f}")
            print(f"bit_weight_error_steps = {model.bit_weight_error(measured['bit_weights']):.4f}")
            return
        run_stages(blocks, vref, measured)
        groups = device_groups(netlist_text)
        drift = run_drift(blocks, temperature, vref, groups)
        report(f"block runs took {time.process_time() - started:.1f} s of CPU")

        # loop, then noise at each tap, from the loop and noise benches' circuits
        loop = folder / "loop.sp"
        loop.write_text(bench_circuit(LOOP_DECK, header, netlist, levels))
        numerator, denominator = run_loop(spice, str(loop))
        taps, noise_totals = {}, {}
        for index, gain in enumerate(GAINS):
            noise = folder / f"noise{suffix(gain)}.sp"
            noise.write_text(bench_circuit(NOISE_DECK, header, netlist, levels, {"gain": index}))
            white, corner_hz, noise_totals[gain] = run_noise(spice, str(noise))
            taps[gain] = Tap(measured["betas"][gain], white, corner_hz)

        fit = Fit(
            corner=corner, temperature=temperature, vref=vref, swing=measured["swing"], taps=taps,
            stage1=measured["stage1"], stage2_inverse=measured["stage2_inverse"],
            g1=measured["g1"], c_a=measured["c_a"], c_c=measured["c_c"], va0=measured["va0"], vd0=measured["vd0"],
            loop_numerator=numerator, loop_denominator=denominator,
            unit_current=measured["unit_current"], bit_weights=measured["bit_weights"], drift=drift,
            mismatch=model.mismatch_sigma(device_areas(netlist_text), measured["gm1"], measured["gm3"],
                                          unit_sigma(header, folder)),
        )
        fit.save(folder / FIT_FILE)
        report(f"fit written to {folder / FIT_FILE}")

        # model figures
        started = time.process_time()
        population = model.trim_population(fit)
        report(f"{population['draws']} parts trimmed in {time.process_time() - started:.1f} s of CPU, codes "
               f"{population['code_min']} to {population['code_max']}")
        modelled = figures(fit, population)

        # wait for the transistors' THD
        measured_thd = {gain: transient.result() for gain, transient in transients.items()}
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report(f"THD transients took {usage.ru_utime + usage.ru_stime:.1f} s of CPU together")
    finally:
        spice.close()
        for transient in transients.values():
            transient.stop()

    for gain in GAINS:
        print(f"noise_spice{suffix(gain)}_uvrms = {noise_totals[gain] * 1e6:.4f}")
    for name, value in modelled.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for gain in GAINS:
        end = suffix(gain)
        print(f"thd_transistors{end}_db = {measured_thd[gain].thd_db:.4f}")
        print(f"gain_transistors{end}_vv = {measured_thd[gain].gain_vv:.6f}")
        print(f"gain_agree{end}_pct = {abs(modelled[f'gain{end}_vv'] / measured_thd[gain].gain_vv - 1) * 100:.4f}")
        print(f"thd_agree{end}_db = {abs(modelled[f'thd{end}_db'] - measured_thd[gain].thd_db):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.model_bench",
                                     description="fit the model from block runs at the sign-off's corner")
    parser.add_argument("part", nargs="?", choices=("all", "dac"), default="all",
                        help="all: every fit, the model's figures and the THD transients; dac: the trim DAC's step "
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
