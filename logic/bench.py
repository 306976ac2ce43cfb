"""Trim SAR testbench and reset test runner"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "mautrim_trim_sar.sv"
CASES = ROOT / "tests" / "cases"
ICARUS_MAJOR = 13

# testbench, its figure and the line that it prints last
RUNS = [
    ("mautrim_trim_sar_tb", "failures", "trim SAR testbench finished"),
    ("mautrim_trim_sar_reset_tb", "unknown_outputs", "reset test finished"),
]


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


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    return result


def simulate(folder, top, figure, end_marker):
    source = ROOT / "logic" / f"{top}.sv"
    for path in (source, RTL):
        if not path.is_file():
            raise LogicError(f"missing {path.relative_to(ROOT)}")
    compiled = folder / f"{top}.vvp"

    # compile
    print(f"compiling {top}")
    result = run(["iverilog", "-g2012", "-I", str(CASES), "-s", top, "-o", str(compiled), str(source), str(RTL)],
                 folder / f"{top}_compile.log")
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
    return parse_figure(result.stdout + "\n" + result.stderr, figure, end_marker)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise LogicError("iverilog or vvp is not on PATH")
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
        if icarus_major(version) != ICARUS_MAJOR:
            raise LogicError(f"Icarus {ICARUS_MAJOR} is needed, found {version.splitlines()[0]}")
        figures = [(figure, simulate(folder, top, figure, end_marker)) for top, figure, end_marker in RUNS]
    except LogicError as error:
        print(f"Error: {error}")
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
