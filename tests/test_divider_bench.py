"""Arithmetic of the divider bench"""

import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest
from bench_copy import without_levels

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider.sp"
FAULTS = ROOT / "tests" / "faults" / "divider_bench"

# stand-in values
# The string is ten times the drawn one, so that the current it returns through the reference's
# 10 Ohm feed moves every figure by under 1e-4 (by hand).
UNIT = 100e3
RON = 4.7e3
C_GATE = 400e-15
C_ROUTING = 15e-15
C_SWITCH_T2 = 14e-15
C_SWITCH_T1 = 11e-15

# The string's own capacitance is lumped at the selected tap. It is what the channel's current is
# taken out for in the switches' capacitance, and without it a wrong Ron would not show there.
C_TAP = 100e-15
GM = 176e-6
C_STAGE = 18e-12

# bench values that the hand values use, each checked against its line
FEED = 10.0
C_LOAD = 2e-12
BENCH_LINES = {
    "supplies_dc.spice": "rvref vrefsrc vref 10",
    "loop_amplifier.spice": "cload out 0 2p",
    "divider.sp": "cload_macro macro_out 0 2p",
}

# Frequencies are read off a sweep of 50 points a decade by linear interpolation, which on a slope
# of 20 dB a decade is off by up to 3e-4 (by hand).
SWEPT = {"closed_loop_hz", "closed_loop_mhz", "input_pole_hz", "input_pole_mhz", "crossover_hz", "crossover_mhz",
         "pole_ratio"}
SWEPT_TOLERANCE = 1e-3
TOLERANCE = 1e-4

MINUS_3DB = 10 ** (-3 / 20)


def standins(gain_level):
    """Linear stand-ins for the leaves and the routed top, with the switch of gain_level on."""
    tap = "t1" if gain_level else "t2"
    trim = "trim0 trim1 trim2 trim3 trim4 trim5"
    return f"""
* core: one transconductance into OUT, the gate capacitance on INN
.subckt mautrim_core inp inn out x a nb iref vdd vss
gstage vss out inp inn {GM}
cstage out vss {C_STAGE}
cgate inn vss {C_GATE}
rbias iref vss 10k
rx x vss 1meg
ra a vss 1meg
rnb nb vss 1meg
.ends

.subckt mautrim_trimdac x a nb {trim} vdd vss
.ends

* divider: twenty units, the on switch as a resistor and each switch's capacitance on INN
.subckt mautrim_divider out inn vref gain vdd vss
rupper out t2 {18 * UNIT}
rt2 t2 t1 {UNIT}
rt1 t1 vref {UNIT}
ctap {tap} vss {C_TAP}
ron {tap} inn {RON}
cswitch2 inn vss {C_SWITCH_T2}
cswitch1 inn vss {C_SWITCH_T1}
.ends

.subckt mautrim_routing vdd vss inp vref out iref {trim} gain inn x a nb
crouting inn vss {C_ROUTING}
.ends

.subckt mautrim vdd vss inp vref out iref {trim} gain
xcore inp inn out x a nb iref vdd vss mautrim_core
xtrim x a nb {trim} vdd vss mautrim_trimdac
xdiv out inn vref gain vdd vss mautrim_divider
xrouting vdd vss inp vref out iref {trim} gain inn x a nb mautrim_routing
.ends

.param vdd=1.8 vref=0.9
"""


def lumped_copy(text, gain_level):
    """The deck with the levels taken out, its own fixtures found, the stand-ins put in and GAIN at gain_level."""
    lines = without_levels(DECK, text)
    assert len(lines) == len(text.splitlines()) - 2, "the divider deck no longer includes the core and the routed top"

    # set the gain after gain_pin.spice, whose own .param it overrides
    return "\n".join(lines[:1] + [standins(gain_level)] + lines[1:] + [f".param gain={gain_level}", ".end", ""])


