"""Trim DAC unit shape sweep"""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from mautrim.ngspice import ERROR, kit_environment

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build" / "unit_sweep"
REPORT = ROOT / "doc" / "trimdac-unit-sweep.md"
CELLS = [ROOT / "spice" / "mautrim_bias.spice", ROOT / "spice" / "mautrim_ota.spice"]

UNIT_MIN = 20e-9
UNIT_MAX = 30e-9
COEFFICIENT_MAX = 0.075     # %/C of Iu/gm1 from -40 C to 85 C, the wide unit's figure
SIGMA_MAX = 1.0             # %, the plan's unit budget
UNITS = 63
SEEDS = (1, 2, 3, 4)
TRIM_TEMPERATURE = 27
WINDOW = [(process, vdd) for process in ("ss", "tt", "ff") for vdd in (1.62, 1.98)]
TEMPERATURES = (-40, 27, 85)
JOBS = 2

# The sink's drain sits where the mirror holds X and A, about 0.52 V below the supply.
DRAIN_BELOW_SUPPLY = 0.52

# A hang guard only. It fails the run and never decides a figure.
NGSPICE_GUARD_S = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNIT_LINE = re.compile(rf"unit (\w+) (\d+) ({NUMBER})")
GM1_LINE = re.compile(rf"gm1 ({NUMBER})")


NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine",
           10: "ten", 11: "eleven", 12: "twelve"}


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    name: str
    strings: int
    devices: int
    width: float
    length: float
    note: str = ""

    @property
    def area(self):
        return self.strings * self.devices * self.width * self.length

    def describe(self):
        count = NUMBERS[self.strings] + (" string" if self.strings == 1 else " strings")
        return f"{count} of {NUMBERS[self.devices]} {self.width:g}/{self.length:g}"


# Each shape's length puts its unit near 25 nA at tt, the middle of the window.
SHAPES = (
    Shape("s1n3w042", 1, 3, 0.42, 15),
    Shape("s1n3w045", 1, 3, 0.45, 16),
    Shape("s1n3w050", 1, 3, 0.5, 17),
    Shape("s1n4w060", 1, 4, 0.6, 15),
    Shape("s1n5w084", 1, 5, 0.84, 16.5),
    Shape("s2n5w042", 2, 5, 0.42, 18, "the narrow unit that the DAC was first built with"),
    Shape("s1n11w168", 1, 11, 1.68, 17, "the wide unit that replaced it"),
)


def log(message):
    print(f"unit sweep: {message}", flush=True)


def junction(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={0.58 + width:.4g} ps={0.58 + width:.4g}"


def unit_lines(shape, index, drain):
    """One unit of the shape, its gates on nb, its current read by the source vu_NAME_INDEX."""
    tag = f"{shape.name}_{index}"
    lines = [f"vu_{tag} {drain} d_{tag} 0"]
    for string in range(shape.strings):
        nodes = [f"d_{tag}"] + [f"n_{tag}_{string}_{k}" for k in range(1, shape.devices)] + ["0"]
        for k in range(shape.devices):
            lines.append(f"xu_{tag}_{string}_{k} {nodes[k]} nb {nodes[k + 1]} 0 sky130_fd_pr__nfet_01v8 "
                         f"w={shape.width} l={shape.length} {junction(shape.width)}")
    return lines


def section_lines(section, temperature, vdd, seed=None):
    """The kit's models at one of its sections, for a run outside the sign-off."""
    lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SweepError(f"missing file {lib}")
    lines = [f".lib {lib} {section}", f".temp {temperature}", f".param vdd={vdd}"]
    return lines + ([f".option seed={seed}"] if seed is not None else [])


def mismatch_header(text, seed):
    """A sign-off header with the kit's mismatch switched on and the given seed."""
    switched, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=1", text)
    seeded, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", switched)
    if count != 1 or seeds != 1:
        raise SweepError("the header does not hold one MC_MM_SWITCH line and one seed line")
    return seeded.splitlines()


def deck_text(title, models, shapes, units, first_stage=False):
    for path in CELLS:
        if not path.is_file():
            raise SweepError(f"missing file {path}")
    lines = [title, *models, *(f".include {path}" for path in CELLS)]

    # bias the nb line as the core does
    lines += ["", "vdd vdd 0 {vdd}", "iiref vdd iref 10u", "riref vdd iref 10meg",
              "xbias iref nb vdd 0 mautrim_bias", f"vdrain drain 0 {{vdd - {DRAIN_BELOW_SUPPLY}}}"]

    # hold the first stage at its operating point for gm1
    if first_stage:
        lines += ["vin in 0 0.9", "xota in in drain drain nb vdd 0 mautrim_ota"]

    lines.append("")
    for shape in shapes:
        for index in range(units):
            lines += unit_lines(shape, index, "drain")

    lines += ["", ".control", "set num_threads=1", "op"]
    if first_stage:
        lines.append("echo gm1 $&@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]")
    for shape in shapes:
        for index in range(units):
            lines.append(f"echo unit {shape.name} {index} $&vu_{shape.name}_{index}#branch")
    lines += ["echo sweep done", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, units, shapes):
    for line in text.splitlines():
        if ERROR.search(line):
            raise SweepError(f"ngspice reported: {line.strip()}")
    if "sweep done" not in text:
        raise SweepError("the run did not finish")
    currents = {shape.name: {} for shape in shapes}
    gm1 = None
    for line in text.splitlines():
        if line.startswith("unit "):
            match = UNIT_LINE.fullmatch(line.strip())
            if not match or match.group(1) not in currents:
                raise SweepError(f"unparsed line: {line!r}")
            currents[match.group(1)][int(match.group(2))] = float(match.group(3))
        elif line.startswith("gm1 "):
            match = GM1_LINE.fullmatch(line.strip())
            if not match:
                raise SweepError(f"unparsed line: {line!r}")
            gm1 = float(match.group(1))
    for name, values in currents.items():
        if sorted(values) != list(range(units)):
            raise SweepError(f"{name}: {len(values)} of {units} units read")
        if any(not math.isfinite(value) or value <= 0 for value in values.values()):
            raise SweepError(f"{name}: a unit current is not a positive number")
    return {name: [values[index] for index in range(units)] for name, values in currents.items()}, gm1


def run(job, root=RUN_DIR):
    name, text, units, shapes = job
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    log(f"running {name}")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit_environment(folder),
                              capture_output=True, text=True, timeout=NGSPICE_GUARD_S)
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice did not finish {name}") from None
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        raise SweepError(f"ngspice exited with {done.returncode} in {folder}")
    return name, parse(output, units, shapes)


