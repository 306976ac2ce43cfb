"""Trim DAC unit sweep tests"""

import math
import statistics

import pytest

from mautrim import unit_sweep
from mautrim.unit_sweep import Shape, SweepError

SCHEMATIC = """.subckt mautrim_trimdac x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xu0_0_0    bit0      nb       s0_0_0_1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=18   ad=0.1218 $ top
xu0_0_2    s0_0_0_1  nb       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=18   ad=0.1218 $ rest
xu0_0_1    bit0      nb       s0_0_1_1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=18   ad=0.1218 $ top
xu0_0_3    s0_0_1_1  nb       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=18   ad=0.1218 $ rest
xu1_0_0    bit1      nb       s1_0_0_1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=18   ad=0.1218 $ top
.ends
"""

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 
.temp 27
"""


def output(currents, done=True):
    lines = [f"unit {name} {index} {value:.6e}" for name, values in currents.items()
             for index, value in enumerate(values)]
    return "\n".join(lines + (["sweep done"] if done else [])) + "\n"


# unit shape from the schematic

def test_schematic_unit_reads_two_strings_of_two():
    print("reading the bit-0 unit")
    shape = unit_sweep.schematic_unit(SCHEMATIC)
    assert (shape.strings, shape.devices, shape.width, shape.length) == (2, 2, 0.42, 18)
    assert shape.area == pytest.approx(2 * 2 * 0.42 * 18)


def test_schematic_unit_refuses_unequal_devices():
    text = SCHEMATIC.replace("xu0_0_3    s0_0_1_1  nb       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=18",
                             "xu0_0_3    s0_0_1_1  nb       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=9")
    assert "l=9" in text
    with pytest.raises(SweepError):
        unit_sweep.schematic_unit(text)


def test_schematic_unit_refuses_a_dac_without_units():
    with pytest.raises(SweepError):
        unit_sweep.schematic_unit(".subckt mautrim_trimdac x a nb\n.ends\n")


# mismatch header

def test_mismatch_header_switches_mismatch_on_with_the_seed():
    lines = unit_sweep.mismatch_header(HEADER, 3)
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=3" in lines
    assert ".param MC_PR_SWITCH=0" in lines
    assert not any("MC_MM_SWITCH=0" in line or "seed=1" in line for line in lines)


@pytest.mark.parametrize("line", [".param MC_MM_SWITCH=0", ".option seed=1 "])
def test_mismatch_header_refuses_a_header_without_its_line(line):
    with pytest.raises(SweepError):
        unit_sweep.mismatch_header(HEADER.replace(line + "\n", ""), 2)


# sigma and parsing

def test_pooled_sigma_of_known_runs():
    runs = [[24e-9, 25e-9, 26e-9], [10e-9, 10e-9, 13e-9]]
    first = statistics.stdev(runs[0]) / 25e-9
    second = statistics.stdev(runs[1]) / 11e-9
    assert unit_sweep.pooled_sigma(runs) == pytest.approx(math.sqrt((first ** 2 + second ** 2) / 2), rel=1e-12)
    assert unit_sweep.pooled_sigma([[1.0, 1.0, 1.0]]) == 0


def test_parse_reads_every_unit():
    shapes = [Shape("a", 1, 3, 0.42, 15), Shape("b", 2, 5, 0.42, 18)]
    currents, gm1 = unit_sweep.parse("gm1 1.88e-04\n" + output({"a": [24e-9, 25e-9], "b": [26e-9, 27e-9]}), 2,
                                     shapes)
    assert currents == {"a": pytest.approx([24e-9, 25e-9]), "b": pytest.approx([26e-9, 27e-9])}
    assert gm1 == pytest.approx(1.88e-4)


@pytest.mark.parametrize("text", [
    output({"a": [24e-9, 25e-9]}, done=False),
    output({"a": [24e-9]}),
    output({"a": [24e-9, -25e-9]}),
    output({"a": [24e-9, 25e-9]}).replace("unit a 1", "unit a 1 junk"),
    "Error: no such vector vu_a_0#branch\n" + output({"a": [24e-9, 25e-9]}),
])
def test_parse_refuses_a_bad_run(text):
    with pytest.raises(SweepError):
        unit_sweep.parse(text, 2, [Shape("a", 1, 3, 0.42, 15)])


# choice

def test_the_smallest_shape_holding_every_limit_is_chosen():
    small, middle, large = unit_sweep.SHAPES[0], unit_sweep.SHAPES[1], unit_sweep.SHAPES[-1]
    table = {shape.name: {"holds": {"window": False, "coefficient": True, "sigma": True}}
             for shape in unit_sweep.SHAPES}
    assert unit_sweep.chosen(table) is None
    table[large.name]["holds"]["window"] = True
    table[middle.name]["holds"]["window"] = True
    assert unit_sweep.chosen(table) == middle
    table[small.name]["holds"] = {"window": True, "coefficient": True, "sigma": False}
    assert unit_sweep.chosen(table) == middle
