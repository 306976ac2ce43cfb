"""Drawn core's mirror order"""

import ast
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "mautrim_core.py"
DEVICES = {"x": "M3", "a": "M4"}

# gates of the end finger pair at each end of the row
END_GATES = 2


def read_constant(source, name):
    for node in ast.parse(source).body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == name for target in node.targets):
            return ast.literal_eval(node.value)
    raise LookupError(f"{name} is not assigned in the layout script")


def balance(order):
    """Finger count, end gates and gate centroid of each device, by gate position."""
    if not isinstance(order, list) or any(drain not in DEVICES for drain in order):
        raise ValueError(f"not a mirror order of x and a drains: {order!r}")
    gates = [drain for drain in order for _ in range(2)]
    ends = gates[:END_GATES] + gates[-END_GATES:]
    result = {}
    for drain in DEVICES:
        positions = [k for k, gate in enumerate(gates) if gate == drain]
        if not positions:
            raise ValueError(f"{DEVICES[drain]} has no finger in {order!r}")
        result[drain] = (len(positions), ends.count(drain), sum(positions) / len(positions))
    return result


def problems(order):
    result = balance(order)
    names = ("finger count", "end gates", "centroid")
    return [f"{name}: M3 {m3}, M4 {m4}" for name, m3, m4 in zip(names, result["x"], result["a"]) if m3 != m4]


def test_drawn_mirror_is_balanced():
    order = read_constant(SCRIPT.read_text(), "MIRROR_ORDER")
    print(f"MIRROR_ORDER in {SCRIPT.name}: {' '.join(order)}")
    assert problems(order) == []


def test_known_order_gives_its_figures():
    result = balance(["x", "a", "a", "x", "a", "x", "x", "a"])
    assert result == {"x": (8, 2, 7.5), "a": (8, 2, 7.5)}


def test_mirror_with_one_device_at_both_ends_fails():
    for order in (["x", "a", "a", "x"], ["a", "x", "x", "a"]):
        print(f"checking {' '.join(order)}")
        assert problems(order) == [f"end gates: M3 {4 if order[0] == 'x' else 0}, "
                                   f"M4 {0 if order[0] == 'x' else 4}"]


def test_shifted_centroid_fails():
    for order in (["x", "a", "x", "a"], ["a", "x", "a", "x"]):
        print(f"checking {' '.join(order)}")
        assert [problem.split(":")[0] for problem in problems(order)] == ["centroid"]


def test_unequal_finger_count_fails():
    assert "finger count: M3 4, M4 2" in problems(["x", "a", "x"])


def test_missing_or_garbled_order_raises():
    with pytest.raises(LookupError):
        read_constant("M6_FINGERS = 32\n", "MIRROR_ORDER")
    with pytest.raises(ValueError):
        read_constant("MIRROR_ORDER = [x, a]\n", "MIRROR_ORDER")
    for order in (["x", "b", "a", "x"], ["x", "x"], "xaax", []):
        with pytest.raises(ValueError):
            balance(order)
