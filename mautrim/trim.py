"""Production trim search"""

import argparse
import contextlib
import math
import os
import re
import sys
from dataclasses import dataclass

from mautrim.measure import DIVIDER_GAIN, DIVIDER_GAIN_HIGH, MeasurementError, offset_uv
from mautrim.ngspice import Ngspice, SimulationError

BITS = 6
CODE_MIN = -(1 << (BITS - 1))
CODE_MAX = (1 << (BITS - 1)) - 1
STEP_OUT = DIVIDER_GAIN * 250e-6
THRESHOLD_OUT = -DIVIDER_GAIN * 125e-6

# INP stepped either way of VREF for the DC gain, as the switch bench steps it, so that OUT stays
# within 0.5 V to 1.3 V at a gain of 20
GAIN_STEP = 20e-3

CORE_LEVEL = "spice/mautrim_core.spice"
TOP_LEVEL = "spice/mautrim_routed.spice"
SUPPLIES = "benches/supplies_dc.spice"


class TrimError(Exception):
    """The search or its bench cannot give a result."""


@dataclass(frozen=True)
class Trial:
    code: int
    difference: float
    kept: bool


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float
    out_of_range: bool
    trials: tuple


def trim_pins(code):
    """Levels of TRIM0 to TRIM5 (0 or 1) for a two's complement code."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code} is outside {CODE_MIN} to {CODE_MAX}")
    return tuple((code >> bit) & 1 for bit in range(BITS))


def sar_search(compare):
    """Successive approximation on the offset-binary code, top bit first.

    compare(code) sets the trim code and returns V(OUT) - V(VREF) in volts. A bit is kept while the
    difference stays above half a step below zero, which makes the search end on the nearest code.
    """
    differences = {}

    def ask(code):
        if code not in differences:
            difference = compare(code)
            if not isinstance(difference, (int, float)) or not math.isfinite(difference):
                raise TrimError(f"comparator gave {difference!r} at code {code}")
            differences[code] = difference
        return differences[code]

    # decide each bit from the top
    offset_binary = 0
    trials = []
    for bit in reversed(range(BITS)):
        candidate = offset_binary | (1 << bit)
        code = candidate + CODE_MIN
        difference = ask(code)
        kept = difference > THRESHOLD_OUT
        if kept:
            offset_binary = candidate
        trials.append(Trial(code, difference, kept))

    # judge the residual at the final code
    code = offset_binary + CODE_MIN
    residual = ask(code)
    out_of_range = code in (CODE_MIN, CODE_MAX) and abs(residual) > STEP_OUT
    return TrimResult(code, residual, out_of_range, tuple(trials))


def pin_string(code):
    """TRIM5 to TRIM0 of a code as a string of 0 and 1."""
    return "".join(str(level) for level in reversed(trim_pins(code)))


def covers(difference_at_min, difference_at_max):
    """True when the trim range brackets the offset: V(OUT) above V(VREF) at the lowest code, below it at the highest."""
    return difference_at_min > 0 and difference_at_max < 0


SUBCIRCUIT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?")
INCLUDE = re.compile(r"(?im)^\.include\b.*\n?")


def defined_subcircuits(text):
    """Lower-case names of the subcircuits that a netlist defines."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def level_text(text, netlist_cells):
    """A level file without its .include lines and without the subcircuits that the netlist already holds.

    The levels include their children by file, and the sign-off's netlist holds those children, or
    the drawn core's extraction in place of its schematic, so only the levels above them are kept.
    """
    kept = SUBCIRCUIT.sub(lambda match: "" if match[1].lower() in netlist_cells else match[0], text)
    return INCLUDE.sub("", kept)


