"""THD, closed-loop gain, offset, gain switching and the sampling capacitor's kick"""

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
DIVIDER_GAIN_HIGH = 20.0
SWITCH_COLUMNS = ("time", "v(gain)", "v(inp)", "v(vref)", "v(out)")
SWITCH_SEQUENCE = ("INP rises", "GAIN rises", "INP falls", "INP rises", "GAIN falls")
SETTLE_BAND = 1e-3
FINAL_WINDOW = 2e-6
LEAST_GAIN_SWING = 0.5
LEAST_INPUT_STEP = 1e-3

# Phases are cut short of the next event, because its edge begins before its mid-level crossing.
EVENT_GUARD = 0.1e-6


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


@dataclass(frozen=True)
class SwitchWave:
    time: np.ndarray
    gain: np.ndarray
    inp: np.ndarray
    vref: np.ndarray
    out: np.ndarray


@dataclass(frozen=True)
class Switching:
    settle_up_us: float
    settle_down_us: float
    gain10_vv: float
    gain20_vv: float

    @property
    def settle_us(self):
        return max(self.settle_up_us, self.settle_down_us)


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


def offset_uv(v_out, v_vref, gain=DIVIDER_GAIN):
    """Input-referred offset in uV of a run with INP tied to VREF, signed, at the divider's gain."""
    for name, value in (("V(OUT)", v_out), ("V(VREF)", v_vref)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a finite voltage")
    if gain not in (DIVIDER_GAIN, DIVIDER_GAIN_HIGH):
        raise MeasurementError(f"gain {gain!r} is neither of the divider's gains")
    return (v_out - v_vref) / gain * 1e6


def read_switch_wave(path):
    """Read a wrdata file of time, v(gain), v(inp), v(vref) and v(out) with its header line."""
    data = read_table(path, SWITCH_COLUMNS, 8)
    return SwitchWave(*(data[:, column] for column in range(len(SWITCH_COLUMNS))))


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) at which values pass level, linearly interpolated."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        start, stop = values[index], values[index + 1]
        fraction = (level - start) / (stop - start)
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if stop > start else -1))
    return found


def window_mean(time, values, start, end):
    """Time-weighted mean of values from start to end, with the ends interpolated."""
    if end <= start:
        raise MeasurementError(f"empty window from {start * 1e6:.4f} us to {end * 1e6:.4f} us")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(f"window from {start * 1e6:.4f} us to {end * 1e6:.4f} us lies outside the record "
                               f"({time[0] * 1e6:.4f} us to {time[-1] * 1e6:.4f} us)")
    inside = (time > start) & (time < end)
    window_time = np.concatenate([[start], time[inside], [end]])
    window_values = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    area = np.sum((window_values[1:] + window_values[:-1]) / 2 * np.diff(window_time))
    return area / (end - start)


def switch_events(wave):
    """Times of the five events of the switch bench, in their order of the sequence."""
    low, high = float(wave.gain.min()), float(wave.gain.max())
    if high - low < LEAST_GAIN_SWING:
        raise MeasurementError(f"GAIN never toggles: v(gain) stays within {low:.4f} V to {high:.4f} V")

    # merge the edges of GAIN and INP
    events = [(moment, f"GAIN {'rises' if sign > 0 else 'falls'}")
              for moment, sign in crossings(wave.time, wave.gain, high / 2)]
    events += [(moment, f"INP {'rises' if sign > 0 else 'falls'}")
               for moment, sign in crossings(wave.time, wave.inp - wave.vref, 0.0)]
    events.sort()

    # check the sequence
    names = [name for _, name in events]
    if names != list(SWITCH_SEQUENCE):
        found = ", ".join(f"{name} at {moment * 1e6:.4f} us" for moment, name in events) or "no edge"
        raise MeasurementError(f"expected the edges {', '.join(SWITCH_SEQUENCE)}; found {found}")
    return [moment for moment, _ in events]


