"""Model bench tests"""

import math

import numpy as np
import pytest

from mautrim import model_bench
from mautrim.model import ModelError


# fits of measured curves

def test_loop_fit_recovers_two_poles_and_a_zero():
    print("fitting a known A(s)")
    frequency = np.logspace(0, 8, 161)
    s = 1j * 2 * math.pi * frequency
    gain = -4500 * (1 - s / 2e9) / ((1 + s / (2 * math.pi * 2.2e3)) * (1 + s / (2 * math.pi * 60e6)))
    numerator, denominator, error = model_bench.fit_loop(frequency, gain)
    assert error < 1e-6
    assert numerator[0] == pytest.approx(-4500, rel=1e-9)


def test_noise_fit_recovers_floor_and_corner():
    frequency = np.logspace(1, 5, 81)
    white, corner = model_bench.fit_noise(frequency, 4e-16 * (1 + 2500 / frequency))
    assert white == pytest.approx(4e-16, rel=1e-9)
    assert corner == pytest.approx(2500, rel=1e-9)


def test_noise_fit_refuses_a_spectrum_that_is_not_positive():
    with pytest.raises(ModelError):
        model_bench.fit_noise([10, 100, 1000], [1e-16, -1e-16, 1e-16])



# netlists and ngspice output

NETLIST = """* cells
.subckt mautrim_core inp inn out x a nb iref vdd vss
X0 vdd x x vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=15.25 l=1.5
X1 a x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=15.25 l=1.5
X2 x inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5.75 l=3
X3 tail inp a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5.75 l=3
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5.75 l=3
.ends
"""


def test_device_areas_from_an_extracted_netlist():
    areas = model_bench.device_areas(NETLIST)
    assert areas == pytest.approx({"m1": 17.25, "m2": 17.25, "m3": 22.875, "m4": 22.875})


def test_device_areas_refuse_a_netlist_without_the_mirror():
    netlist = NETLIST.replace("X1 a x vdd vdd", "X1 a a vdd vdd")
    with pytest.raises(ModelError):
        model_bench.device_areas(netlist)


