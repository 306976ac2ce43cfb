"""Trim search and trim bench tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from stub_macro import figures, run_stub

from mautrim.trim import (CODE_MAX, CODE_MIN, STEP_OUT, THRESHOLD_OUT, TrimError, bench_deck, code_steps, covers,
                          defined_subcircuits, level_text, sar_search, trim_pins)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STEP_UV = 250.0


def linear_dac(offset_uv, step_uv=STEP_UV, asked=None):
    """V(OUT) - V(VREF) of an ideal gain-of-10 stage whose trim subtracts step_uv a code."""

    def compare(code):
        if asked is not None:
            asked.append(code)
        return 10 * (offset_uv - code * step_uv) * 1e-6

    return compare


def weighted_dac(offset_uv, weights):
    """As linear_dac, with a weight in steps for each of TRIM0 to TRIM5, TRIM5 counting negative."""

    def level(code):
        pins = trim_pins(code)
        return STEP_UV * (sum(weight * pin for weight, pin in zip(weights[:5], pins[:5])) - weights[5] * pins[5])

    return (lambda code: 10 * (offset_uv - level(code)) * 1e-6), level


def residual_uv(result):
    return result.residual / 10 * 1e6


# pins

def test_pins_carry_twos_complement():
    assert trim_pins(0) == (0, 0, 0, 0, 0, 0)
    assert trim_pins(-1) == (1, 1, 1, 1, 1, 1)
    assert trim_pins(CODE_MIN) == (0, 0, 0, 0, 0, 1)
    assert trim_pins(CODE_MAX) == (1, 1, 1, 1, 1, 0)
    assert trim_pins(5) == (1, 0, 1, 0, 0, 0)
    for code in range(CODE_MIN, CODE_MAX + 1):
        offset_binary = code + 32
        assert trim_pins(code)[5] == 1 - (offset_binary >> 5)
        assert trim_pins(code)[:5] == tuple((offset_binary >> bit) & 1 for bit in range(5))


@pytest.mark.parametrize("code", [CODE_MIN - 1, CODE_MAX + 1])
def test_pins_refuse_codes_outside_range(code):
    with pytest.raises(TrimError):
        trim_pins(code)


# search on ideal DACs

def test_threshold_is_half_a_step_below_zero():
    assert STEP_OUT == pytest.approx(2.5e-3)
    assert THRESHOLD_OUT == pytest.approx(-1.25e-3)


def test_first_trial_is_code_zero():
    asked = []
    sar_search(linear_dac(1370.0, asked=asked))
    print(f"trial codes: {asked}")
    assert asked[0] == 0
    assert asked == [0, 16, 8, 4, 6, 5]


@pytest.mark.parametrize("offset_uv, code", [(1370.0, 5), (-2110.0, -8), (3020.0, 12), (-640.0, -3)])
def test_linear_dac_both_signs(offset_uv, code):
    result = sar_search(linear_dac(offset_uv))
    print(f"offset {offset_uv:+.0f} uV: code {result.code}, residual {residual_uv(result):+.1f} uV")
    assert result.code == code
    assert abs(residual_uv(result)) < STEP_UV / 2
    assert not result.out_of_range


@pytest.mark.parametrize("offset_uv, code", [(-250.0, -1), (-260.0, -1), (-240.0, -1), (0.0, 0), (80.0, 0), (-90.0, 0)])
def test_exact_codes_near_zero(offset_uv, code):
    result = sar_search(linear_dac(offset_uv))
    print(f"offset {offset_uv:+.0f} uV: code {result.code}, residual {residual_uv(result):+.1f} uV")
    assert result.code == code
    assert abs(residual_uv(result)) <= STEP_UV / 2


@pytest.mark.parametrize("fractions", [(0.4, 0.6), (0.6, 0.4), (-0.4, -0.6), (-0.6, -0.4), (6.4, 6.6), (-11.6, -11.4)])
def test_fractions_of_a_step_pick_the_nearest_side(fractions):
    codes = []
    for fraction in fractions:
        result = sar_search(linear_dac(fraction * STEP_UV))
        print(f"offset {fraction:+.1f} steps: code {result.code}, residual {residual_uv(result):+.1f} uV")
        assert result.code == round(fraction)
        assert abs(residual_uv(result)) < STEP_UV / 2
        codes.append(result.code)
    assert codes[0] != codes[1]


@pytest.mark.parametrize("step_uv", [230.0, 270.0])
def test_step_off_nominal_still_ends_near(step_uv):
    for offset_uv in (2900.0, -4100.0):
        result = sar_search(linear_dac(offset_uv, step_uv))
        expected = math.floor((offset_uv + STEP_UV / 2) / step_uv)
        print(f"step {step_uv:.0f} uV, offset {offset_uv:+.0f} uV: code {result.code}")
        assert result.code == expected
        assert -STEP_UV / 2 < residual_uv(result) <= step_uv - STEP_UV / 2


# ends of the range

@pytest.mark.parametrize("offset_uv, code, flagged", [
    (31 * STEP_UV + 200.0, CODE_MAX, False),
    (31 * STEP_UV + 300.0, CODE_MAX, True),
    (9000.0, CODE_MAX, True),
    (-32 * STEP_UV - 200.0, CODE_MIN, False),
    (-32 * STEP_UV - 300.0, CODE_MIN, True),
    (-9500.0, CODE_MIN, True),
])
def test_out_of_range_at_both_ends(offset_uv, code, flagged):
    result = sar_search(linear_dac(offset_uv))
    print(f"offset {offset_uv:+.0f} uV: code {result.code}, residual {residual_uv(result):+.1f} uV, "
          f"out of range {result.out_of_range}")
    assert result.code == code
    assert result.out_of_range == flagged


def test_large_residual_inside_range_is_not_flagged():
    result = sar_search(lambda code: 5e-3 if code < 3 else -5e-3)
    assert result.code == 2
    assert not result.out_of_range


# a DAC with DNL

DNL_WEIGHTS = (1.03, 1.96, 4.05, 7.92, 16.08, 31.9)


@pytest.mark.parametrize("offset_uv", [-7130.0, -2470.0, -260.0, 130.0, 1990.0, 4020.0, 7710.0])
def test_dac_with_dnl(offset_uv):
    compare, level = weighted_dac(offset_uv, DNL_WEIGHTS)
    result = sar_search(compare)
    levels = [level(code) for code in range(CODE_MIN, CODE_MAX + 1)]
    assert all(later > earlier for earlier, later in zip(levels, levels[1:])), "weights must stay monotonic"
    expected = max(code for code in range(CODE_MIN, CODE_MAX + 1) if offset_uv - level(code) > -STEP_UV / 2)
    print(f"offset {offset_uv:+.0f} uV: code {result.code}, residual {residual_uv(result):+.1f} uV")
    assert result.code == expected
    assert abs(residual_uv(result)) < STEP_UV * 0.6


# comparator faults

@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_comparator_without_a_number_raises(bad):
    with pytest.raises(TrimError):
        sar_search(lambda code: bad if code == 8 else 1e-3 - code * 2.5e-3)


# range cover

@pytest.mark.parametrize("at_min, at_max, expected", [
    (0.081, -0.062, True),
    (0.062, -0.081, True),
    (-0.081, 0.062, False),
    (0.081, 0.062, False),
    (-0.062, -0.081, False),
    (0.0, -0.081, False),
])
def test_covers(at_min, at_max, expected):
    assert covers(at_min, at_max) == expected


# bench deck

def test_deck_takes_supplies_from_parameters():
    deck = bench_deck("trim bench", "/h.spice", "/n.spice", "/l.spice", "/s.spice")
    lines = deck.split("\n")
    assert lines[0].startswith("* ")
    assert [line for line in lines if line.startswith(".include")] == [
        '.include "/h.spice"', '.include "/n.spice"', '.include "/l.spice"', '.include "/s.spice"']
    assert "xdut vdd vss inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim" in lines
    assert "vgain gain_source 0 dc 0" in lines
    assert not re.search(r"\b1\.8\b|\b0\.9\b", deck)


LEVEL = """* core
.include mautrim_bias.spice
.INCLUDE "mautrim_ota.spice"

