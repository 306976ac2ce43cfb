"""Trim logic on the transistor amplifier"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

from mautrim.measure import MeasurementError, offset_uv, read_table
from mautrim.ngspice import ERROR, SimulationError, kit_environment
from mautrim.trim import (BITS, CORE_LEVEL, THRESHOLD_OUT, TOP_LEVEL, TrimError, bench_files, pin_string,
                          sar_search, trim_pins)

WRAPPER = "benches/cosim_top.sv"
RTL = "logic/mautrim_trim_sar.sv"
TOP_MODULE = "mautrim_cosim_top"
SUPPLIES = "benches/supplies_ramp.spice"
WAVE = "cosim_wave.txt"

# tester timing, in seconds: the supply ramps for 10 us, and a search of 64 cycles a bit, with the
# synchronisers, ends 38.7 us after start. Reset and start change 25 ns after a rising clock edge,
# never on one.
CLOCK_PERIOD = 100e-9
EDGE = 2e-9
CLOCK_FROM = 10e-6
RESET_RELEASE = 10.525e-6
START = 11.025e-6
SEARCH = 39.5e-6
STEP = 20e-9
MAX_STEP = 50e-9

# reading the record
SETTLE_AFTER_DONE = 5e-6
FINAL_WINDOW = 1e-6
TRIAL_MIN = 1e-6
TRIAL_WINDOW = 200e-9
TRIAL_GUARD = 20e-9
HOLD_GUARD = 50e-9
SUPPLY_MIN = 1.0

STOP = START + SEARCH + SETTLE_AFTER_DONE + FINAL_WINDOW

PINS = tuple(f"trim{bit}" for bit in range(BITS))
COLUMNS = ("time", "v(vdd)", "v(out)", "v(vref)", "v(start)", "v(busy)", "v(done)") + tuple(f"v({pin})" for pin in PINS)

LOADED = re.compile(r"cosim: logic loaded")
STORED = re.compile(r"cosim: done at (\S+) ns, trim (-?\d+)")
LOGIC_ERRORS = re.compile(r"mismatched XSPICE/co-simulator|\bSORRY:|^\s*vvp\b.*error", re.I)


class CosimError(Exception):
    """The co-simulation did not run, or its record shows logic that did not do its search."""


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    columns: dict


@dataclass(frozen=True)
class Segment:
    code: int
    begin: float
    end: float
    difference: float


@dataclass(frozen=True)
class Outcome:
    done: bool
    code: int
    busy_at: float
    done_at: float
    trials: tuple
    vos_uv: float
    software_code: int


# record

def read_record(path):
    """Read a wrdata file (single scale, with names) holding the bench's columns."""
    data = read_table(path, COLUMNS, 2, CosimError)
    return Record(data[:, 0], {name: data[:, index] for index, name in enumerate(COLUMNS)})


def window_mean(time, values, begin, end, points=201):
    """Time average of a piecewise-linear record between begin and end."""
    if begin < time[0] or end > time[-1] or end <= begin:
        raise CosimError(f"window {begin * 1e6:.3f} to {end * 1e6:.3f} us lies outside the record")
    grid = np.linspace(begin, end, points)
    return float(np.mean(np.interp(grid, time, values)))


def pin_codes(record, half):
    """Two's complement code on TRIM5 to TRIM0 at every point of the record."""
    codes = np.zeros(len(record.time), dtype=int)
    for bit, pin in enumerate(PINS):
        high = (record.columns[f"v({pin})"] > half).astype(int)
        codes += high * (-(1 << bit) if bit == BITS - 1 else (1 << bit))
    return codes


def first_rise(time, values, half, after):
    """Time of the first point above half at or after a time, or None."""
    index = np.nonzero((time >= after) & (values > half))[0]
    return float(time[index[0]]) if len(index) else None


def first_fall(time, values, half, after):
    index = np.nonzero((time >= after) & (values < half))[0]
    return float(time[index[0]]) if len(index) else None


