# Crossing runs: passives swap and figure reading

import pytest

from mautrim.crossings import CrossingError, read_figures, swap_passives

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