def pooled_sigma(runs):
    """Relative sigma of a unit from runs of many units each, every run against its own mean."""
    spreads = [statistics.stdev(units) / statistics.fmean(units) for units in runs]
    return math.sqrt(statistics.fmean(spread ** 2 for spread in spreads))


def schematic_unit(text):
    """The shape of the DAC's bit-0 unit in its schematic, strings of equal devices on nb."""
    devices = re.findall(r"(?im)^xu0_0_(\d+)\s+(\S+)\s+nb\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s+w=(\S+)\s+l=(\S+)",
                         text)
    if not devices:
        raise SweepError("no bit-0 unit xu0_0_* in the DAC's schematic")
    sizes = {(float(width), float(length)) for *_, width, length in devices}
    strings = sum(1 for _, drain, *_ in devices if drain.lower() == "bit0")
    if len(sizes) != 1 or strings == 0 or len(devices) % strings:
        raise SweepError("the bit-0 unit is not strings of equal devices")
    width, length = sizes.pop()
    return Shape("schematic", strings, len(devices) // strings, width, length)


def jobs():
    listed = []
    for process, vdd in WINDOW:
        listed.append((f"window_{process}_{vdd:g}V", deck_text(
            f"unit shapes at {process}, {TRIM_TEMPERATURE} C, {vdd} V",
            section_lines(process, TRIM_TEMPERATURE, vdd), SHAPES, 1), 1, SHAPES))
    for temperature in TEMPERATURES:
        listed.append((f"temperature_{temperature}C", deck_text(
            f"unit shapes and gm1 at tt, {temperature} C", section_lines("tt", temperature, 1.8), SHAPES, 1,
            first_stage=True), 1, SHAPES))
    for seed in SEEDS:
        listed.append((f"mismatch_seed{seed}", deck_text(
            f"unit shapes, {UNITS} units each, mismatch seed {seed}",
            section_lines("tt_mm", TRIM_TEMPERATURE, 1.8, seed), SHAPES, UNITS), UNITS, SHAPES))
    return listed


def figures(results):
    """Window, coefficient and sigma of each shape."""
    table = {}
    for shape in SHAPES:
        window = {key: results[f"window_{key[0]}_{key[1]:g}V"][0][shape.name][0] for key in WINDOW}
        ratio = {temperature: results[f"temperature_{temperature}C"][0][shape.name][0]
                 / results[f"temperature_{temperature}C"][1] for temperature in TEMPERATURES}
        cold = (ratio[27] / ratio[-40] - 1) / (27 + 40) * 100
        hot = (ratio[85] / ratio[27] - 1) / (85 - 27) * 100
        whole = (ratio[85] / ratio[-40] - 1) / (85 + 40) * 100
        sigma = pooled_sigma([results[f"mismatch_seed{seed}"][0][shape.name] for seed in SEEDS]) * 100
        holds = {
            "window": all(UNIT_MIN <= value <= UNIT_MAX for value in window.values()),
            "coefficient": abs(whole) <= COEFFICIENT_MAX,
            "sigma": sigma <= SIGMA_MAX,
        }
        table[shape.name] = {"window": window, "cold": cold, "hot": hot, "whole": whole, "sigma": sigma,
                             "holds": holds, "tt_na": results["temperature_27C"][0][shape.name][0] * 1e9}
    return table


def chosen(table):
    passing = [shape for shape in SHAPES if all(table[shape.name]["holds"].values())]
    return min(passing, key=lambda shape: shape.area) if passing else None


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    sources = [str(path.relative_to(ROOT)) for path in CELLS] + ["mautrim/unit_sweep.py"]
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "") if done.returncode == 0 else "unknown"