def segments(record, codes, begin, end):
    """Runs of one code on the pins between begin and end, each at least TRIAL_MIN long."""
    time = record.time
    inside = np.nonzero((time >= begin) & (time <= end))[0]
    runs = []
    if len(inside) == 0:
        return runs

    # split at every change of code
    start = inside[0]
    for index in inside[1:]:
        if codes[index] != codes[start]:
            runs.append((int(codes[start]), float(time[start]), float(time[index])))
            start = index
    runs.append((int(codes[start]), float(time[start]), float(end)))

    # drop the edges between codes and join what they split
    kept = []
    for code, run_begin, run_end in runs:
        if run_end - run_begin < TRIAL_MIN:
            continue
        if kept and kept[-1][0] == code:
            kept[-1] = (code, kept[-1][1], run_end)
        else:
            kept.append((code, run_begin, run_end))

    difference = record.columns["v(out)"] - record.columns["v(vref)"]
    return [Segment(code, run_begin, run_end,
                    window_mean(time, difference, run_end - TRIAL_GUARD - TRIAL_WINDOW, run_end - TRIAL_GUARD))
            for code, run_begin, run_end in kept]


def replay(trials, final_code, final_difference):
    """The software search fed with the differences that the logic's trials saw."""
    differences = {trial.code: trial.difference for trial in trials}
    differences.setdefault(final_code, final_difference)

    def compare(code):
        if code not in differences:
            raise CosimError(f"the software search asks for code {code:+d}, which the logic never tried")
        return differences[code]

    return sar_search(compare)


def analyse(record, stored_code):
    """Judge one run from its record and the code that the logic reported at done (None if it never did)."""
    time = record.time
    supply = record.columns["v(vdd)"][-1]
    if supply < SUPPLY_MIN:
        raise CosimError(f"V(VDD) ends at {supply:.3f} V")
    half = supply / 2

    # start, busy and done
    start_at = first_rise(time, record.columns["v(start)"], half, 0.0)
    if start_at is None:
        raise CosimError("start never rose")
    busy_at = first_rise(time, record.columns["v(busy)"], half, start_at)
    if busy_at is None:
        raise CosimError("busy never rose after start: the logic never moved")
    busy_until = first_fall(time, record.columns["v(busy)"], half, busy_at)
    done_at = first_rise(time, record.columns["v(done)"], half, busy_at)

    # trials while busy
    codes = pin_codes(record, half)
    trials = segments(record, codes, busy_at, busy_until if busy_until is not None else time[-1])
    if len({trial.code for trial in trials}) < 2:
        raise CosimError("the trim pins never changed during the search: the logic never moved")

    if done_at is None:
        return Outcome(False, int(codes[-1]), busy_at, math.nan, tuple(trials), math.nan, None)

    if busy_until is None:
        raise CosimError(f"done rose at {done_at * 1e6:.3f} us while busy was still high")
    if len(trials) != BITS:
        raise CosimError(f"{len(trials)} trials on the pins, expected {BITS}")

    # stored code held on the pins
    window_begin = time[-1] - FINAL_WINDOW
    if done_at + SETTLE_AFTER_DONE > window_begin:
        raise CosimError(f"done rose at {done_at * 1e6:.3f} us, too late to settle before the end of the record")
    held = codes[time >= done_at + HOLD_GUARD]
    if len(held) == 0 or np.any(held != held[0]):
        raise CosimError("the trim pins did not hold one code after done")
    code = int(held[0])
    if stored_code is None:
        raise CosimError("done rose on the pins but the logic reported no stored code")
    if stored_code != code:
        raise CosimError(f"the logic stored code {stored_code:+d} but the pins carry {code:+d}")

    # trimmed offset over the last window
    out = window_mean(time, record.columns["v(out)"], window_begin, time[-1])
    vref = window_mean(time, record.columns["v(vref)"], window_begin, time[-1])
    try:
        vos = offset_uv(out, vref)
    except MeasurementError as error:
        raise CosimError(str(error)) from None

    # software search on the same differences
    result = replay(trials, code, out - vref)
    if [trial.code for trial in result.trials] != [trial.code for trial in trials]:
        raise CosimError("the logic tried codes "
                         f"{', '.join(f'{trial.code:+d}' for trial in trials)}, the software search "
                         f"{', '.join(f'{trial.code:+d}' for trial in result.trials)}")
    if result.code != code:
        raise CosimError(f"the logic stored code {code:+d}, the software search ends on {result.code:+d}")
    return Outcome(True, code, busy_at, done_at, tuple(trials), vos, result.code)


def stored_code(log_text):
    """The code that the logic reported at done, None if it never did; the log must show the logic loaded."""
    if not LOADED.search(log_text):
        raise CosimError("the log has no 'cosim: logic loaded' line: Icarus did not run the logic")
    found = STORED.findall(log_text)
    if len(found) > 1:
        raise CosimError(f"done rose {len(found)} times")
    return int(found[0][1]) if found else None


