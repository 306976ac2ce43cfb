# Crossing runs: passives swap and figure reading

import pytest

from mautrim.crossings import (BENCHES, CROSSINGS, PLAN, SHOWN, CrossingError, Run, bench_figures, bench_key,
                               limit_text, main, meets, read_figures, row_keys, run_name, run_signoff, swap_passives,
                               write_report)

KIT = "/opt/pdk/sky130A/libs.tech/combined"
HEADER = f"""* run at ss, 1.62 V, 85 C, res high, cap high
.param corner_factor=1
.include {KIT}/continuous/parameters_fet_ss.spice
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/parameters_cap_high.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/corners/ss.spice
.include {KIT}/rescap/res_high__cap_high.spice
.include {KIT}/rescap/res_high__cap_high__lin.spice
.temp 85
.include cells.spice
"""


def test_swap_moves_every_passive_line():
    print("swapping high res and cap to low")
    swapped = swap_passives(HEADER, "low", "low")
    assert "_high" not in swapped
    assert swapped.count("_low") == 6
    assert swapped.splitlines()[0] == "* run at ss, 1.62 V, 85 C, res low, cap low"
    assert "parameters_fet_ss.spice" in swapped


def test_swap_splits_res_from_cap():
    print("swapping high res and cap to low res and high cap")
    swapped = swap_passives(HEADER, "low", "high")
    assert "parameters_res_low.spice" in swapped
    assert "parameters_cap_high.spice" in swapped
    assert "rescap/res_low__cap_high.spice" in swapped
    assert "rescap/res_low__cap_high__lin.spice" in swapped
    assert swapped.splitlines()[0] == "* run at ss, 1.62 V, 85 C, res low, cap high"


def test_swap_back_restores_the_header():
    print("swapping high to low and back, and through a split corner")
    assert swap_passives(swap_passives(HEADER, "low", "low"), "high", "high") == HEADER
    assert swap_passives(swap_passives(HEADER, "high", "low"), "high", "high") == HEADER


def test_swap_to_the_same_level_fails():
    with pytest.raises(CrossingError):
        swap_passives(HEADER, "high", "high")


def test_swap_without_the_parameter_files_fails():
    header = "\n".join(line for line in HEADER.splitlines() if "parameters_cap" not in line)
    with pytest.raises(CrossingError):
        swap_passives(header, "low", "low")


def test_swap_adds_the_levels_to_a_command_header():
    print("swapping the header of a command bench, whose title names only the corner")
    header = HEADER.replace("* run at ss, 1.62 V, 85 C, res high, cap high", "* ss_cold vdd=1.98")
    swapped = swap_passives(header, "low", "low", header=True)
    assert swapped.splitlines()[0] == "* ss_cold vdd=1.98, res low, cap low"
    assert "rescap/res_low__cap_low__lin.spice" in swapped
    with pytest.raises(CrossingError):
        swap_passives(header, "low", "low")


def test_swap_without_the_lin_file_fails():
    header = "\n".join(line for line in HEADER.splitlines() if "__lin" not in line)
    with pytest.raises(CrossingError):
        swap_passives(header, "low", "low")


LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
dc_gain_db          =  6.853251e+01
ugb_mhz = 1.3213200000e+01
pm_deg = 6.1162100000e+01
"""


def write_run(folder, text, post=None):
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_reads_figures(tmp_path):
    print("reading three figures of a loop log")
    figures = read_figures(write_run(tmp_path, LOG), ("dc_gain_db", "ugb_mhz", "pm_deg"), 85)
    assert figures == pytest.approx({"dc_gain_db": 68.53251, "ugb_mhz": 13.2132, "pm_deg": 61.1621})


def test_reads_figures_of_the_post_script(tmp_path):
    folder = write_run(tmp_path, LOG, "thd_db = -73.3820\ngain_vv = 9.957000\n")
    assert read_figures(folder, ("thd_db",), 85) == pytest.approx({"thd_db": -73.382})


def test_missing_figure_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_figures(write_run(tmp_path, LOG.replace("pm_deg", "pm")), ("pm_deg",), 85)


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_figures(write_run(tmp_path, LOG + "pm_deg = 5.0e+01\n"), ("pm_deg",), 85)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_figures(write_run(tmp_path, LOG.replace("6.1162100000e+01", "6.11.62e+01")), ("pm_deg",), 85)


def test_wrong_temperature_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_figures(write_run(tmp_path, LOG), ("pm_deg",), -40)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_figures(write_run(tmp_path, LOG + "meas ac ugb_hz when gain_db=0 fall=1 failed!\n"), ("pm_deg",), 85)


def test_error_line_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_figures(write_run(tmp_path, "Error: no such vector gain_db\n" + LOG), ("pm_deg",), 85)


TRIM_LOG = """trim search at corner ss_hot, seed none, VDD 1.62 V, VREF 0.9 V
code  +0 (TRIM5..0 000000): V(OUT) - V(VREF) +0.9174 mV
vos_untrimmed_uv = 91.744
vos_trimmed_uv = 91.744
vos_trimmed_gain20_uv = 91.511
covers = 1
code = 0
"""
TRIM_SPICE_LOG = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
TRIM = next(plan for plan in BENCHES if plan.key == "trim")


def write_command_run(folder, output=TRIM_LOG, spice_log=TRIM_SPICE_LOG):
    (folder / "command.log").write_text(output)
    (folder / "trim_ngspice.log").write_text(spice_log)
    return folder


def test_reads_a_command_output(tmp_path):
    print("reading the trim command's figures, with the temperature from its ngspice log")
    figures = read_figures(write_command_run(tmp_path), TRIM.figures, 85, TRIM.output, TRIM.spice_log)
    assert figures == pytest.approx({"vos_untrimmed_uv": 91.744, "vos_trimmed_uv": 91.744,
                                     "vos_trimmed_gain20_uv": 91.511, "covers": 1, "code": 0})


def test_command_error_fails(tmp_path):
    folder = write_command_run(tmp_path, "Error: comparator gave nan at code 16\n" + TRIM_LOG)
    with pytest.raises(CrossingError):
        read_figures(folder, TRIM.figures, 85, TRIM.output, TRIM.spice_log)


def test_command_without_ngspice_log_temperature_fails(tmp_path):
    folder = write_command_run(tmp_path, spice_log="Circuit: * mautrim trim search\n")
    with pytest.raises(CrossingError):
        read_figures(folder, TRIM.figures, 85, TRIM.output, TRIM.spice_log)


DIVIDER_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
ron_kohm = 2.4525504543e+00
source_kohm = 2.2354398531e+01
closed_loop_hz      =  1.220556e+06
closed_loop_mhz = 1.2205560000e+00
input_pole_hz       =  1.156335e+07
input_pole_mhz = 1.1563350000e+01
crossover_hz        =  1.016100e+06
crossover_mhz = 1.0161000000e+00
pole_ratio = 1.1380000000e+01
c_inn_ff = 4.9766554906e+02
"""
DIVIDER = next(plan for plan in BENCHES if plan.key == "divider")


def test_divider_pole_against_the_crossover(tmp_path):
    print("reading the divider's figures and judging its pole over the loop crossover")
    figures = bench_figures(DIVIDER, write_run(tmp_path, DIVIDER_LOG), -40)
    assert figures["ron_kohm"] == pytest.approx(2.45255)
    assert figures["pole_ratio"] == pytest.approx(11.38)
    assert meets("divider.pole_ratio", figures["pole_ratio"], {})
    assert not meets("divider.pole_ratio", 9.47, {})


def test_divider_without_its_pole_ratio_fails(tmp_path):
    folder = write_run(tmp_path, DIVIDER_LOG.replace("pole_ratio = 1.1380000000e+01\n", ""))
    with pytest.raises(CrossingError):
        bench_figures(DIVIDER, folder, -40)


ROWS = [
    {"name": "gain", "figure": "thd.gain_vv", "min": 9.8, "max": 10.2},
    {"name": "gain20", "figure": "thd.gain_vv", "min": 19.6, "max": 20.4, "at": {"gain": 1}},
    {"name": "noise_gain20", "figure": "noise.in_uvrms", "max": 40, "at": {"gain": 1}},
    {"name": "switch", "figure": "switch.settle_us", "max": 5},
    {"name": "thd_ff_hot_1v62", "figure": "thd.thd_db", "max": -70, "corners": ["ff_hot"], "at": {"vdd": 1.62}},
    {"name": "offset_trimmed_gain20", "figure": "trim.vos_trimmed_gain20_uv", "max": 250, "corners": ["tt"]},
    {"name": "model_drift", "figure": "model.drift_uv_per_c", "max": 5, "stretch": True},
]


def test_gain20_rows_judge_only_the_gain20_runs():
    print("keying the rows by the runs that they judge")
    rows = row_keys(ROWS)
    assert [row["name"] for row in rows["thd.gain_vv"]] == ["gain"]
    assert [row["name"] for row in rows["thd_gain20.gain_vv"]] == ["gain20"]
    assert [row["name"] for row in rows["noise_gain20.in_uvrms"]] == ["noise_gain20"]
    assert [row["name"] for row in rows["switch.settle_us"]] == ["switch"]
    assert "thd.thd_db" not in rows
    assert "trim.vos_trimmed_gain20_uv" not in rows
    assert "model.drift_uv_per_c" not in rows


def test_limits_in_words_and_judged_both_ways():
    rows = row_keys(ROWS)
    assert limit_text("thd_gain20.gain_vv", rows) == "at least 19.6, at most 20.4 (row gain20)"
    assert limit_text("divider.ron_kohm", rows) == "at most 5 (plan)"
    assert meets("thd_gain20.gain_vv", 19.9, rows)
    assert not meets("thd_gain20.gain_vv", 9.97, rows)
    assert not meets("thd.gain_vv", 19.9, rows)
    assert meets("divider.ron_kohm", 2.45, rows)
    assert not meets("divider.ron_kohm", 5.2, rows)


