"""Trim DAC code sweep"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mautrim.ngspice import kit_environment

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trimdac_codes.sp"
CELLS = [ROOT / "spice" / "mautrim_bias.spice", ROOT / "spice" / "mautrim_trimdac.spice"]
RUN_DIR = ROOT / "build" / "trimdac"

CODES = list(range(-32, 32))
UNITS = 63
UNIT_MIN = 20e-9
UNIT_MAX = 30e-9
TOTAL_SPREAD_MAX = 0.005
MIDDLE_TOLERANCE = 0.25

# A hang guard only. It fails the run and never decides a figure.
NGSPICE_GUARD_S = 600

LINE = re.compile(r"trimdac code (-?\d+) plot (\S+) ix (\S+) ia (\S+)")


class SweepError(Exception):
    pass


def log(message):
    print(f"trimdac: {message}", flush=True)


def write_deck(corner, temp, vdd, vx):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    for path in [lib, CASE, *CELLS]:
        if not path.is_file():
            raise SweepError(f"missing file {path}")

    RUN_DIR.mkdir(parents=True, exist_ok=True)
    deck = RUN_DIR / f"codes_{corner}_{temp}C_{vdd}V_{vx}V.sp"
    includes = "".join(f".include {path}\n" for path in [*CELLS, CASE])
    deck.write_text(
        f"trim DAC codes at {corner}, {temp} C, {vdd} V, X and A at {vx} V\n"
        f".lib {lib} {corner}\n"
        f".temp {temp}\n"
        f".param vdd={vdd} vx={vx}\n"
        f"{includes}"
        ".end\n"
    )
    return deck


def parse_sweep(text):
    for line in text.splitlines():
        if "error" in line.lower():
            raise SweepError(f"ngspice reported: {line.strip()}")

    rows = {}
    plots = set()
    for line in text.splitlines():
        if not line.startswith("trimdac code"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise SweepError(f"unparsed line: {line!r}")
        code = int(match.group(1))
        try:
            ix = float(match.group(3))
            ia = float(match.group(4))
        except ValueError:
            raise SweepError(f"unparsed current in line: {line!r}") from None
        if not (math.isfinite(ix) and math.isfinite(ia)):
            raise SweepError(f"non-finite current in line: {line!r}")
        if code in rows:
            raise SweepError(f"code {code} reported twice")
        if match.group(2) in plots:
            raise SweepError(f"plot {match.group(2)} reported twice, an op did not run")
        rows[code] = (ix, ia)
        plots.add(match.group(2))

    if not any(line.strip() == "trimdac done" for line in text.splitlines()):
        raise SweepError("sweep did not finish")
    missing = [code for code in CODES if code not in rows]
    if missing or len(rows) != len(CODES):
        raise SweepError(f"codes missing or extra: {missing or sorted(set(rows) - set(CODES))}")
    return [(code, *rows[code]) for code in CODES]


def check_sweep(rows, window=True):
    """The sweep's checks. The unit's window holds at the trim temperature only, so a run at another
    temperature leaves it out and reports the unit's current."""
    codes = [row[0] for row in rows]
    if codes != CODES:
        raise SweepError("rows must hold every code once, in order")
    difference = {code: ix - ia for code, ix, ia in rows}
    total = [ix + ia for _, ix, ia in rows]

    # check that raising the code moves current from A to X
    steps = [difference[code + 1] - difference[code] for code in CODES[:-1]]
    bad = [code for code, step in zip(CODES, steps) if step <= 0]
    if bad:
        raise SweepError(f"I(X) - I(A) does not rise from codes {bad}")

    # check that the sum stays put
    mean_total = sum(total) / len(total)
    spread = (max(total) - min(total)) / mean_total
    if spread > TOTAL_SPREAD_MAX:
        raise SweepError(f"I(X) + I(A) moves by {spread:.3%}")

    # check the unit from the full-scale swing
    unit = (difference[31] - difference[-32]) / (2 * UNITS)
    if window and not UNIT_MIN <= unit <= UNIT_MAX:
        raise SweepError(f"unit current {unit * 1e9:.2f} nA")

    # check that code 0 sits half a step above the crossing
    upper = difference[0] / unit
    lower = difference[-1] / unit
    if abs(upper - 1) > MIDDLE_TOLERANCE:
        raise SweepError(f"code 0 gives {upper:.3f} units")
    if abs(lower + 1) > MIDDLE_TOLERANCE:
        raise SweepError(f"code -1 gives {lower:.3f} units")

    return {
        "unit_na": unit * 1e9,
        "total_ua": mean_total * 1e6,
        "total_spread_pct": spread * 100,
        "step_min_units": min(steps) / unit,
        "step_max_units": max(steps) / unit,
        "code0_units": upper,
        "code_minus1_units": lower,
    }


def run_sweep(corner, temp, vdd, vx):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SweepError("ngspice is not on PATH")
    deck = write_deck(corner, temp, vdd, vx)
    log(f"running {deck.name}")
    try:
        result = subprocess.run(
            [ngspice, "-b", str(deck)],
            cwd=RUN_DIR,
            env=kit_environment(RUN_DIR),
            capture_output=True,
            text=True,
            timeout=NGSPICE_GUARD_S,
        )
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice did not finish {deck.name}") from None
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    rows = parse_sweep(output)
    log(f"parsed {len(rows)} codes")
    return rows


def report(summary):
    log(
        f"Iu {summary['unit_na']:.2f} nA, total {summary['total_ua']:.4f} uA "
        f"(spread {summary['total_spread_pct']:.3f} %), steps {summary['step_min_units']:.3f} "
        f"to {summary['step_max_units']:.3f} Iu, code 0 at {summary['code0_units']:+.3f} Iu, "
        f"code -1 at {summary['code_minus1_units']:+.3f} Iu"
    )


def main():
    parser = argparse.ArgumentParser(description="Run the trim DAC code sweep at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--vx", type=float, default=1.28)
    args = parser.parse_args()
    log(f"{args.corner}, {args.temp:g} C, {args.vdd:g} V, X and A at {args.vx:g} V")
    try:
        summary = check_sweep(run_sweep(args.corner, args.temp, args.vdd, args.vx))
    except SweepError as failure:
        log(f"FAIL: {failure}")
        return 1
    report(summary)
    log("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
