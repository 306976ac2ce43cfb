"""Routed top level: the LVS schematic plus one routing instance, and the routing's arithmetic"""

import collections

import pytest

from mautrim import routing

SCHEMATIC = routing.SCHEMATIC.read_text()
ROUTED = routing.ROUTED.read_text()


def test_routed_top_is_the_schematic_plus_the_routing_instance():
    assert routing.differences(SCHEMATIC, ROUTED) == []


@pytest.mark.parametrize("change, found", [
    # X and A swapped at the DAC, which LVS of the schematic would never see in the routed top
    (("xtrim x a nb", "xtrim a x nb"), "line for line"),
    # a capacitor in the routed top outside the routing instance
    (("xdiv out inn vref gain vdd vss mautrim_divider",
      "xdiv out inn vref gain vdd vss mautrim_divider\ncstray inn out 1f"), "line for line"),
    # the routing instance left out
    (("xrouting ", "* xrouting "), "not one"),
    # a resistor inside the routing
    (("c0 ", "r0 "), "not capacitors"),
])
def test_a_routed_top_that_is_not_the_schematic_is_caught(change, found):
    old, new = change
    assert old in ROUTED
    changed = ROUTED.replace(old, new, 1)
    assert any(found in difference for difference in routing.differences(SCHEMATIC, changed))


TOY_SCHEMATIC = """
.subckt mautrim p q vss
xu p n vss leaf
xv n q vss leaf
.ends
"""


def toy_extraction(name, ports, pairs):
    return name, ports, collections.Counter({tuple(sorted(pair)): value for pair, value in pairs.items()})


def test_routing_is_the_flat_extraction_less_the_leaves():
    leaf = toy_extraction("leaf", ["in", "out", "vss"], {
        ("in", "vss"): 2e-15, ("in", "inner"): 1e-15, ("out", "vss"): 1e-15})
    flat = toy_extraction("mautrim", ["p", "q", "vss"], {
        # xu's in on p, and p's own wire of 0.5 fF to n
        ("p", "vss"): 2e-15, ("p", "xu_inner"): 1e-15, ("n", "p"): 0.5e-15,
        # xu's out and xv's in on n, 3 fF of wire, and 0.25 fF from n's wire to a net inside xv
        ("n", "vss"): 1e-15 + 2e-15 + 3e-15, ("n", "xv_inner"): 1e-15 + 0.25e-15,
        ("q", "vss"): 1e-15,
    })
    nets, added = routing.routing(TOY_SCHEMATIC, flat, {"leaf": leaf})
    assert nets == ["n", "p", "q", "vss"]
    assert added[("n", "vss")] == pytest.approx(3.25e-15)
    assert added[("n", "p")] == pytest.approx(0.5e-15)
    for pair in (("p", "vss"), ("q", "vss")):
        assert added[pair] == pytest.approx(0.0, abs=1e-21)


def test_an_extraction_without_the_schematic_nets_is_refused():
    leaf = toy_extraction("leaf", ["in", "out", "vss"], {("in", "vss"): 1e-15})
    flat = toy_extraction("mautrim", ["p", "q", "vss"], {("p", "vss"): 1e-15, ("net_3_5", "vss"): 1e-15})
    with pytest.raises(routing.RoutingError, match="does not name the schematic's nets"):
        routing.routing(TOY_SCHEMATIC, flat, {"leaf": leaf})


def committed_routing():
    body = routing.subcircuits(ROUTED)[routing.ROUTING]["lines"]
    pairs = collections.Counter()
    for line in body:
        _, first, second, value = line.split()
        assert value.endswith("f")
        pairs[tuple(sorted((first, second)))] += float(value[:-1]) * 1e-15
    return pairs


def test_committed_routing_holds_the_plan_budgets():
    pairs = committed_routing()
    lines, misses = routing.budget_lines(pairs)
    assert misses == [], lines
    # INN gets none of its routing towards OUT
    assert pairs[("inn", "out")] == 0.0


def test_budget_misses_are_reported():
    pairs = committed_routing()
    pairs[("a", "vss")] += 10e-15
    _, misses = routing.budget_lines(pairs)
    assert any("X and A differ" in miss for miss in misses)