def settling(wave, edge, end, guard=EVENT_GUARD, band=SETTLE_BAND, window=FINAL_WINDOW, signal="OUT"):
    """Time in s from edge to the last instant at which the out column is more than band from its final value.

    The phase is taken to stop guard before end, and the final value is the mean over the window
    before that. A phase whose last sample is still outside the band never settled and fails.
    """
    stop = end - guard
    if stop - window <= edge:
        raise MeasurementError(f"the phase from {edge * 1e6:.4f} us to {end * 1e6:.4f} us is shorter than "
                               f"its {window * 1e6:g} us window")
    final = window_mean(wave.time, wave.out, stop - window, stop)

    # find the last sample outside the band
    phase = np.flatnonzero((wave.time > edge) & (wave.time <= stop))
    outside = np.abs(wave.out[phase] - final) > band
    if not outside.any():
        return 0.0
    last = phase[np.flatnonzero(outside)[-1]]
    if last == phase[-1]:
        raise MeasurementError(f"{signal} is still more than {band * 1e3:g} mV from its final value {final:.6f} V "
                               f"at the end of the phase from {edge * 1e6:.4f} us to {end * 1e6:.4f} us, "
                               f"so it never settles")

    # interpolate the entry into the band
    before, after = wave.out[last], wave.out[last + 1]
    target = final + math.copysign(band, before - final)
    fraction = min(max((target - before) / (after - before), 0.0), 1.0)
    entry = wave.time[last] + fraction * (wave.time[last + 1] - wave.time[last])
    return entry - edge


def dc_gain(wave, low_end, high_end, window=FINAL_WINDOW):
    """(OUT high - OUT low) / (INP high - INP low), each a mean over the window before its phase's end."""
    levels = []
    for end in (low_end, high_end):
        stop = end - EVENT_GUARD
        levels.append([window_mean(wave.time, values - wave.vref, stop - window, stop)
                       for values in (wave.inp, wave.out)])
    (inp_low, out_low), (inp_high, out_high) = levels
    if abs(inp_high - inp_low) < LEAST_INPUT_STEP:
        raise MeasurementError(f"INP steps by {(inp_high - inp_low) * 1e3:.4f} mV, too little for a gain")
    return (out_high - out_low) / (inp_high - inp_low)


def switching(wave):
    """Settling after each GAIN edge and the DC gain at each GAIN level."""
    inp_up, gain_up, inp_down, inp_back, gain_down = switch_events(wave)
    settle_up = toggle_settling(wave, "rises", gain_up, inp_down, EVENT_GUARD)
    settle_down = toggle_settling(wave, "falls", gain_down, wave.time[-1], 0.0)
    return Switching(settle_up_us=settle_up * 1e6,
                     settle_down_us=settle_down * 1e6,
                     gain10_vv=dc_gain(wave, inp_up, gain_up),
                     gain20_vv=dc_gain(wave, inp_back, gain_down))


def toggle_settling(wave, way, edge, end, guard):
    """Settling after one GAIN edge, with the edge named in the error of a phase that fails."""
    try:
        return settling(wave, edge, end, guard=guard)
    except MeasurementError as error:
        raise MeasurementError(f"after GAIN {way} at {edge * 1e6:.4f} us: {error}") from None


KICK_COLUMNS = ("time", "v(join)", "v(vref)", "v(out)", "v(sample)")
KICK_JOINS = 2
KICK_BAND = 0.22e-3
LEAST_JOIN_SWING = 0.5
LEAST_KICK = 0.1


@dataclass(frozen=True)
class KickWave:
    time: np.ndarray
    join: np.ndarray
    vref: np.ndarray
    out: np.ndarray
    sample: np.ndarray


@dataclass(frozen=True)
class Kick:
    join: float
    end: float
    final: float
    above_vref: bool
    settle_us: float


@dataclass(frozen=True)
class KickSettling:
    high_us: float
    low_us: float

    @property
    def settle_us(self):
        return max(self.high_us, self.low_us)


def read_kick_wave(path):
    """Read a wrdata file of time, v(join), v(vref), v(out) and v(sample) with its header line."""
    data = read_table(path, KICK_COLUMNS, 8)
    return KickWave(*(data[:, column] for column in range(len(KICK_COLUMNS))))


def kick_phases(wave, count=KICK_JOINS):
    """(join, end) of each tracking phase, from a rise of v(join) to its next fall or the record's end."""
    low, high = float(wave.join.min()), float(wave.join.max())
    if high - low < LEAST_JOIN_SWING:
        raise MeasurementError(f"the sampling switch never closes: v(join) stays within {low:.4f} V to {high:.4f} V")
    edges = crossings(wave.time, wave.join, (low + high) / 2)
    joins = [moment for moment, sign in edges if sign > 0]
    if len(joins) != count:
        found = ", ".join(f"{moment * 1e6:.4f} us" for moment in joins) or "none"
        raise MeasurementError(f"expected {count} joins of the sampling capacitor, found {len(joins)} ({found})")

    # end each phase where the switch opens again
    phases = []
    for join in joins:
        opens = [moment for moment, sign in edges if sign < 0 and moment > join]
        phases.append((join, opens[0] if opens else float(wave.time[-1])))
    return phases


