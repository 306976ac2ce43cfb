"""Common-mode range and output swing tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mautrim.characterize import (common_mode_range, gather_thd_points, read_common_mode, read_thd_points,
                                  swing_at_limit)
from mautrim.measure import MeasurementError
from mautrim.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
HEADER = " vref_v          dc_gain_db      ugb_mhz         pm_deg          crossed        "
SWEEP = np.round(np.arange(0.1, 1.7001, 0.02), 6)
VALUES_HEADER = "row,where,value,unit,netlist"
EXTRACTED_CELLS = "* The cells of bench thd\n* mautrim_core, extracted by Magic\n.subckt mautrim_core inp inn out\n.ends\n"


def loop_table(dc_gain=None, ugb=None, pm=None, crossed=None):
    """Rows of the common_mode bench over SWEEP, flat and passing unless a column is given as a function of VREF."""
    columns = [SWEEP]
    for given, flat in ((dc_gain, 73.0), (ugb, 10.0), (pm, 70.0)):
        columns.append(given(SWEEP) if given else np.full_like(SWEEP, flat))
    columns.append(crossed(SWEEP) if crossed else np.ones_like(SWEEP))
    return np.column_stack(columns)


def write_table(path, table, header=HEADER):
    """Write the layout of ngspice's wrdata with wr_singlescale, wr_vecnames and numdgt 8."""
    with open(path, "w") as table_file:
        table_file.write(header + "\n")
        for row in table:
            table_file.write("".join(f" {value: .8e}" for value in row) + " \n")
    return path


def run_command(*arguments, folder=None):
    environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "mautrim.characterize", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


# common-mode range

def test_dc_gain_edges_are_interpolated():
    table = loop_table(dc_gain=lambda vref: 80 - 100 * np.abs(vref - 0.9))
    found = common_mode_range(table)
    print(f"DC gain 62 dB at 0.72 V and 1.08 V: range {found.low_v:.6f} V to {found.high_v:.6f} V")
    assert found.low_v == pytest.approx(0.72, abs=1e-9)
    assert found.high_v == pytest.approx(1.08, abs=1e-9)
    assert found.low_cause == found.high_cause == "DC gain"


def test_each_end_names_its_own_criterion():
    """Bandwidth lost at 0.55 V below and phase margin at 1.31 V above, so a swap of the ends shows."""
    table = loop_table(ugb=lambda vref: 7 + 40 * (vref - 0.55), pm=lambda vref: 55 + 100 * (1.31 - vref))
    found = common_mode_range(table)
    print(f"range {found.low_v:.6f} V ({found.low_cause}) to {found.high_v:.6f} V ({found.high_cause})")
    assert found.low_v == pytest.approx(0.55, abs=1e-9)
    assert found.high_v == pytest.approx(1.31, abs=1e-9)
    assert (found.low_cause, found.high_cause) == ("bandwidth", "phase margin")


@pytest.mark.parametrize("nearer", ["bandwidth", "phase margin"])
def test_nearer_of_two_lost_criteria_sets_the_edge(nearer):
    """Both criteria fail in the row below 0.52 V, and the one lost nearer that row sets the edge, in either order."""
    lost_at = {"bandwidth": 0.505, "phase margin": 0.505}
    lost_at[nearer] = 0.515
    table = loop_table(dc_gain=lambda vref: 80 - 100 * np.clip(vref - 1.32, 0, None),
                       ugb=lambda vref: 7 + 1000 * (vref - lost_at["bandwidth"]),
                       pm=lambda vref: 55 + 1000 * (vref - lost_at["phase margin"]))
    found = common_mode_range(table)
    print(f"{nearer} lost at 0.515 V, the other at 0.505 V: low end {found.low_v:.6f} V ({found.low_cause})")
    assert found.low_v == pytest.approx(0.515, abs=1e-9)
    assert found.low_cause == nearer
    assert found.high_v == pytest.approx(1.5, abs=1e-9)


def test_row_without_crossing_ends_the_range_at_the_passing_row():
    table = loop_table(dc_gain=lambda vref: 80 - 100 * np.clip(vref - 1.32, 0, None),
                       crossed=lambda vref: (vref > 0.401).astype(float))
    found = common_mode_range(table, nominal=0.9)
    print(f"no 0 dB crossing up to 0.40 V: low end {found.low_v:.6f} V ({found.low_cause})")
    assert found.low_v == pytest.approx(0.42, abs=1e-9)