.subckt mautrim_core inp out vss
xbias inp out vss mautrim_bias
.ends

.subckt mautrim_core_wires out vss
cw out vss 10f
.ends
"""


def test_levels_drop_their_includes():
    kept = level_text(LEVEL, {"mautrim_bias", "mautrim_ota"})
    print(kept)
    assert ".include" not in kept.lower()
    assert defined_subcircuits(kept) == {"mautrim_core", "mautrim_core_wires"}


def test_levels_leave_out_a_drawn_core():
    kept = level_text(LEVEL, {"mautrim_core", "mautrim_trimdac"})
    print(kept)
    assert defined_subcircuits(kept) == {"mautrim_core_wires"}
    assert "xbias" not in kept
    assert "cw out vss 10f" in kept


def test_supplies_fixture_takes_its_levels_from_parameters():
    text = (Path(__file__).resolve().parents[1] / "benches" / "supplies_dc.spice").read_text()
    assert "vdd vdd 0 {vdd}" in text
    assert "vrefsrc vrefsrc 0 {vref}" in text
    assert not re.search(r"\b1\.8\b|\b0\.9\b", text)


# end to end on the stub macro

def run_bench(folder, vos_uv, *options, **settings):
    return run_stub("mautrim.trim", folder, vos_uv, *options, **settings)


def expected_code(vos_uv, step_uv):
    return max(CODE_MIN, min(CODE_MAX, math.floor((vos_uv + STEP_UV / 2) / step_uv)))


@pytest.mark.parametrize("vos_uv, vdd", [(1370.0, 1.8), (-2110.0, 1.8), (-2110.0, 1.62)])
def test_bench_on_stub(tmp_path, vos_uv, vdd):
    done = run_bench(tmp_path, vos_uv, vdd=vdd)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert sorted(values) == ["code", "covers", "gain20_vv", "gain_vv", "vos_trimmed_gain20_uv", "vos_trimmed_uv",
                              "vos_untrimmed_uv"]
    code = expected_code(vos_uv, 243.0)
    assert values["code"] == code
    assert values["vos_untrimmed_uv"] == pytest.approx(vos_uv, abs=0.5)
    assert values["vos_trimmed_uv"] == pytest.approx(abs(vos_uv - code * 243.0), abs=0.5)
    # the stub's offset is at its input, so the code found at 10 leaves the same residual at 20
    assert values["vos_trimmed_gain20_uv"] == pytest.approx(values["vos_trimmed_uv"], abs=0.5)
    assert "at a gain of 20" in done.stdout
    # the stub's divider taps one tenth and one twentieth of OUT, under an open-loop gain of 1e6
    assert values["gain_vv"] == pytest.approx(10.0, rel=1e-4)
    assert values["gain20_vv"] == pytest.approx(20.0, rel=1e-4)
    assert values["vos_trimmed_uv"] < STEP_UV / 2
    assert values["covers"] == 1
    assert (tmp_path / "trim.sp").read_text().startswith("* ")
    assert (tmp_path / "trim_ngspice.log").stat().st_size > 0


@pytest.mark.parametrize("vos_uv, code", [(9500.0, CODE_MAX), (-9000.0, CODE_MIN)])
def test_bench_out_of_range(tmp_path, vos_uv, code):
    done = run_bench(tmp_path, vos_uv)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert values["code"] == code
    assert values["covers"] == 0
    assert values["vos_trimmed_uv"] == pytest.approx(abs(vos_uv - code * 243.0), abs=0.5)
    assert "out of range" in done.stdout


def _assert_failed(done):
    assert done.returncode != 0
    assert re.search(r"(?m)^Error: ", done.stdout)
    assert not figures(done.stdout)


def test_bench_takes_a_drawn_core_from_the_netlist(tmp_path):
    # A netlist that holds the core itself, as the sign-off's does once the core is drawn. The core
    # level file given on the command line would short the output, so the bench only passes if it
    # leaves that level out.
    drawn = tmp_path / "drawn_leaves.spice"
    drawn.write_text((CASES / "trim_stub_leaves.spice").read_text() + (CASES / "trim_stub_core.spice").read_text())
    shorted = tmp_path / "shorted_core.spice"
    shorted.write_text((CASES / "trim_stub_core.spice").read_text().replace(".ends", "rshort out vss 1\n.ends"))
    done = run_bench(tmp_path, 1370.0, netlist=drawn, core=shorted)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout)["code"] == expected_code(1370.0, 243.0)
    assert "rshort" not in (tmp_path / "levels.spice").read_text()


def test_bench_fails_on_netlist_error(tmp_path):
    broken = tmp_path / "broken_leaves.spice"
    text = (CASES / "trim_stub_leaves.spice").read_text()
    assert "r1 t1 vref 5k" in text
    broken.write_text(text.replace("r1 t1 vref 5k", "xr1 t1 vref no_such_resistor"))
    _assert_failed(run_bench(tmp_path, 1370.0, netlist=broken))


def test_bench_fails_on_missing_netlist(tmp_path):
    _assert_failed(run_bench(tmp_path, 1370.0, netlist=tmp_path / "absent.spice"))


def test_bench_fails_without_header_variable(tmp_path):
    _assert_failed(run_bench(tmp_path, 1370.0, environment={"SIGNOFF_HEADER": ""}))


def test_bench_fails_on_unknown_parameter(tmp_path):
    broken = tmp_path / "broken_leaves.spice"
    text = (CASES / "trim_stub_leaves.spice").read_text()
    assert "rf out t2 90k" in text
    broken.write_text(text.replace("rf out t2 90k", "rf out t2 {no_such_parameter}"))
    _assert_failed(run_bench(tmp_path, 1370.0, netlist=broken))


# code sweep

def test_code_steps_give_mean_step_and_worst_step():
    offsets = {code: -250.0 * code for code in range(CODE_MIN, CODE_MAX + 1)}
    step, worst = code_steps(offsets)
    assert step == pytest.approx(250.0)
    assert worst == pytest.approx(0.0)

    # a long last step, then a short one: the worst is found on either side of the mean
    offsets[CODE_MAX] -= 100.0
    step, worst = code_steps(offsets)
    assert step == pytest.approx(15850.0 / 63)
    assert worst == pytest.approx(350.0 / step - 1)
    offsets[CODE_MAX] += 200.0
    step, worst = code_steps(offsets)
    assert step == pytest.approx(15650.0 / 63)
    assert worst == pytest.approx(150.0 / step - 1)


def test_code_steps_refuse_a_missing_code_or_a_rising_offset():
    offsets = {code: -250.0 * code for code in range(CODE_MIN, CODE_MAX + 1)}
    del offsets[7]
    with pytest.raises(TrimError, match="no offset at codes \\[7\\]"):
        code_steps(offsets)
    with pytest.raises(TrimError, match="does not fall"):
        code_steps({code: 250.0 * code for code in range(CODE_MIN, CODE_MAX + 1)})


def test_code_sweep_on_stub_macro_gives_every_code_and_the_step(tmp_path):
    print("sweeping every trim code of the stub macro")
    done = run_bench(tmp_path, 1370.0, "--codes")
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert values["step_uv"] == pytest.approx(243.0, rel=0.01)
    lines = (tmp_path / "codes.csv").read_text().splitlines()
    assert lines[0] == "code,offset_uv"
    rows = [line.split(",") for line in lines[1:]]
    assert [int(code) for code, _ in rows] == list(range(CODE_MIN, CODE_MAX + 1))
    offsets = {int(code): float(offset) for code, offset in rows}
    assert offsets[CODE_MIN] > 0 > offsets[CODE_MAX]