def log_errors(log_text):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in log_text.splitlines() if ERROR.search(line) or LOGIC_ERRORS.search(line)]


# deck

def trial_line(number, trial):
    pins = pin_string(trial.code)
    return (f"trial {number}: code {trial.code:+3d} (TRIM5..0 {pins}) from {trial.begin * 1e6:.2f} us, "
            f"V(OUT) - V(VREF) {trial.difference * 1e3:+.4f} mV, {'kept' if trial.difference > THRESHOLD_OUT else 'dropped'}")


def cosim_deck(title, files, vvp):
    """The bench: the top cell with shorted inputs, the logic driving its trim pins, a comparator on OUT."""
    outputs = ["busy_d", "done_d"] + [f"{pin}_d" for pin in reversed(PINS)]
    drives = ["busy", "done"] + [f"{pin}_drive" for pin in reversed(PINS)]
    edge = f"{EDGE * 1e9:g}n"
    lines = [
        f"* {title}",
        f'.include "{files.header}"',
        f'.include "{files.netlist}"',
        f'.include "{os.path.abspath(files.levels)}"',
        f'.include "{files.supplies}"',
        "vvss vss 0 dc 0",
        "",
        "* inputs shorted through the source impedance",
        "rinp inp vref 1k",
        "",
        "* ADC sampling capacitor",
        "cload out 0 2p",
        "",
        "* gain of 10, the level that the trim search runs at, through 1 kOhm as in every bench",
        "vgain gain_source 0 dc 0",
        "rgain gain_source gain 1k",
        "",
        "xdut vdd vss inp vref out iref " + " ".join(PINS) + " gain mautrim",
        "",
        "* tester: clock from after the supply ramp, reset, then start",
        f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_FROM * 1e6:g}u {edge} {edge} {(CLOCK_PERIOD / 2 - EDGE) * 1e9:g}n {CLOCK_PERIOD * 1e9:g}n)",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE * 1e6:g}u 0 {(RESET_RELEASE + EDGE) * 1e6:g}u {{vdd}})",
        f"vstart start 0 pwl(0 0 {START * 1e6:g}u 0 {(START + EDGE) * 1e6:g}u {{vdd}})",
        "atester [clk rst_n start] [clk_d rst_n_d start_d] tester_input",
        "* one threshold, so that an edge never passes through an unknown state that Icarus would clock on",
        ".model tester_input adc_bridge in_low={vdd/2} in_high={vdd/2}",
        "",
        "* comparator outside the macro, half a step below zero at the output",
        "acmp [%vd(out vref)] [cmp_d] comparator",
        f".model comparator adc_bridge in_low={THRESHOLD_OUT!r} in_high={THRESHOLD_OUT!r}",
        "",
        "* trim logic in Icarus, its outputs 100 ps after each event as a gate would be",
        "asar [clk_d rst_n_d start_d cmp_d] [" + " ".join(outputs) + "] trim_logic",
        f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p',
        "",
        "* logic outputs with real edges, each trim pin through its source resistance",
        "adrive [" + " ".join(outputs) + "] [" + " ".join(drives) + "] driver",
        f".model driver dac_bridge out_low=0 out_high={{vdd}} t_rise={edge} t_fall={edge}",
    ]
    lines += [f"r{pin} {pin}_drive {pin} 1k" for pin in PINS]
    lines += [
        "* busy and done load the tester's inputs",
        "cbusy busy 0 1p",
        "cdone done 0 1p",
        "",
        ".control",
        "set num_threads=1",
        "* keep the time-step control of the plain benches, which XSPICE would tighten for the whole circuit",
        "set xtrtol=7",
        "save " + " ".join(COLUMNS[1:]),
        f"tran {STEP * 1e9:g}n {STOP * 1e6:g}u 0 {MAX_STEP * 1e9:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVE} " + " ".join(COLUMNS[1:]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# compile and run

def compile_logic(folder, wrapper, rtl):
    for path, what in ((wrapper, "wrapper"), (rtl, "trim logic")):
        if not os.path.isfile(path):
            raise CosimError(f"no {what} at {path}")
    vvp = os.path.abspath(os.path.join(folder, "cosim.vvp"))
    command = ["iverilog", "-g2012", "-s", TOP_MODULE, "-o", vvp, wrapper, rtl]
    print("compiling: " + " ".join(command))
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CosimError(f"cannot run iverilog: {error.strerror}") from None
    if run.returncode != 0 or not os.path.isfile(vvp):
        raise CosimError(f"iverilog failed: {(run.stderr or run.stdout).strip()}")
    return vvp


def lower_case(vvp, scratch):
    """A path to the .vvp that ngspice can open, copied into the folder scratch when it has upper case."""
    vvp = os.path.abspath(vvp)

    # check the logic first: with no .vvp, d_cosim prints an error and ngspice either goes on with
    # every output at 0 or, now and then, waits for the co-simulator for ever
    if not os.path.isfile(vvp):
        raise CosimError(f"no compiled logic at {vvp}")

    # ngspice lowercases the path of the .vvp and then hangs, so an upper-case path is copied
    if vvp != vvp.lower():
        copy = os.path.join(scratch, "cosim.vvp")
        if copy != copy.lower():
            raise CosimError(f"no lower-case path for the .vvp: {copy}")
        try:
            shutil.copyfile(vvp, copy)
        except OSError as error:
            raise CosimError(f"cannot copy {vvp}: {error.strerror}") from None
        print(f"note: {vvp} has upper case, which ngspice cannot open, so the logic runs from {copy}")
        vvp = copy
    if re.search(r'[\s"\]]', vvp):
        raise CosimError(f"the .vvp path {vvp!r} cannot be written into the deck")
    return vvp


def run_bench(core, top, wrapper, rtl, vvp=None):
    files = bench_files(core, top, SUPPLIES, "trim logic on the amplifier")
    folder = os.path.abspath(files.folder)
    if vvp is None:
        vvp = compile_logic(folder, wrapper, rtl)
    else:
        print(f"logic: {vvp}, compiled beforehand")
    with tempfile.TemporaryDirectory(prefix="mautrim_cosim_") as scratch:
        simulate(files, folder, lower_case(vvp, scratch))


def simulate(files, folder, vvp):
    # write the deck
    deck = os.path.join(folder, "cosim.sp")
    with open(deck, "w") as deck_file:
        deck_file.write(cosim_deck("mautrim trim logic on the amplifier, inputs shorted", files, vvp))

    # simulate
    log = os.path.join(folder, "cosim_ngspice.log")
    wave = os.path.join(folder, WAVE)
    if os.path.exists(wave):
        os.remove(wave)
    print(f"running ngspice on {deck}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as log_file:
        try:
            run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=kit_environment(folder),
                                 stdout=log_file, stderr=subprocess.STDOUT)
        except OSError as error:
            raise CosimError(f"cannot run ngspice: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU")
    with open(log, errors="replace") as log_file:
        log_text = log_file.read()
    errors = log_errors(log_text)
    if errors:
        raise CosimError(f"ngspice: {errors[0]}")
    if run.returncode != 0:
        raise CosimError(f"ngspice exited with status {run.returncode}, see {log}")

    # judge the record
    outcome = analyse(read_record(wave), stored_code(log_text))
    print(f"busy rose at {outcome.busy_at * 1e6:.3f} us")
    for number, trial in enumerate(outcome.trials, start=1):
        print(trial_line(number, trial))
    if not outcome.done:
        print("done = 0")
        raise CosimError("done never rose")
    print(f"done rose at {outcome.done_at * 1e6:.3f} us, the software search on the same trials ends on "
          f"{outcome.software_code:+d}")
    print(f"code = {outcome.code}")
    print(f"vos_trimmed_uv = {abs(outcome.vos_uv):.3f}")
    print("done = 1")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.cosim",
                                     description="the trim logic in Icarus driving the amplifier in ngspice, "
                                                 "run by the sign-off's cosim bench")
    parser.add_argument("--core", default=CORE_LEVEL, help=f"core level file (default {CORE_LEVEL})")
    parser.add_argument("--top", default=TOP_LEVEL, help=f"top level file (default {TOP_LEVEL})")
    parser.add_argument("--wrapper", default=WRAPPER, help=f"d_cosim wrapper (default {WRAPPER})")
    parser.add_argument("--rtl", default=RTL, help=f"trim logic (default {RTL})")
    parser.add_argument("--vvp", help="a compiled .vvp to run in place of compiling the wrapper and the logic")
    arguments = parser.parse_args(argv)
    try:
        run_bench(arguments.core, arguments.top, arguments.wrapper, arguments.rtl, arguments.vvp)
    except (CosimError, TrimError, SimulationError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
