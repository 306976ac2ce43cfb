# Operating-point log reading

import pytest

from mautrim import oppoint
from mautrim.oppoint import OpError, least_margins, parse_log, parse_offsets

DEVICES = [
    ("xdut.xcore.xcs.xm6", "pfet_01v8_lvt"),
    ("xdut.xcore.xcs.xm7a", "nfet_01v8"),
    ("xdut.xtrim.xswx0", "nfet_01v8_lvt"),
]


def point(side, plot, out, target, margins):
    """Log lines of one point, with VDS - Vdsat of each device as given."""
    lines = [f"point {side} plot {plot} out {out} target {target}"]
    for (path, model), margin in zip(DEVICES, margins):
        lines.append(f"device {side} {path} {model} 1.02E-04 0.00125 {0.1 + margin:.6g} 0.1")
    return lines


def log(high=(0.09, 0.99, -0.05), low=(1.2, 0.25, 0.01), rest=(0.7, 0.75, 0.02)):
    lines = ["rz_gm6 = 2.7000000000e+00"]
    lines += point(0, "op1", 0.8995, 0.9, rest)
    lines += point(-1, "op4", 0.4001, 0.4, low)
    lines += point(1, "op7", 1.3999, 1.4, high)
    return "\n".join(lines) + "\n"


def test_reads_every_point():
    print("reading a log with three points")
    points, product = parse_log(log(), DEVICES)
    assert product == pytest.approx(2.7)
    assert sorted(points) == [-1, 0, 1]
    assert points[1][0] == pytest.approx(1.3999)
    path, model, identifier, gm, vds, vdsat = points[1][1][0]
    assert (path, model) == DEVICES[0]
    assert vds - vdsat == pytest.approx(0.09)


def test_least_margin_picks_the_worst_in_either_order():
    print("picking the least margin with the worst device first and last")
    least = least_margins(parse_log(log(high=(0.09, 0.99, -0.05), low=(1.2, 0.25, 0.01)), DEVICES)[0])
    assert least[1][1] == "xcore.xcs.xm6" and least[1][0] == pytest.approx(0.09)
    assert least[-1][1] == "xcore.xcs.xm7a" and least[-1][0] == pytest.approx(0.25)
    least = least_margins(parse_log(log(high=(0.99, 0.09, -0.05), low=(0.25, 1.2, 0.01)), DEVICES)[0])
    assert least[1][1] == "xcore.xcs.xm7a" and least[1][0] == pytest.approx(0.09)
    assert least[-1][1] == "xcore.xcs.xm6" and least[-1][0] == pytest.approx(0.25)


def test_switches_are_left_out():
    print("leaving the trim DAC's switch out of the least margin")
    least = least_margins(parse_log(log(), DEVICES)[0])
    assert all(device != "xtrim.xswx0" for _, device in least.values())


def test_empty_log_fails():
    with pytest.raises(OpError):
        parse_log("", DEVICES)


def test_missing_device_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("device 1 xdut.xcore.xcs.xm7a"))
    with pytest.raises(OpError):
        parse_log(text, DEVICES)


def test_garbled_number_fails():
    text = log().replace("device -1 xdut.xcore.xcs.xm6 pfet_01v8_lvt 1.02E-04", "device -1 xdut.xcore.xcs.xm6 pfet_01v8_lvt 1.02.E-04")
    with pytest.raises(OpError):
        parse_log(text, DEVICES)


def test_missing_point_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith(("point -1", "device -1")))
    with pytest.raises(OpError):
        parse_log(text, DEVICES)


def test_repeated_plot_fails():
    with pytest.raises(OpError):
        parse_log(log().replace("plot op7", "plot op4"), DEVICES)


def test_unsteered_output_fails():
    with pytest.raises(OpError):
        parse_log(log().replace("out 1.3999 target 1.4", "out 1.3800 target 1.4"), DEVICES)


def test_missing_product_fails():
    with pytest.raises(OpError):
        parse_log(log().replace("rz_gm6 = 2.7000000000e+00\n", ""), DEVICES)


def test_device_outside_its_point_fails():
    lines = log().splitlines()
    moved = [line for line in lines if line.startswith("device 0 xdut.xcore.xcs.xm6")]
    text = "\n".join([line for line in lines if line not in moved] + moved)
    with pytest.raises(OpError):
        parse_log(text, DEVICES)


# offsets at codes 0 and -1

def test_offsets_give_the_midpoint():
    print("reading offsets of +123 uV at code 0 and +369 uV at code -1")
    code0, minus1, middle = parse_offsets(log() + "offset plot op11 code0 1.23e-04 code_minus1 3.69e-04\n")
    assert (code0, minus1) == (pytest.approx(123.0), pytest.approx(369.0))
    assert middle == pytest.approx(246.0)


def test_offsets_of_negative_sign():
    code0, minus1, middle = parse_offsets("offset plot op11 code0 -4.1e-04 code_minus1 -1.6e-04\n")
    assert middle == pytest.approx(-285.0)


def test_missing_offsets_fail():
    with pytest.raises(OpError):
        parse_offsets(log())


def test_garbled_offsets_fail():
    with pytest.raises(OpError):
        parse_offsets("offset plot op11 code0 1.2.3 code_minus1 3.69e-04\n")


def test_offsets_in_the_wrong_order_fail():
    # code -1 takes one unit from X to A, so it must read higher than code 0
    with pytest.raises(OpError):
        parse_offsets("offset plot op11 code0 3.69e-04 code_minus1 1.23e-04\n")



@pytest.mark.parametrize("name, left_out", [
    ("xdut.xtrim.xu0_0_0", False), ("xdut.xtrim.xu5_31_1", False), ("xdut.xtrim.xu0_0_2", True),
    ("xdut.xtrim.xu5_31_9", True), ("xdut.xtrim.xdummy1_0", True), ("xdut.xtrim.xswa3", True),
    ("xdut.xdiv.xs2p", True), ("xdut.xcore.xota.xm4", False), ("xdut.xcore.xcs.xm6", False),
])
def test_only_devices_off_by_design_leave_the_least_margins(name, left_out):
    print(f"{name} left out: {left_out}")
    assert bool(oppoint.SWITCHING.match(name)) == left_out