def test_range_must_hold_the_nominal_level():
    table = loop_table(dc_gain=lambda vref: 80 - 100 * np.abs(vref - 0.5))
    with pytest.raises(MeasurementError, match="fail at VREF"):
        common_mode_range(table)


def test_range_reaching_the_end_of_the_sweep_fails():
    table = loop_table(dc_gain=lambda vref: 80 - 100 * np.clip(vref - 1.2, 0, None))
    with pytest.raises(MeasurementError, match="end of the sweep"):
        common_mode_range(table)


def test_common_mode_command_prints_the_range(tmp_path):
    write_table(tmp_path / "common_mode.txt", loop_table(dc_gain=lambda vref: 80 - 100 * np.abs(vref - 0.9)))
    run = run_command("common-mode", folder=tmp_path)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout) == pytest.approx({"cm_low_v": 0.72, "cm_high_v": 1.08}, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty"),
    (" vref_v dc_gain_db pm_deg crossed\n 0.1 70 60 1\n 0.2 70 60 1\n 0.3 70 60 1\n", "header"),
    (HEADER + "\n 0.1 70 10 60 1\n 0.2 70 10 60\n 0.3 70 10 60 1\n", "fields"),
    (HEADER + "\n 0.1 70 10 60 1\n 0.2 70 ten 60 1\n 0.3 70 10 60 1\n", "not a number"),
    (HEADER + "\n 0.1 70 10 60 1\n 0.2 70 10 60 0.5\n 0.3 70 10 60 1\n", "other than 0 and 1"),
    (HEADER + "\n 0.1 70 10 60 1\n 0.2 70 10 60 1\n", "at least 3"),
], ids=["missing", "empty", "old_header", "short_row", "text", "half_crossed", "two_rows"])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "common_mode.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_common_mode(path)
    run = run_command("common-mode", folder=tmp_path)
    print(run.stdout.strip())
    assert run.returncode != 0
    assert "cm_low_v" not in run.stdout


# output swing at the THD limit

def test_swing_is_interpolated_in_db():
    swing = swing_at_limit([(1.1, -70.0), (1.2, -64.0), (1.3, -54.0)])
    print(f"crossing of -60 dB between -64 dB at 1.2 Vpp and -54 dB at 1.3 Vpp: {swing.vpp:.6f} Vpp")
    assert swing.vpp == pytest.approx(1.24, abs=1e-12)
    assert (swing.below, swing.above) == ((1.2, -64.0), (1.3, -54.0))


def test_swing_ignores_the_order_of_the_points():
    points = [(1.3, -54.0), (1.1, -70.0), (1.2, -64.0)]
    assert swing_at_limit(points).vpp == pytest.approx(swing_at_limit(sorted(points)).vpp)
    assert swing_at_limit(points[::-1]).vpp == pytest.approx(1.24, abs=1e-12)


def test_first_crossing_from_below_is_taken():
    swing = swing_at_limit([(1.0, -70.0), (1.1, -58.0), (1.2, -62.0), (1.3, -50.0)])
    print(f"THD back under the limit at 1.2 Vpp: swing {swing.vpp:.6f} Vpp")
    assert swing.vpp == pytest.approx(1.0 + 0.1 * 10 / 12, abs=1e-12)


def test_swing_at_another_limit():
    swing = swing_at_limit([(1.1, -70.0), (1.2, -64.0), (1.3, -54.0)], limit=-67.0)
    assert swing.vpp == pytest.approx(1.15, abs=1e-12)


@pytest.mark.parametrize("points, message", [
    ([(1.2, -63.5)], "at least 2"),
    ([(1.2, 63.5), (1.3, 54.0)], "already at the smallest"),
    ([(1.2, -63.5), (1.3, -61.0)], "still at the largest"),
    ([(1.2, -63.5), (1.2, -62.0), (1.3, -54.0)], "twice"),
    ([(1.2, float("nan")), (1.3, -54.0)], "finite"),
    ([(0.0, -80.0), (1.3, -54.0)], "positive"),
], ids=["one_point", "sign_flipped", "never_crossed", "duplicate", "nan", "zero_amplitude"])
def test_swing_without_a_bracket_fails(points, message):
    with pytest.raises(MeasurementError, match=message):
        swing_at_limit(points)