def write_report(table, gm1, best):
    rows = []
    for shape in SHAPES:
        figure = table[shape.name]
        low = min(figure["window"].values()) * 1e9
        high = max(figure["window"].values()) * 1e9
        marks = ", ".join(key for key, held in figure["holds"].items() if not held) or "every limit"
        verdict = "held" if marks == "every limit" else f"misses {marks}"
        note = f" ({shape.note})" if shape.note else ""
        rows.append(f"| {shape.describe()}{note} | {shape.area:.1f} | {figure['tt_na']:.2f} | {low:.2f} to {high:.2f} | "
                    f"{figure['cold']:+.3f} | {figure['hot']:+.3f} | {figure['whole']:+.3f} | "
                    f"{figure['sigma']:.2f} | {verdict} |")
    text = f"""# Trim DAC unit shapes

Generated by `python3 -m mautrim.unit_sweep` (`make unit-sweep`) on revision {revision()}. Do not edit.

Each unit is a string of nfet_01v8 (or two in parallel) from the bit line to VSS with every gate on
NB, biased by the core's bias cell from a 10 uA reference. Its drain sits {DRAIN_BELOW_SUPPLY} V below
the supply, where the mirror holds X and A. The window column is the unit's current at
{TRIM_TEMPERATURE} C over ss, tt and ff at 1.62 V and 1.98 V, because the part is trimmed once at
{TRIM_TEMPERATURE} C. The coefficient is that of Iu/gm1 at tt, with gm1 from the first stage's schematic
({gm1[-40] * 1e6:.1f}, {gm1[27] * 1e6:.1f} and {gm1[85] * 1e6:.1f} uS at -40, 27 and 85 C). Sigma is the
spread of {UNITS} units against their mean in one run, pooled over the fixed seeds
{", ".join(str(seed) for seed in SEEDS)} of the kit's mismatch section (`tt_mm`), so it holds the kit's
narrow-width factor. Every figure is from the schematic units.

| unit | gate area (um^2) | tt (nA) | window at {TRIM_TEMPERATURE} C (nA) | -40 to 27 C (%/C) | 27 to 85 C (%/C) | -40 to 85 C (%/C) | sigma (%) | limits |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

The limits are the window of {UNIT_MIN * 1e9:.0f} nA to {UNIT_MAX * 1e9:.0f} nA, a coefficient from -40 C to 85 C
of at most {COEFFICIENT_MAX} %/C in magnitude (the wide unit's figure) and a sigma of at most {SIGMA_MAX:g} %.
"""
    text += (f"\nThe smallest shape that holds all three is {best.describe()}, {best.area:.1f} um^2 of gate a unit. "
             "The unit must also hold the bit-weight row and the trim rows on the 50 mismatch samples, which the "
             "sign-off runs on the whole amplifier.\n" if best else "\nNo shape holds all three.\n")
    REPORT.write_text(text)
    log(f"wrote {REPORT}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the trim DAC's unit shapes.")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        listed = jobs()
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(pool.map(run, listed))
        table = figures(results)
    except SweepError as failure:
        log(f"FAIL: {failure}")
        return 1
    gm1 = {temperature: results[f"temperature_{temperature}C"][1] for temperature in TEMPERATURES}
    if any(value is None for value in gm1.values()):
        log("FAIL: gm1 was not read")
        return 1
    for shape in SHAPES:
        figure = table[shape.name]
        log(f"{shape.describe()}: tt {figure['tt_na']:.2f} nA, window "
            f"{min(figure['window'].values()) * 1e9:.2f} to {max(figure['window'].values()) * 1e9:.2f} nA, "
            f"Iu/gm1 {figure['whole']:+.3f} %/C, sigma {figure['sigma']:.2f} %")
    best = chosen(table)
    write_report(table, gm1, best)
    log(f"chosen: {best.describe() if best else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
