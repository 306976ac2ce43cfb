"""Co-simulation bench tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from stub_macro import figures, run_stub

from mautrim.cosim import (COLUMNS, PINS, START, STOP, CosimError, Record, analyse, cosim_deck, log_errors,
                           read_record, stored_code)
from mautrim.measure import offset_uv
from mautrim.trim import BenchFiles, sar_search, trim_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8
VREF = 0.9
BUSY_AT = 11.2e-6
BIT = 6.4e-6
GRID = 5e-9
LOADED_LOG = "cosim: logic loaded\n"


def amplifier(offset_uv_value, step_uv=250.0):
    """V(OUT) - V(VREF) of an ideal gain-of-10 stage whose trim takes step_uv off a code."""
    return lambda code: 10 * (offset_uv_value - code * step_uv) * 1e-6


def record(segments, busy=(BUSY_AT, None), done_at=None, stop=STOP, start_at=START):
    """A record whose pins carry each (begin, code, difference) of segments from its begin on."""
    time = np.arange(0.0, stop + GRID / 2, GRID)
    supply = np.minimum(time / 10e-6, 1.0) * SUPPLY
    columns = {"time": time, "v(vdd)": supply, "v(vref)": np.full_like(time, VREF)}
    difference = np.zeros_like(time)
    pins = np.zeros((len(PINS), len(time)))
    for begin, code, value in segments:
        after = time >= begin
        difference[after] = value
        for bit, level in enumerate(trim_pins(code)):
            pins[bit, after] = level * SUPPLY
    columns["v(out)"] = VREF + difference
    for bit, pin in enumerate(PINS):
        columns[f"v({pin})"] = pins[bit]
    columns["v(start)"] = np.where(time >= start_at, SUPPLY, 0.0)
    busy_rise, busy_fall = busy
    busy_level = np.zeros_like(time)
    if busy_rise is not None:
        busy_level[(time >= busy_rise) & ((time < busy_fall) if busy_fall is not None else True)] = SUPPLY
    columns["v(busy)"] = busy_level
    columns["v(done)"] = np.where(time >= done_at, SUPPLY, 0.0) if done_at is not None else np.zeros_like(time)
    return Record(time, {name: columns[name] for name in COLUMNS})


def search_record(compare, kept=None):
    """The record of a logic that tries the software search's codes, one every BIT, and stores its code.

    kept, when given, replaces the logic's decisions (True keeps a bit), so that it can disagree with
    the comparator.
    """
    offset_binary = 0
    segments = []
    for number, bit in enumerate(reversed(range(6))):
        candidate = offset_binary | (1 << bit)
        code = candidate - 32
        segments.append((BUSY_AT + number * BIT, code, compare(code)))
        keep = compare(code) > -1.25e-3 if kept is None else kept[number]
        if keep:
            offset_binary = candidate
    done_at = BUSY_AT + 6 * BIT
    final = offset_binary - 32
    segments.append((done_at, final, compare(final)))
    return segments, done_at, final


def test_offset_conversion_known_answer():
    assert offset_uv(0.9 + 2.47e-3, 0.9) == pytest.approx(247.0)
    assert offset_uv(0.9 - 1.2e-3, 0.9) == pytest.approx(-120.0)


# a search that works

@pytest.mark.parametrize("offset, code", [(1370.0, 5), (-2110.0, -8), (60.0, 0), (-260.0, -1)])
def test_search_reads_code_and_offset(offset, code):
    compare = amplifier(offset)
    segments, done_at, final = search_record(compare)
    outcome = analyse(record(segments, (BUSY_AT, done_at), done_at), final)
    print(f"offset {offset:+.0f} uV: code {outcome.code}, trimmed {outcome.vos_uv:+.1f} uV, "
          f"trials {[trial.code for trial in outcome.trials]}")
    assert outcome.done
    assert outcome.code == code == sar_search(compare).code
    assert outcome.software_code == code
    assert outcome.vos_uv == pytest.approx(offset - code * 250.0, abs=1e-6)
    assert [trial.code for trial in outcome.trials] == [trial.code for trial in sar_search(compare).trials]


def test_glitch_between_codes_is_not_a_trial():
    segments, done_at, final = search_record(amplifier(1370.0))
    begin, code, value = segments[2]
    segments.insert(2, (begin - 3e-9, -29, value))
    outcome = analyse(record(segments, (BUSY_AT, done_at), done_at), final)
    assert len(outcome.trials) == 6
    assert outcome.code == 5


# logic that never moved

def test_flat_record_fails():
    with pytest.raises(CosimError, match="never moved"):
        analyse(record([(0.0, 0, 1.2e-3)], busy=(None, None)), None)


def test_busy_without_trials_fails():
    with pytest.raises(CosimError, match="never changed"):
        analyse(record([(0.0, 0, 1.2e-3)], busy=(BUSY_AT, None)), None)


def test_without_start_fails():
    segments, done_at, final = search_record(amplifier(1370.0))
    with pytest.raises(CosimError, match="start never rose"):
        analyse(record(segments, (BUSY_AT, done_at), done_at, start_at=2 * STOP), final)


def test_done_that_never_rose_is_reported():
    segments, done_at, final = search_record(amplifier(1370.0))
    outcome = analyse(record(segments, (BUSY_AT, None), None), None)
    assert not outcome.done
    assert len(outcome.trials) == 6


# logic that disagrees with its pins or with the search

def test_stored_code_unlike_the_pins_fails():
    segments, done_at, final = search_record(amplifier(1370.0))
    with pytest.raises(CosimError, match=r"stored code \+4 but the pins carry \+5"):
        analyse(record(segments, (BUSY_AT, done_at), done_at), 4)


def test_missing_stored_code_fails():
    segments, done_at, final = search_record(amplifier(1370.0))
    with pytest.raises(CosimError, match="reported no stored code"):
        analyse(record(segments, (BUSY_AT, done_at), done_at), None)


def test_pins_that_move_after_done_fail():
    segments, done_at, final = search_record(amplifier(1370.0))
    segments.append((done_at + 2e-6, final + 1, 0.0))
    with pytest.raises(CosimError, match="did not hold"):
        analyse(record(segments, (BUSY_AT, done_at), done_at), final)


@pytest.mark.parametrize("kept", [
    (True, True, False, False, True, False),
    (True, False, False, True, True, True),
])
def test_decisions_against_the_comparator_fail(kept):
    compare = amplifier(1370.0)
    segments, done_at, final = search_record(compare, kept)
    with pytest.raises(CosimError, match="software search"):
        analyse(record(segments, (BUSY_AT, done_at), done_at), final)


def test_done_too_late_to_settle_fails():
    segments, done_at, final = search_record(amplifier(1370.0))
    with pytest.raises(CosimError, match="too late"):
        analyse(record(segments, (BUSY_AT, done_at), done_at, stop=done_at + 3e-6), final)


def test_supply_that_never_came_up_fails():
    segments, done_at, final = search_record(amplifier(1370.0))
    flat = record(segments, (BUSY_AT, done_at), done_at)
    flat.columns["v(vdd)"][:] = 0.0
    with pytest.raises(CosimError, match="V\\(VDD\\)"):
        analyse(flat, final)


# the simulator's log

def test_log_without_the_logic_fails():
    with pytest.raises(CosimError, match="logic loaded"):
        stored_code("Circuit: * mautrim\nReference value :  1.0e-06\n")


def test_log_reads_the_stored_code():
    assert stored_code(LOADED_LOG + " Reference value :  4.9e-05cosim: done at 49604.0 ns, trim -7\n") == -7
    assert stored_code(LOADED_LOG + "cosim: trial 16 at 17600.0 ns\n") is None


def test_log_with_two_dones_fails():
    with pytest.raises(CosimError, match="2 times"):
        stored_code(LOADED_LOG + "cosim: done at 1.0 ns, trim 3\ncosim: done at 2.0 ns, trim 3\n")


@pytest.mark.parametrize("line", [
    "Unable to open input file /tmp/run/cosim.vvp",
    "Warning: mismatched XSPICE/co-simulator output counts: 7/8.",
    "SORRY: benches/cosim_top.sv:27: currently only simple signals or constant expressions may be passed to $strobe.",
    "Error on line 30 or its substitute:",
])
def test_log_errors_void_the_run(line):
    assert log_errors(f"Circuit: * mautrim\n{line}\ncosim: logic loaded\n") == [line.strip()]


# the record file

def write_record(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


HEADER = " ".join(COLUMNS)


def row(time):
    return " ".join([f"{time:.6e}"] + ["0.9"] * (len(COLUMNS) - 1))


@pytest.mark.parametrize("lines, message", [
    ([], "empty"),
    (["time v(out) v(vref)", row(0.0), row(1e-9)], "header"),
    ([HEADER, row(0.0)], "1 data rows"),
    ([HEADER, row(0.0), row(1e-9).rsplit(" ", 1)[0]], "fields"),
    ([HEADER, row(0.0), row(1e-9).replace("0.9", "0.9x", 1)], "not a number"),
    ([HEADER, row(0.0), row(1e-9).replace("0.9", "nan", 1)], "non-finite"),
    ([HEADER, row(1e-9), row(0.0)], "does not increase"),
])
def test_garbled_record_fails(tmp_path, lines, message):
    with pytest.raises(CosimError, match=message):
        read_record(write_record(tmp_path / "wave.txt", lines))


def test_missing_record_fails(tmp_path):
    with pytest.raises(CosimError, match="cannot read"):
        read_record(tmp_path / "absent.txt")


def test_record_reads_its_columns(tmp_path):
    wave = read_record(write_record(tmp_path / "wave.txt", [HEADER, row(0.0), row(2e-9)]))
    assert list(wave.time) == [0.0, 2e-9]
    assert set(wave.columns) == set(COLUMNS)


# the deck

def test_deck_orders_the_vectors_msb_first():
    deck = cosim_deck("cosim", BenchFiles("/h.spice", "/n.spice", "/l.spice", "/s.spice", "/run"), "/run/cosim.vvp")
    print(deck)
    assert deck.startswith("* cosim\n")
    assert "asar [clk_d rst_n_d start_d cmp_d] [busy_d done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]" in deck
    assert 'sim_args=["/run/cosim.vvp"]' in deck
    assert ".model comparator adc_bridge in_low=-0.00125 in_high=-0.00125" in deck
    for pin in PINS:
        assert f"r{pin} {pin}_drive {pin} 1k" in deck
    assert "set num_threads=1" in deck
    assert not re.search(r"\b1\.8\b|\b0\.9\b", deck)


def test_deck_feeds_gain_through_its_source_resistance():
    deck = cosim_deck("cosim", BenchFiles("/h.spice", "/n.spice", "/l.spice", "/s.spice", "/run"), "/run/cosim.vvp")
    elements = [line.split() for line in deck.splitlines() if line and line[0] in "vVrR"]
    # no source ties the pin itself, and one 1 kOhm resistor joins the pin to the source's node
    assert not [e for e in elements if e[0].lower().startswith("v") and "gain" in (e[1], e[2])]
    feeds = [e for e in elements if e[0].lower().startswith("r") and "gain" in (e[1], e[2])]
    assert len(feeds) == 1 and feeds[0][3] == "1k"
    source_node = feeds[0][1] if feeds[0][2] == "gain" else feeds[0][2]
    assert [e for e in elements if e[0].lower() == "vgain" and source_node in (e[1], e[2])]


# end to end on the stub macro, without the kit

def run_cosim(folder, vos_uv, *options):
    return run_stub("mautrim.cosim", folder, vos_uv, *options)


@pytest.mark.parametrize("vos_uv, code", [(1370.0, 6), (-2110.0, -9)])
def test_stub_macro_end_to_end(tmp_path, vos_uv, code):
    print(f"running the logic on the stub macro with {vos_uv:+.0f} uV")
    done = run_cosim(tmp_path, vos_uv)
    assert done.returncode == 0, done.stdout[-2000:]
    found = figures(done.stdout)
    residual = abs(vos_uv - code * 243.0)
    assert found == {"code": code, "vos_trimmed_uv": pytest.approx(residual, abs=0.5), "done": 1}


def test_stub_macro_without_the_vvp_fails(tmp_path):
    print("running the stub macro with no compiled logic")
    done = run_cosim(tmp_path, 1370.0, "--vvp", str(tmp_path / "absent.vvp"))
    assert done.returncode == 1
    assert "Error: no compiled logic at" in done.stdout
    assert "done = 1" not in done.stdout


def test_stub_macro_in_an_upper_case_folder(tmp_path):
    print("running the stub macro from a folder with upper case")
    folder = tmp_path / "Runs"
    folder.mkdir()
    done = run_cosim(folder, 1370.0)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "has upper case" in done.stdout
    assert figures(done.stdout)["code"] == 6