def kick(wave, join, end, band=KICK_BAND, window=FINAL_WINDOW):
    """Time from join until v(sample) stays within band of its final value; a phase that never settles fails."""
    guard = EVENT_GUARD if end < wave.time[-1] else 0.0

    # settling reads the out column, so v(sample) is passed as the out of a Waveform
    settle = settling(Waveform(wave.time, wave.out, wave.sample), join, end, guard=guard, band=band, window=window,
                      signal="v(sample)")
    stop = end - guard
    final = window_mean(wave.time, wave.sample, stop - window, stop)
    vref = window_mean(wave.time, wave.vref, stop - window, stop)

    # check that the capacitor arrived from elsewhere
    phase = (wave.time >= join) & (wave.time <= stop)
    size = float(np.max(np.abs(wave.sample[phase] - final)))
    if size < LEAST_KICK:
        raise MeasurementError(f"no kick at the join at {join * 1e6:.4f} us: v(sample) stays within "
                               f"{size * 1e3:.4f} mV of its final value {final:.4f} V")
    return Kick(join=join, end=end, final=final, above_vref=final > vref, settle_us=settle * 1e6)


def kicks(wave):
    """Every kick of the record in time order, one with OUT above VREF and one below."""
    found = [kick(wave, join, end) for join, end in kick_phases(wave)]
    if sorted(entry.above_vref for entry in found) != [False, True]:
        levels = ", ".join(f"{entry.final:.4f} V" for entry in found)
        raise MeasurementError(f"expected one kick with OUT above VREF and one below, found final values {levels}")
    return found


def kick_settling(wave):
    """Settling after the kick at each level of OUT."""
    found = kicks(wave)
    high = next(entry for entry in found if entry.above_vref)
    low = next(entry for entry in found if not entry.above_vref)
    return KickSettling(high_us=high.settle_us, low_us=low.settle_us)


def run_path(path):
    """A file named on the command line, relative to $SIGNOFF_DIR when that is set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def _thd_command(arguments):
    path = run_path(arguments.wave)
    print(f"measuring {arguments.periods} periods of {arguments.freq:g} Hz in {path}", file=sys.stderr)
    result = distortion(read_wave(path), arguments.freq, arguments.periods)
    print(f"thd_db = {result.thd_db:.4f}")
    print(f"gain_vv = {result.gain_vv:.6f}")


def _switch_command(arguments):
    path = run_path(arguments.wave)
    print(f"measuring the GAIN toggles in {path}", file=sys.stderr)
    result = switching(read_switch_wave(path))
    print(f"settle_up_us = {result.settle_up_us:.4f}")
    print(f"settle_down_us = {result.settle_down_us:.4f}")
    print(f"settle_us = {result.settle_us:.4f}")
    print(f"gain10_vv = {result.gain10_vv:.6f}")
    print(f"gain20_vv = {result.gain20_vv:.6f}")


def _kick_command(arguments):
    path = run_path(arguments.wave)
    print(f"measuring the joins of the sampling capacitor in {path}", file=sys.stderr)
    result = kick_settling(read_kick_wave(path))
    print(f"kick_high_us = {result.high_us:.4f}")
    print(f"kick_low_us = {result.low_us:.4f}")
    print(f"settle_us = {result.settle_us:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    thd = commands.add_parser("thd", help="THD and gain from the thd bench's waveform")
    thd.add_argument("--wave", default="thd_wave.txt", help="wrdata file, relative to $SIGNOFF_DIR when set")
    thd.add_argument("--freq", type=float, default=10e3, help="signal frequency in Hz")
    thd.add_argument("--periods", type=int, default=4, help="whole periods at the end of the record")
    thd.set_defaults(run=_thd_command)
    switch = commands.add_parser("switch", help="settling and DC gains from the switch bench's waveform")
    switch.add_argument("--wave", default="switch_wave.txt", help="wrdata file, relative to $SIGNOFF_DIR when set")
    switch.set_defaults(run=_switch_command)
    kick_parser = commands.add_parser("kick", help="settling of the ADC's sampling capacitor from the kick bench's waveform")
    kick_parser.add_argument("--wave", default="kick_wave.txt", help="wrdata file, relative to $SIGNOFF_DIR when set")
    kick_parser.set_defaults(run=_kick_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