def test_bench_circuit_refuses_a_deck_without_its_levels(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nr1 a 0 1k\n.end\n")
    with pytest.raises(ModelError):
        model_bench.bench_circuit(deck, "h", "n", "l")


def test_bench_circuit_drops_control_blocks_and_inlines_fixtures():
    text = model_bench.bench_circuit(model_bench.LOOP_DECK, "/h.spice", "/n.spice", "/l.spice")
    assert ".control" not in text.lower()
    assert "lbreak out inn" in text
    assert "xcore inp inn out" in text
    assert text.splitlines()[1:4] == ['.include "/h.spice"', '.include "/n.spice"', '.include "/l.spice"']


class FakeSpice:
    """Stands in for ngspice and answers with the vectors it is given."""

    def __init__(self, vectors, plot="dc1", printed=()):
        self.vectors = vectors
        self.current = plot
        self.printed = list(printed)
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text == "op":
            self.current = "op9"
        return self.printed

    def plot(self):
        return self.current

    def vector(self, name):
        if name not in self.vectors:
            raise model_bench.SimulationError(f"no vector {name}")
        return self.vectors[name]

    def value(self, name):
        return self.vector(name)[-1]


def test_sweep_refuses_vectors_of_unequal_length():
    blocks = model_bench.Blocks(FakeSpice({"a": [1.0, 1.1, 1.2], "out": [0.5, 0.9]}), 1.8)
    with pytest.raises(ModelError):
        blocks.sweep("va", 1.0, 1.2, 0.1, "a", "out")


def test_missing_vector_fails():
    blocks = model_bench.Blocks(FakeSpice({"a": [1.0, 1.1, 1.2]}), 1.8)
    with pytest.raises(model_bench.SimulationError):
        blocks.sweep("va", 1.0, 1.2, 0.1, "a", "out")


def test_operating_point_through_the_transient_fallback_fails():
    blocks = model_bench.Blocks(FakeSpice({"out": [0.9]}, printed=["Note: Transient op started"]), 1.8)
    with pytest.raises(ModelError):
        blocks.op("out")


def test_noise_run_refuses_a_plot_that_is_not_noise():
    spice = FakeSpice({"inoise_total": [1e-5]}, plot="tran3")
    spice.source = lambda path: None
    with pytest.raises(ModelError):
        model_bench.run_noise(spice, "deck.sp")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "Error:" in capsys.readouterr().out


# whole swing and mismatch drift

def test_device_groups_name_each_finger_of_the_drawn_core():
    groups = model_bench.device_groups(NETLIST)
    assert groups["m1"] == [("m.xcore.x2.msky130_fd_pr__nfet_01v8_lvt", "nfet_01v8_lvt", pytest.approx(17.25))]
    assert groups["m4"][0][0] == "m.xcore.x1.msky130_fd_pr__pfet_01v8_lvt"
    assert [len(fingers) for fingers in groups.values()] == [1, 1, 1, 1]


def test_device_groups_of_the_schematic_sit_in_the_first_stage():
    netlist = """.subckt mautrim_ota inp inn x a nb vdd vss
xm1 x inn tail vss sky130_fd_pr__nfet_01v8_lvt w=46 l=3 nf=8
xm2 a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=46 l=3 nf=8
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=61 l=1.5 nf=4
xm4 a x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=61 l=1.5 nf=4
.ends
"""
    groups = model_bench.device_groups(netlist)
    assert groups["m3"] == [("m.xcore.xota.xm3.msky130_fd_pr__pfet_01v8_lvt", "pfet_01v8_lvt", pytest.approx(91.5))]
    sigmas = model_bench.threshold_sigmas(groups)
    assert sigmas["m1"] == pytest.approx(5.456e-3 / math.sqrt(138), rel=1e-12)
    assert sigmas["m4"] == pytest.approx(10.89e-3 / math.sqrt(91.5), rel=1e-12)


def test_device_groups_refuse_a_netlist_without_the_mirror():
    netlist = NETLIST.replace("X0 vdd x x", "X0 vdd x y").replace("X1 a x vdd", "X1 a y vdd")
    with pytest.raises(ModelError):
        model_bench.device_groups(netlist)


def test_bench_circuit_sets_a_parameter_held_once():
    text = model_bench.bench_circuit(model_bench.THD_DECK, "/h.spice", "/n.spice", "/l.spice", {"gain": 1})
    assert ".param gain=1" in text.splitlines()
    assert ".param gain=0" not in text.splitlines()
    with pytest.raises(ModelError):
        model_bench.bench_circuit(model_bench.THD_DECK, "/h.spice", "/n.spice", "/l.spice", {"missing": 1})


def test_stage2_fit_follows_a_known_curve_and_stops_at_its_swing():
    print("fitting V(A) = -out / 55 + 2 mV tanh(4 out), sampled to 0.9 V either way")
    out = np.linspace(-0.9, 0.9, 1801)
    held = -out / 55 + 2e-3 * np.tanh(4 * out)
    poly, degree, error = model_bench.fit_stage2(out, held, 0.82)
    assert error <= model_bench.STAGE2_TOLERANCE
    inside = np.abs(out) <= 0.82
    assert poly(out[inside]) == pytest.approx(held[inside], abs=2 * model_bench.STAGE2_TOLERANCE)
    assert poly.slope(0.0) == pytest.approx(-1 / 55 + 8e-3, rel=1e-5)


def test_stage2_fit_refuses_a_curve_it_cannot_follow():
    out = np.linspace(-0.9, 0.9, 1801)
    with pytest.raises(ModelError):
        model_bench.fit_stage2(out, np.sign(out) * 1e-3, 0.82)


def test_swing_is_the_datasheet_amplitude_or_what_the_sweep_reached():
    wide = np.linspace(0.05, 1.75, 50)
    assert model_bench.fit_swing(wide, 0.9) == pytest.approx(model_bench.SWING)
    print("sweeps that reach 0.65 V on one side of the reference, in both orders, and one that reaches 0.2 V")
    assert model_bench.fit_swing(np.linspace(0.2, 1.55, 50), 0.9) == pytest.approx(0.65 - 0.04)
    assert model_bench.fit_swing(np.linspace(0.25, 1.6, 50), 0.9) == pytest.approx(0.65 - 0.04)
    with pytest.raises(ModelError):
        model_bench.fit_swing(np.linspace(0.7, 1.55, 50), 0.9)


# transistors' THD beside the fits

def test_transient_runs_the_thd_bench_transient_on_a_known_circuit(tmp_path):
    print("an RC of 1 us driven at 10 kHz through the THD bench's own transient and measurement")
    circuit = "* rc\nvsig inp 0 sin(0.9 0.05 10k)\nr1 inp out 1k\nc1 out 0 1n\n.end\n"
    transient = model_bench.Transient(circuit, tmp_path / "rc")
    try:
        result = transient.result()
    finally:
        transient.stop()
    assert result.gain_vv == pytest.approx(1 / math.hypot(1, 2 * math.pi * 10e3 * 1e-6), rel=1e-5)
    assert result.thd_db < -100


def test_transient_with_an_error_fails(tmp_path):
    circuit = "* broken\nvsig inp 0 sin(0.9 0.05 10k)\nx1 inp out missing_cell\n.end\n"
    transient = model_bench.Transient(circuit, tmp_path / "broken")
    try:
        with pytest.raises(ModelError):
            transient.result()
    finally:
        transient.stop()
