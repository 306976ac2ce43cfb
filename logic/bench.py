"""Trim SAR testbench, reset test and view testbench runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "mautrim_trim_sar.sv"
VIEW = ROOT / "logic" / "mautrim.v"
CASES = ROOT / "tests" / "cases"
ICARUS_MAJOR = 13

# testbench, its figure and the line that it prints last
RUNS = [
    ("mautrim_trim_sar_tb", "failures", "trim SAR testbench finished"),
    ("mautrim_trim_sar_reset_tb", "unknown_outputs", "reset test finished"),
]
VIEW_RUN = ("mautrim_view_tb", "failures", "view testbench finished")

# an x or z as Icarus prints it in a number or a bit string, or a real that is not a number
UNKNOWN = re.compile(r"(?<![\w./])[-+]?(?:[01]*[xz][01xz]*|nan|inf)(?![\w./])", re.IGNORECASE)


class LogicError(Exception):
    """The testbench cannot give a figure."""


def icarus_major(text):
    """Major version from the first line of iverilog -V."""
    match = re.match(r"Icarus Verilog version (\d+)\.", text.strip())
    if not match:
        raise LogicError(f"cannot read the Icarus version from {text.strip()[:80]!r}")
    return int(match[1])


def parse_figure(text, figure, end_marker):
    """The count printed as 'figure = N' by a run that reached its last line."""
    lines = text.splitlines()
    if end_marker not in (line.strip() for line in lines):
        raise LogicError(f"the run did not reach its end ({end_marker!r} is missing)")
    for line in lines:
        if re.search(r"VVP ERROR|^\s*(error|internal error)\b", line, re.IGNORECASE):
            raise LogicError(f"simulator error: {line.strip()}")
    values = [line for line in lines if re.match(rf"\s*{figure}\s*=", line)]
    if len(values) != 1:
        raise LogicError(f"expected one line '{figure} = N', found {len(values)}")
    match = re.fullmatch(rf"\s*{figure}\s*=\s*(\d+)\s*", values[0])
    if not match:
        raise LogicError(f"cannot read {values[0].strip()!r}")
    return int(match[1])


def refuse_unknowns(text):
    """Raise on the first line that prints an unknown value."""
    for line in text.splitlines():
        if UNKNOWN.search(line):
            raise LogicError(f"the run printed an unknown value: {line.strip()[:120]}")


def parse_view(text):
    """The view testbench's failures, from a run that printed no unknown value."""
    _, figure, end_marker = VIEW_RUN
    refuse_unknowns(text)
    return parse_figure(text, figure, end_marker)


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    return result


def require(paths):
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing {path.relative_to(ROOT)}")


def simulate(folder, top, sources=(RTL,)):
    """Output of a testbench that Icarus compiled and ran to its exit."""
    source = ROOT / "logic" / f"{top}.sv"
    require([source, *sources])
    compiled = folder / f"{top}.vvp"

    # compile
    print(f"compiling {top}")
    result = run(["iverilog", "-g2012", "-I", str(CASES), "-I", str(source.parent), "-s", top, "-o", str(compiled),
                  str(source), *map(str, sources)], folder / f"{top}_compile.log")
    if result.returncode != 0 or not compiled.is_file():
        raise LogicError(f"iverilog failed on {top}: {(result.stderr or result.stdout).strip()[:400]}")

    # simulate
    print(f"running {top}")
    result = run(["vvp", "-n", str(compiled)], folder / f"{top}.log")
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} on {top}")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "watchdog")):
            print(f"  {line}")
    return result.stdout + "\n" + result.stderr


def lint_view(folder):
    """Lint the view with and without its power pins, where any warning fails."""
    require([VIEW])
    for defines in ([], ["-DUSE_POWER_PINS"]):
        label = "with power pins" if defines else "without power pins"
        print(f"linting {VIEW.name} {label}")
        log = folder / f"mautrim_lint{'_power_pins' if defines else ''}.log"
        result = run(["verilator", "--lint-only", "-Wall", *defines, str(VIEW)], log)
        text = result.stdout + result.stderr
        if result.returncode != 0 or "%Warning" in text or "%Error" in text:
            first = next((line for line in text.splitlines() if line.startswith("%")), text.strip()[:200])
            raise LogicError(f"verilator lint of {VIEW.name} {label}: {first}")

    # compile the view alone with its power pins
    print(f"compiling {VIEW.name} with power pins")
    result = run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(folder / "mautrim_power_pins.vvp"), str(VIEW)],
                 folder / "mautrim_power_pins_compile.log")
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip()[:400]
        raise LogicError(f"iverilog failed on {VIEW.name} with power pins: {message}")


def check_tools(bench):
    tools = ["iverilog", "vvp"] + (["verilator"] if bench == "view" else [])
    missing = [tool for tool in tools if not shutil.which(tool)]
    if missing:
        raise LogicError(f"not on PATH: {', '.join(missing)}")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    if icarus_major(version) != ICARUS_MAJOR:
        raise LogicError(f"Icarus {ICARUS_MAJOR} is needed, found {version.splitlines()[0]}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", choices=["logic", "view"], default="logic",
                        help="logic: trim SAR testbench and reset test; view: the view's lint and its testbench")
    bench = parser.parse_args(arguments).bench
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        check_tools(bench)
        if bench == "view":
            lint_view(folder)
            top, figure, _ = VIEW_RUN
            figures = [(figure, parse_view(simulate(folder, top, (RTL, VIEW))))]
        else:
            figures = [(figure, parse_figure(simulate(folder, top), figure, end_marker))
                       for top, figure, end_marker in RUNS]
    except LogicError as error:
        print(f"Error: {error}")
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
