"""Synthetic waveform records"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# lines of a record garbled in place, each with the words of the error it must raise
GARBLES = {
    "letter": (lambda line: line.replace("e-", "q-", 1), "not a number"),
    "cut": (lambda line: line[:len(line) // 2], "fields"),
    "nan": (lambda line: re.sub(r"\S+\s*$", "nan", line), "non-finite"),
}


def time_grid(seed, events, start, end, edge):
    """Random steps of 2 ns to 20 ns, with the corners of every edge on the grid as breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 20e-9, int((end - start) / 10e-9))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    corners = [moment + sign * edge / 2 for moment in events for sign in (-1, 1)]
    return np.unique(np.concatenate([time[time < end], corners, [end]]))


def edge_shape(time, moment, edge):
    """0 before an edge centred on moment, 1 after it, linear between."""
    return np.clip((time - moment) / edge + 0.5, 0.0, 1.0)


def write_record(path, header, columns):
    """Write the layout of ngspice's wrdata with wr_singlescale, wr_vecnames and numdgt 12."""
    with open(path, "w") as wave_file:
        wave_file.write(header + "\n")
        for row in zip(*columns):
            wave_file.write("".join(f" {value: .12e}" for value in row) + " \n")
    return path


def garble(path, index, change):
    """Rewrite one line of a record file through change."""
    lines = path.read_text().splitlines()
    lines[index] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")
    return path


def run_measure(folder, command, *options):
    """python3 -m mautrim.measure COMMAND in the run folder named by $SIGNOFF_DIR."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mautrim.measure", command, *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}
