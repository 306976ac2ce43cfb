"""Ratio reading of the divider_ratio bench"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider_ratio.sp"
STANDINS = ROOT / "tests" / "cases" / "divider_ratio_standins.lib"


def run_with(section, folder):
    """Run the bench with the divider replaced by one stand-in; returns the exit code, log and ratio."""
    lines = DECK.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include ../spice/")]
    assert len(kept) == len(lines) - 1, "the bench no longer includes the divider's schematic"
    deck = kept[:1] + [f".lib {STANDINS} {section}", ".param vdd=1.8 vref=0.9"] + kept[1:]
    (folder / "ratio.sp").write_text("\n".join(deck) + "\n")

    print(f"running the bench on the {section} stand-in")
    run = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    found = re.findall(r"(?m)^ratio = (\S+)$", log)
    return run.returncode, log, [float(value) for value in found]


def test_reads_a_known_ratio(tmp_path):
    code, log, ratios = run_with("linear", tmp_path)
    assert code == 0, log[-2000:]
    assert len(ratios) == 1, log[-2000:]
    print(f"ratio {ratios[0]:.6f} against 0.125")
    assert ratios[0] == pytest.approx(0.125, abs=5e-4)


def test_keeps_the_sign(tmp_path):
    code, log, ratios = run_with("inverting", tmp_path)
    assert code == 0, log[-2000:]
    assert len(ratios) == 1, log[-2000:]
    print(f"ratio {ratios[0]:.6f} against -0.3")
    assert ratios[0] == pytest.approx(-0.3, abs=1e-3)


def test_open_inn_gives_no_ratio(tmp_path):
    _, log, ratios = run_with("open", tmp_path)
    print("checking that the missing INN is an error")
    assert "Error" in log
    assert ratios == []


def test_out_that_never_moved_fails(tmp_path):
    code, log, ratios = run_with("stuck", tmp_path)
    print(f"exit code {code}")
    assert code != 0
    assert "error: OUT moved by" in log
    assert ratios == []
