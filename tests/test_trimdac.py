# Trim DAC code sweep

import shutil

import pytest

from mautrim.trimdac import CODES, UNITS, SweepError, check_sweep, log, parse_sweep, report, run_sweep


def ideal_output(unit=24e-9):
    lines = ["trimdac supply 1.8"]
    for index, code in enumerate(CODES):
        word = code + 32
        lines.append(f"trimdac code {code} plot op{index + 2} ix {word * unit:.6g} ia {(UNITS - word) * unit:.6g}")
    lines.append("trimdac done")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("vx", [1.28, 0.65])
def test_codes_tt(vx):
    log(f"tt, 27 C, 1.8 V, X and A at {vx} V")
    summary = check_sweep(run_sweep("tt", 27, 1.8, vx))
    report(summary)


def test_ideal_output_passes():
    summary = check_sweep(parse_sweep(ideal_output()))
    assert summary["unit_na"] == pytest.approx(24.0, rel=1e-4)


def test_empty_output_fails():
    with pytest.raises(SweepError):
        parse_sweep("")


def test_garbled_line_fails():
    text = ideal_output().replace("trimdac code 5 plot op39 ix", "trimdac code 5 plot op39 ix 1.2.3 junk")
    with pytest.raises(SweepError):
        parse_sweep(text)


def test_missing_code_fails():
    text = "\n".join(line for line in ideal_output().splitlines() if not line.startswith("trimdac code 7 "))
    with pytest.raises(SweepError):
        parse_sweep(text)


def test_unfinished_sweep_fails():
    with pytest.raises(SweepError):
        parse_sweep(ideal_output().replace("trimdac done", ""))


def test_stale_plot_fails():
    with pytest.raises(SweepError):
        parse_sweep(ideal_output().replace("plot op40 ", "plot op39 "))


def test_ngspice_error_fails():
    with pytest.raises(SweepError):
        parse_sweep("Error: no such vector ix\n" + ideal_output())


def test_reversed_sign_fails():
    rows = [(code, ia, ix) for code, ix, ia in parse_sweep(ideal_output())]
    with pytest.raises(SweepError):
        check_sweep(rows)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SweepError):
        run_sweep("tt", 27, 1.8, 1.28)


@pytest.mark.parametrize("unit", [17e-9, 35e-9])
def test_unit_outside_the_window_fails_at_the_trim_temperature_only(unit):
    rows = parse_sweep(ideal_output(unit))
    with pytest.raises(SweepError):
        check_sweep(rows)
    summary = check_sweep(rows, window=False)
    assert summary["unit_na"] == pytest.approx(unit * 1e9, rel=1e-4)


def test_other_checks_hold_outside_the_window():
    rows = [(code, ia, ix) for code, ix, ia in parse_sweep(ideal_output(35e-9))]
    with pytest.raises(SweepError):
        check_sweep(rows, window=False)