def printed(stdout):
    """Every name = value line of ngspice's output; a value that is not a number fails."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"ngspice printed {name} = {value}, not a number")
        assert math.isfinite(figures[name]), f"ngspice printed {name} = {value}"
    return figures


def run_bench(text, gain_level, folder):
    """Run the lumped copy of text at gain_level in folder; returns the exit code, the log and the figures."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print(f"writing the lumped copy at gain level {gain_level}")
    (folder / "lumped.sp").write_text(lumped_copy(text, gain_level))

    print("running ngspice on it")
    run = subprocess.run(["ngspice", "-b", "lumped.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr, printed(run.stdout)


# hand values

def string_and_feedback(frequency, gain_level, c_inn):
    """Admittance of the string seen from OUT, and V(INN)/V(OUT) with c_inn on INN, at frequency."""
    omega = 2 * math.pi * frequency
    upper, lower = (19 * UNIT, UNIT) if gain_level else (18 * UNIT, 2 * UNIT)
    branch = RON + 1 / (1j * omega * c_inn)
    below = 1 / (1 / lower + 1j * omega * C_TAP + 1 / branch)
    return 1 / (upper + below), below / (upper + below) / (1j * omega * c_inn * branch)


def falling_crossing(curve, level):
    """First frequency above 100 Hz at which curve falls through level."""
    grid = np.logspace(2, 10, 4001)
    values = np.array([curve(frequency) for frequency in grid])
    found = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    assert found.size, f"the hand curve never falls through {level}"

    # bisect between the grid points in log frequency
    low, high = grid[found[0]], grid[found[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if curve(middle) > level else (low, middle)
    return math.sqrt(low * high)


def hand_figures(gain_level):
    upper, lower = (19 * UNIT, UNIT) if gain_level else (18 * UNIT, 2 * UNIT)
    c_switches = C_SWITCH_T2 + C_SWITCH_T1
    c_inn = C_GATE + C_ROUTING + c_switches
    c_out = C_STAGE + C_LOAD

    # OUT/INP of the macro, closed through the string and the input pole
    def closed(frequency):
        string, feedback = string_and_feedback(frequency, gain_level, c_inn)
        return abs(GM / (2j * math.pi * frequency * c_out + string + GM * feedback))

    # V(INN)/V(OUT) of the macro
    def feedback(frequency):
        return abs(string_and_feedback(frequency, gain_level, c_inn)[1])

    # loop gain of the block copy, whose INN carries only the switches
    def loop(frequency):
        string, tap = string_and_feedback(frequency, gain_level, c_switches)
        return abs(GM * tap / (2j * math.pi * frequency * c_out + string))

    closed_loop_hz = falling_crossing(lambda frequency: closed(frequency) / closed(100), MINUS_3DB)
    input_pole_hz = falling_crossing(lambda frequency: feedback(frequency) / feedback(100), MINUS_3DB)
    crossover_hz = falling_crossing(loop, 1.0)
    return {
        "ron_kohm": RON / 1e3,
        "source_kohm": (RON + upper * lower / (upper + lower) + FEED) / 1e3,
        "closed_loop_hz": closed_loop_hz,
        "closed_loop_mhz": closed_loop_hz / 1e6,
        "input_pole_hz": input_pole_hz,
        "input_pole_mhz": input_pole_hz / 1e6,
        "tap_over_inn_imag": 2 * math.pi * 1e6 * RON * c_inn,
        "c_inn_ff": c_inn * 1e15,
        "crossover_hz": crossover_hz,
        "crossover_mhz": crossover_hz / 1e6,
        "pole_ratio": input_pole_hz / crossover_hz,
        "c_switches_ff": c_switches * 1e15,
    }


def misses(figures, hand):
    """Figures that are missing, off their hand value, or printed without one, each with the reason."""
    found = {}
    for name, value in hand.items():
        tolerance = SWEPT_TOLERANCE if name in SWEPT else TOLERANCE
        if name not in figures:
            found[name] = "not printed"
        elif not math.isclose(figures[name], value, rel_tol=tolerance):
            found[name] = f"{figures[name]:.7g} against {value:.7g}"
    for name in figures.keys() - hand.keys():
        found[name] = f"{figures[name]:.7g} printed without a hand value"
    return found


def test_hand_values_use_the_bench_lines():
    for fixture, line in BENCH_LINES.items():
        print(f"{fixture}: {line}")
        lines = [text.strip() for text in (DECK.parent / fixture).read_text().splitlines()]
        assert line in lines, f"{fixture} no longer holds the line {line!r}"


# the bench as it is

@pytest.mark.parametrize("gain_level", [0, 1], ids=["gain10", "gain20"])
def test_lumped_copy_reads_its_hand_values(tmp_path, gain_level):
    code, log, figures = run_bench(DECK.read_text(), gain_level, tmp_path)
    assert code == 0, log[-3000:]
    assert not re.search(r"(?im)^\s*error", log), log[-3000:]

    hand = hand_figures(gain_level)
    for name, value in hand.items():
        print(f"{name} = {figures.get(name, math.nan):.7g} against {value:.7g}")
    assert misses(figures, hand) == {}


# planted faults in the deck's measurement lines

FAULT_CASES = [
    ("ron_kohm_doubled", 0, {"ron_kohm", "c_inn_ff", "c_switches_ff"}),
    ("ron_kohm_negated", 0, {"ron_kohm", "c_inn_ff", "c_switches_ff"}),
    ("source_kohm_doubled", 0, {"source_kohm"}),
    ("c_inn_doubled", 0, {"c_inn_ff"}),
    ("c_inn_negated", 0, {"tap_over_inn_imag", "c_inn_ff"}),
    ("c_switches_doubled", 0, {"c_switches_ff"}),
    ("c_switches_negated", 0, {"c_switches_ff"}),
    ("tap_sign_flipped", 1, {"ron_kohm", "c_inn_ff", "c_switches_ff"}),
    ("pole_ratio_inverted", 0, {"pole_ratio"}),
    ("loop_gain_doubled", 0, {"crossover_hz", "crossover_mhz", "pole_ratio"}),
    ("source_kohm_negated", 0, {"source_kohm"}),
    ("closed_loop_mhz_doubled", 0, {"closed_loop_mhz"}),
    ("closed_loop_mhz_negated", 0, {"closed_loop_mhz"}),
    ("input_pole_mhz_doubled", 1, {"input_pole_mhz"}),
    ("input_pole_mhz_negated", 1, {"input_pole_mhz"}),
    ("crossover_mhz_doubled", 0, {"crossover_mhz"}),
    ("crossover_mhz_negated", 0, {"crossover_mhz"}),
    ("pole_ratio_doubled", 0, {"pole_ratio"}),
    ("pole_ratio_negated", 1, {"pole_ratio"}),
]


def planted(fault, folder):
    """The deck's text with the fault's patch applied to a copy in folder."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = folder / "benches" / "divider.sp"
    copy.parent.mkdir()
    copy.write_text(DECK.read_text())
    print(f"planting {fault}")
    run = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "-p1", "-d", str(folder), "-i",
                          str(FAULTS / f"{fault}.patch")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    text = copy.read_text()
    assert text != DECK.read_text(), f"{fault} changed nothing"
    return text


@pytest.mark.parametrize("fault, gain_level, expected", FAULT_CASES, ids=[case[0] for case in FAULT_CASES])
def test_planted_fault_is_caught(tmp_path, fault, gain_level, expected):
    code, log, figures = run_bench(planted(fault, tmp_path), gain_level, tmp_path)
    assert code == 0, log[-3000:]

    found = misses(figures, hand_figures(gain_level))
    for name, reason in sorted(found.items()):
        print(f"missed {name}: {reason}")
    assert set(found) == expected