def bench_deck(title, header, netlist, levels, supplies):
    """The trim bench around the top cell with shorted inputs. Every trim pin starts low (code 0).

    The supplies, reference and IREF come from the fixture that the plain benches include.
    """
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{levels}"',
        f'.include "{supplies}"',
        "vvss vss 0 dc 0",
        "",
        "* inputs shorted through the source impedance, INP stepped from VREF for the gain",
        "vinp inp_source vref dc 0",
        "rinp inp_source inp 1k",
        "",
        "* trim pins",
    ]
    for bit in range(BITS):
        lines += [f"vtrim{bit} trim{bit}_source 0 dc 0", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines += [
        "",
        "* gain pin, low for the search",
        "vgain gain_source 0 dc 0",
        "rgain gain_source gain 1k",
        "",
        "* ADC sampling capacitor",
        "cload out 0 2p",
        "",
        "xdut vdd vss inp vref out iref " + " ".join(f"trim{bit}" for bit in range(BITS)) + " gain mautrim",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class TrimBench:
    """One mismatch draw in one ngspice instance, stepped through the trim codes by alter and op."""

    def __init__(self, spice, report=print):
        self.spice = spice
        self.report = report
        self.points = {}
        self.supply = None

    def set_code(self, code):
        for bit, level in enumerate(trim_pins(code)):
            self.spice.command(f"alter vtrim{bit} dc = {level * self.supply!r}")

    def run(self, code):
        """V(OUT) and V(VREF) at a code, simulated once."""
        if code not in self.points:
            if self.supply is None:
                if code != 0:
                    raise TrimError("the first operating point must be at code 0, where every pin is low")
            else:
                self.set_code(code)
            voltages = self.spice.operating_point("out", "vref", "vdd")
            if self.supply is None:
                self.supply = voltages["vdd"]
            self.points[code] = (voltages["out"], voltages["vref"])
            pins = pin_string(code)
            difference_mv = (voltages["out"] - voltages["vref"]) * 1e3
            self.report(f"code {code:+3d} (TRIM5..0 {pins}): V(OUT) - V(VREF) {difference_mv:+.4f} mV")
        return self.points[code]

    def difference(self, code):
        out, vref = self.run(code)
        return out - vref

    @contextlib.contextmanager
    def held_at(self, code, gain_high):
        """The pins at code and GAIN at its level for the operating points inside, then GAIN low and INP at VREF."""
        self.run(code)
        self.set_code(code)
        if gain_high:
            self.spice.command(f"alter vgain dc = {self.supply!r}")
        try:
            yield
        finally:
            self.spice.command("alter vinp dc = 0")
            self.spice.command("alter vgain dc = 0")

    def dc_gain(self, code, gain_high=False):
        """DC closed-loop gain at a code from INP stepped either way of VREF, so the offset drops out."""
        outputs = []
        with self.held_at(code, gain_high):
            for step in (-GAIN_STEP, GAIN_STEP):
                self.spice.command(f"alter vinp dc = {step!r}")
                outputs.append(self.spice.operating_point("out")["out"])
        gain = (outputs[1] - outputs[0]) / (2 * GAIN_STEP)
        self.report(f"code {code:+3d} at a gain of {20 if gain_high else 10}: DC gain {gain:.5f} V/V")
        return gain

    def run_gain_high(self, code):
        """V(OUT) and V(VREF) at a code with GAIN high, then GAIN back low."""
        with self.held_at(code, gain_high=True):
            voltages = self.spice.operating_point("out", "vref")
        difference_mv = (voltages["out"] - voltages["vref"]) * 1e3
        self.report(f"code {code:+3d} (TRIM5..0 {pin_string(code)}) at a gain of 20: V(OUT) - V(VREF) {difference_mv:+.4f} mV")
        return voltages["out"], voltages["vref"]


def required_env(name, error=TrimError):
    value = os.environ.get(name)
    if not value:
        raise error(f"${name} is not set")
    return value


def readable_file(path, what, error=TrimError):
    try:
        with open(path) as spice_file:
            spice_file.read(1)
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None
    return os.path.abspath(path)


def write_levels(netlist, folder, core=CORE_LEVEL, top=TOP_LEVEL):
    """Write levels.spice into the run folder with the levels above the netlist's cells; give its path and those cells."""
    with open(netlist) as netlist_file:
        netlist_cells = defined_subcircuits(netlist_file.read())
    levels = os.path.join(folder, "levels.spice")
    with open(levels, "w") as levels_file:
        levels_file.write("* levels above the sign-off's cells\n")
        for path in (core, top):
            with open(path) as level_file:
                levels_file.write(level_text(level_file.read(), netlist_cells))
    return levels, netlist_cells


@dataclass(frozen=True)
class BenchFiles:
    header: str
    netlist: str
    levels: str
    supplies: str
    folder: str


def bench_files(core, top, supplies, what):
    """The sign-off's header and netlist, the levels above its cells written to $SIGNOFF_DIR, and the supplies."""
    header = readable_file(required_env("SIGNOFF_HEADER"), "header")
    netlist = readable_file(required_env("SIGNOFF_NETLIST"), "netlist")
    core = readable_file(core, "core level")
    top = readable_file(top, "top level")
    supplies = readable_file(supplies, "supplies fixture")
    folder = required_env("SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    supply = os.environ.get("SIGNOFF_VDD", "?")
    reference = os.environ.get("SIGNOFF_VREF", "?")
    print(f"{what} at corner {corner}, seed {seed}, VDD {supply} V, VREF {reference} V")

    # keep the levels that the netlist lacks
    levels, netlist_cells = write_levels(netlist, folder, core, top)
    if "mautrim_core" in netlist_cells:
        print("core: the sign-off's netlist (drawn and extracted, or its schematic when listed)")
    return BenchFiles(header, netlist, levels, supplies, folder)


def open_bench(core, top, supplies, what, name="trim", title="mautrim trim search, inputs shorted"):
    """Write the bench deck NAME.sp into the run folder and load it into one ngspice instance."""
    files = bench_files(core, top, supplies, what)
    deck = os.path.join(files.folder, f"{name}.sp")
    with open(deck, "w") as deck_file:
        deck_file.write(bench_deck(title, files.header, files.netlist, files.levels, files.supplies))
    spice = Ngspice(os.path.join(files.folder, f"{name}_ngspice.log"))
    try:
        spice.source(deck)
    except BaseException:
        spice.close()
        raise
    return spice, files.folder


def run_bench(core, top, supplies=SUPPLIES):
    spice, _ = open_bench(core, top, supplies, "trim search")
    try:
        bench = TrimBench(spice)

        # search from code 0
        untrimmed = offset_uv(*bench.run(0))
        result = sar_search(bench.difference)
        trimmed = offset_uv(*bench.run(result.code))

        # same code at a gain of 20
        trimmed_high = offset_uv(*bench.run_gain_high(result.code), gain=DIVIDER_GAIN_HIGH)

        # DC gain at both levels of GAIN, at the same code
        gain_low = bench.dc_gain(result.code)
        gain_high = bench.dc_gain(result.code, gain_high=True)

        # check the range at both ends
        covered = covers(bench.difference(CODE_MIN), bench.difference(CODE_MAX))
        if spice.fallbacks:
            print(f"note: {spice.fallbacks} operating points converged only through the transient fallback")
    finally:
        spice.close()

    if result.out_of_range:
        print(f"search ended at code {result.code} with {result.residual * 1e3:+.3f} mV left at the output, out of range")
    print(f"vos_untrimmed_uv = {untrimmed:.3f}")
    print(f"vos_trimmed_uv = {abs(trimmed):.3f}")
    print(f"vos_trimmed_gain20_uv = {abs(trimmed_high):.3f}")
    print(f"gain_vv = {gain_low:.5f}")
    print(f"gain20_vv = {gain_high:.5f}")
    print(f"covers = {int(covered)}")
    print(f"code = {result.code}")


def code_steps(offsets):
    """Mean step and the worst departure of any one step from it, in uV and in steps.

    offsets maps every code from CODE_MIN to CODE_MAX to its input-referred offset in uV, which
    falls as the code rises.
    """
    codes = list(range(CODE_MIN, CODE_MAX + 1))
    missing = [code for code in codes if code not in offsets]
    if missing:
        raise TrimError(f"no offset at codes {missing}")
    step = (offsets[CODE_MIN] - offsets[CODE_MAX]) / (CODE_MAX - CODE_MIN)
    if not step > 0:
        raise TrimError(f"the offset does not fall across the codes (mean step {step:.3f} uV)")
    steps = [offsets[code] - offsets[code + 1] for code in codes[:-1]]
    worst = max(steps, key=lambda each: abs(each - step))
    return step, (worst - step) / step


def run_sweep(core, top, supplies=SUPPLIES):
    """Offset at every code, written to codes.csv in the run folder."""
    spice, folder = open_bench(core, top, supplies, "trim code sweep")
    try:
        bench = TrimBench(spice)
        offsets = {}
        for code in [0] + [code for code in range(CODE_MIN, CODE_MAX + 1) if code != 0]:
            offsets[code] = offset_uv(*bench.run(code))
        if spice.fallbacks:
            print(f"note: {spice.fallbacks} operating points converged only through the transient fallback")
    finally:
        spice.close()

    path = os.path.join(folder, "codes.csv")
    with open(path, "w") as table:
        table.write("code,offset_uv\n")
        for code in sorted(offsets):
            table.write(f"{code},{offsets[code]:.3f}\n")
    print(f"offset at every code written to {path}")

    step, worst = code_steps(offsets)
    print(f"step_uv = {step:.3f}")
    print(f"worst_step_error_steps = {worst:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.trim",
                                     description="SAR trim search on one mismatch sample, run by the sign-off's trim bench")
    parser.add_argument("--core", default=CORE_LEVEL, help=f"core level file (default {CORE_LEVEL})")
    parser.add_argument("--top", default=TOP_LEVEL, help=f"top level file (default {TOP_LEVEL})")
    parser.add_argument("--codes", action="store_true", help="step through every code in place of the search")
    arguments = parser.parse_args(argv)
    try:
        if arguments.codes:
            run_sweep(arguments.core, arguments.top)
        else:
            run_bench(arguments.core, arguments.top)
    except (TrimError, SimulationError, MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