def test_run_names_follow_gain_and_supply():
    by_name = {crossing.name: crossing for crossing in CROSSINGS}
    assert run_name(by_name["ss_hot_low_rc"], 0) == "ss_hot"
    assert run_name(by_name["ss_hot_low_rc"], 1) == "ss_hot_gain_1.0"
    assert run_name(by_name["ff_hot_1v62"], 1) == "ff_hot_gain_1.0_vdd_1.62"
    assert run_name(by_name["ss_hot_low_rc"], 1, given=False) == "ss_hot_gain_1"
    assert run_name(by_name["ff_hot_1v62"], 1, given=False) == "ff_hot_gain_1_vdd_1.62"


def test_gain20_thd_and_noise_are_read_from_their_gain10_runs(tmp_path, monkeypatch):
    print("reading the thd bench's gain-20 run from within its gain-10 run")
    monkeypatch.setattr("mautrim.crossings.ROOT", tmp_path)
    monkeypatch.setattr("mautrim.crossings.RUN_DIR", tmp_path / "crossings")
    plans = {plan.key: plan for plan in BENCHES}
    assert plans["thd_gain20"].within == "thd" and plans["noise_gain20"].within == "noise"
    assert all(not plan.within for plan in BENCHES if plan.key not in ("thd_gain20", "noise_gain20"))
    crossing = next(crossing for crossing in CROSSINGS if crossing.name == "ff_hot_1v62")
    folder = tmp_path / "crossings" / "ff_hot_1v62" / "thd" / "spec" / "thd" / "ff_hot_gain_1_vdd_1.62"
    with pytest.raises(CrossingError):
        run_signoff(crossing, plans["thd_gain20"], {})
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* mautrim_core, extracted by magic\n.subckt mautrim_core a b\n.ends\n")
    found, command, netlist = run_signoff(crossing, plans["thd_gain20"], {})
    assert found == folder
    assert "thd command above" in command
    assert netlist == "extracted core"
    assert bench_key("noise", 0) == "noise"
    assert bench_key("noise", 1) == "noise_gain20"
    with pytest.raises(CrossingError):
        bench_key("noise", 2)


def test_every_shown_figure_has_a_run():
    print("checking that each figure of the report is printed by one run")
    keys = [plan.key for plan in BENCHES]
    assert len(keys) == len(set(keys))
    printed = {f"{plan.key}.{name}" for plan in BENCHES for name in plan.figures}
    derived = set()
    for key, *_ in SHOWN:
        bench = key.split(".")[0]
        assert key in printed or key in derived or bench in ("op", "trimdac"), key
    assert set(PLAN) <= {key for key, *_ in SHOWN}


def test_unknown_bench_fails_before_any_run(capsys):
    assert main(["--bench", "no_such_bench"]) == 1
    assert "no bench or run no_such_bench" in capsys.readouterr().err


def test_report_judges_the_gain20_and_divider_figures(tmp_path, monkeypatch):
    print("writing a report of made-up runs with one Ron over budget and one gain-20 run that failed")
    monkeypatch.setattr("mautrim.crossings.ROOT", tmp_path)
    monkeypatch.setattr("mautrim.crossings.REPORT", tmp_path / "crossings-run.md")
    keys = {key.split(".")[0] for key, *_ in SHOWN}
    results = {}
    for crossing in CROSSINGS:
        runs = {}
        for key in keys:
            figures = {name: 1.0 for shown, *_ in SHOWN if shown.split(".")[0] == key for name in [shown.split(".")[1]]}
            if key == "op":
                figures.update({f"device_{side}": "xm1" for side in ("rest", "low", "high")}, rz_gm6=2.0)
            if key == "trimdac":
                figures["sweep"] = "passes"
            runs[key] = Run(figures=figures, commands=[f"run {key}"], netlist="schematic")
        runs["thd_gain20"].figures.update(gain_vv=19.9, thd_db=-70.0)
        runs["divider"].figures.update(pole_ratio=12.0)
        results[crossing.name] = runs
    results["ss_hot_low_rc"]["divider_gain20"].figures["ron_kohm"] = 5.2
    results["ff_cold_high_rc"]["noise_gain20"] = Run(error="ngspice exited with 1")
    rows = row_keys(ROWS)

    problems = write_report(results, rows, "abc1234")
    text = (tmp_path / "crossings-run.md").read_text()
    assert "| Tap switch Ron at 0.9 V, GAIN high | kOhm | at most 5 (plan) | 5.200 (missed) |" in text
    assert "| Closed-loop gain, GAIN high | V/V | at least 19.6, at most 20.4 (row gain20) | 19.9000 |" in text
    assert any("Tap switch Ron at 0.9 V, GAIN high: 5.200 kOhm" in problem for problem in problems)
    assert "(b) noise_gain20 could not run: ngspice exited with 1" in problems
