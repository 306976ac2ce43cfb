"""Numerical floor of the thd bench"""

import os
import pathlib
import re
import subprocess
import sys

from bench_copy import without_levels

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "thd.sp"

# A linear stand-in for the macro: gain 10 about VREF, 1 kOhm out into the bench's 2 pF,
# 1 pF on INP, and a resistor that sinks the bench's IREF.
LINEAR_MACRO = """
.subckt mautrim vdd vss inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain
egain drive vref inp vref 10
rout drive out 1k
cin inp vss 1p
rbias iref vss 10k
rgain gain vss 1meg
.ends
.param vdd=1.8 vref=0.9
"""


def linear_copy(text):
    """The thd deck with the levels taken out, its own fixtures found, and the linear macro put in."""
    lines = without_levels(DECK, text)
    assert len(lines) < len(text.splitlines()), "the thd deck no longer includes the levels"
    return "\n".join(lines[:1] + [LINEAR_MACRO] + lines[1:] + [".end", ""])


def test_linear_copy_reads_below_floor(tmp_path):
    print("writing the linear copy of the thd deck")
    (tmp_path / "linear.sp").write_text(linear_copy(DECK.read_text()))

    print("running ngspice on it")
    run = subprocess.run(["ngspice", "-b", "linear.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert (tmp_path / "thd_wave.txt").is_file(), "the deck wrote no waveform"

    print("measuring it with the post script")
    post = subprocess.run([sys.executable, "-m", "mautrim.measure", "thd"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, timeout=120)
    assert post.returncode == 0, post.stdout + post.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout))
    thd_db, gain = float(figures["thd_db"]), float(figures["gain_vv"])
    print(f"linear copy: thd_db = {thd_db:.1f}, gain_vv = {gain:.6f}")
    assert thd_db < -110
    assert abs(gain - 10) < 1e-3