def write_run(folder, records):
    """A signoff sim output folder with the given (row, where, value, unit) records and extracted cells."""
    (folder / "spec").mkdir(parents=True)
    lines = [VALUES_HEADER]
    for row, where, value, unit in records:
        lines.append(f"{row},{where},{value},{unit},schematic")
        run = folder / "spec" / "thd" / re.sub(r" (\w+)=", r"_\1_", where)
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(EXTRACTED_CELLS)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def thd_records(corner, gain, points):
    records = []
    for vpp, thd_db in points:
        where = f"{corner} gain={gain} output_vpp={vpp} vdd=1.62"
        records += [("thd", where, thd_db, "dB"), ("gain", where, 10.0 * (1 + float(gain)), "V/V")]
    return records


def test_runs_are_grouped_by_corner_and_gain(tmp_path):
    first = write_run(tmp_path / "first", thd_records("tt", "0.0", [(1.2, -63.5), (1.3, -54.0)])
                      + thd_records("tt", "1.0", [(1.1, -62.0), (1.2, -57.9)]))
    second = write_run(tmp_path / "second", thd_records("ss_hot", "0.0", [(1.1, -66.0), (1.2, -56.0)])
                       + thd_records("tt", "0.0", [(1.25, -60.5)]))
    merged = gather_thd_points([first, second])
    print(sorted(merged))
    assert sorted(merged) == ["ss_hot gain=0.0 vdd=1.62", "tt gain=0.0 vdd=1.62", "tt gain=1.0 vdd=1.62"]
    assert sorted(merged["tt gain=0.0 vdd=1.62"]) == [1.2, 1.25, 1.3]

    run = run_command("swing", str(first), str(second))
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    swings = dict(re.findall(r"(?m)^(.+): swing_vpp = (\S+)", run.stdout))
    assert float(swings["tt gain=0.0 vdd=1.62"]) == pytest.approx(1.25 + 0.05 * 0.5 / 6.5, abs=1e-4)
    assert float(swings["tt gain=1.0 vdd=1.62"]) == pytest.approx(1.1 + 0.1 * 2.0 / 4.1, abs=1e-4)
    assert float(swings["ss_hot gain=0.0 vdd=1.62"]) == pytest.approx(1.16, abs=1e-4)
    assert "extracted core" in run.stdout


def test_conflicting_runs_fail(tmp_path):
    first = write_run(tmp_path / "first", thd_records("tt", "0.0", [(1.2, -63.5), (1.3, -54.0)]))
    second = write_run(tmp_path / "second", thd_records("tt", "0.0", [(1.2, -61.0)]))
    with pytest.raises(ReportError, match="two runs"):
        gather_thd_points([first, second])


@pytest.mark.parametrize("records, message", [
    ([("gain", "tt gain=0.0 output_vpp=1.2", 9.96, "V/V")], "no figure of the row thd"),
    ([("thd", "tt gain=0.0 vdd=1.62", -63.5, "dB")], "sets no output_vpp"),
    ([("thd", "tt gain=0.0 output_vpp=1.2", -63.5, "V/V")], "expected dB"),
    ([("thd", "tt gain=0.0 output_vpp=1.2", "low", "dB")], "not a number"),
    ([("thd", "gain=0.0 output_vpp=1.2", -63.5, "dB")], "names no corner"),
], ids=["no_thd_row", "no_amplitude", "unit", "text", "no_corner"])
def test_garbled_values_fail(tmp_path, records, message):
    folder = write_run(tmp_path / "run", records)
    with pytest.raises(ReportError, match=message):
        read_thd_points(folder)
    run = run_command("swing", str(folder))
    print(run.stdout.strip())
    assert run.returncode != 0
    assert "swing_vpp" not in run.stdout


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReportError, match="no "):
        read_thd_points(tmp_path)


def test_run_without_cells_fails(tmp_path):
    folder = write_run(tmp_path / "run", thd_records("tt", "0.0", [(1.2, -63.5), (1.3, -54.0)]))
    for cells in folder.glob("spec/thd/*/cells.spice"):
        cells.unlink()
    with pytest.raises(ReportError, match="cells.spice"):
        read_thd_points(folder)
