"""THD, closed-loop gain and offset"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

WAVE_COLUMNS = ("time", "v(inp)", "v(out)")
SAMPLES_PER_PERIOD = 1024
HARMONICS = range(2, 11)
DIVIDER_GAIN = 10.0


class MeasurementError(Exception):
    """A waveform or operating point that cannot be measured."""


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    inp: np.ndarray
    out: np.ndarray


@dataclass(frozen=True)
class Distortion:
    thd_db: float
    gain_vv: float


def read_table(path, columns, least_rows, error=MeasurementError):
    """Rows of a wrdata file written with a single scale and its names, as an array with time first.

    The header must name exactly the columns given, every field must be a finite number and time
    must rise. A file with fewer than least_rows rows fails.
    """
    try:
        with open(path) as wave:
            lines = wave.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None

    # check the header
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise error(f"{path} is empty")
    names = tuple(name.lower() for name in lines[0].split())
    if names != tuple(columns):
        raise error(f"{path}: header {' '.join(lines[0].split())!r}, expected {' '.join(columns)!r}")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise error(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < least_rows:
        raise error(f"{path}: {len(rows)} data rows, at least {least_rows} needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise error(f"{path}:{bad}: time does not increase")
    return data


def read_wave(path):
    """Read a wrdata file of time, v(inp) and v(out) with its header line."""
    data = read_table(path, WAVE_COLUMNS, 4)
    return Waveform(data[:, 0], data[:, 1], data[:, 2])


def resample(time, values, grid):
    """Interpolate with the cubic through the four nearest samples.

    On the non-uniform grids of the measurement tests this keeps a pure sine below -250 dB, more than
    100 dB under what a linear interpolation gives on the same grids.
    """
    count = len(time)
    right = np.searchsorted(time, grid, side="right")
    first = np.clip(right - 2, 0, count - 4)
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for k in range(4):
            if k != j:
                weight *= (grid - time[first + k]) / (time[first + j] - time[first + k])
        result += weight * values[first + j]
    return result


def harmonic_spectrum(wave, frequency, periods):
    """Complex amplitudes of v(inp) and v(out) over the last whole periods, one bin a period."""
    if frequency <= 0 or not math.isfinite(frequency):
        raise MeasurementError(f"frequency {frequency} Hz is not positive")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods {periods} is not a positive whole number")
    periods = int(periods)

    # take the last whole periods
    span = periods / frequency
    end = wave.time[-1]
    start = end - span
    if start < wave.time[0] - 1e-9 * span:
        have = (wave.time[-1] - wave.time[0]) * frequency
        raise MeasurementError(f"record holds {have:.3f} periods of {frequency:g} Hz, {periods} needed")

    # resample onto a coherent grid
    count = periods * SAMPLES_PER_PERIOD
    grid = start + span * np.arange(count) / count
    grid[0] = max(grid[0], wave.time[0])
    spectra = []
    for values in (wave.inp, wave.out):
        uniform = resample(wave.time, values, grid)
        uniform -= uniform.mean()
        spectra.append(np.fft.rfft(uniform) * 2 / count)
    return spectra[0], spectra[1], periods


def distortion(wave, frequency=10e3, periods=4):
    """THD of v(out) over harmonics 2 to 10, and the gain v(out)/v(inp) at the fundamental."""
    inp, out, periods = harmonic_spectrum(wave, frequency, periods)
    fundamental_out = abs(out[periods])
    fundamental_in = abs(inp[periods])
    if fundamental_out == 0 or fundamental_in == 0:
        raise MeasurementError("no fundamental on v(inp) or v(out)")
    harmonic_power = sum(abs(out[order * periods]) ** 2 for order in HARMONICS)
    if harmonic_power == 0:
        raise MeasurementError("harmonics are exactly zero, so THD has no finite value")
    thd_db = 10 * math.log10(harmonic_power / fundamental_out ** 2)
    return Distortion(thd_db, fundamental_out / fundamental_in)


def offset_uv(v_out, v_vref):
    """Input-referred offset in uV of a run with INP tied to VREF, signed."""
    for name, value in (("V(OUT)", v_out), ("V(VREF)", v_vref)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a finite voltage")
    return (v_out - v_vref) / DIVIDER_GAIN * 1e6


def _thd_command(arguments):
    path = arguments.wave
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    print(f"measuring {arguments.periods} periods of {arguments.freq:g} Hz in {path}", file=sys.stderr)
    result = distortion(read_wave(path), arguments.freq, arguments.periods)
    print(f"thd_db = {result.thd_db:.4f}")
    print(f"gain_vv = {result.gain_vv:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    thd = commands.add_parser("thd", help="THD and gain from the thd bench's waveform")
    thd.add_argument("--wave", default="thd_wave.txt", help="wrdata file, relative to $SIGNOFF_DIR when set")
    thd.add_argument("--freq", type=float, default=10e3, help="signal frequency in Hz")
    thd.add_argument("--periods", type=int, default=4, help="whole periods at the end of the record")
    arguments = parser.parse_args(argv)
    try:
        _thd_command(arguments)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
