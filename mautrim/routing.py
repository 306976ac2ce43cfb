"""Routed top level from the drawn top's extraction

The LVS schematic `spice/mautrim.spice` holds the top level's instances and no capacitor. This
writes `spice/mautrim_routed.spice`, which the benches include: the same `mautrim` with one more
instance, `xrouting`, whose capacitors are what the drawn top adds to the nets between the leaves.

Each capacitance is the flat extraction of the drawn top less the leaves' own extractions, net pair
by net pair, with each leaf's ports mapped to the top's nets. What a top net gains towards a net
inside a leaf is put to VSS. Both extractions come from `signoff extract`, which names the nets as
the schematic does.

    python3 -m mautrim.routing        (make routed, after make gds)
"""

import argparse
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "mautrim.spice"
ROUTED = ROOT / "spice" / "mautrim_routed.spice"
EXTRACTED = ROOT / "build" / "extracted"
TOP = "mautrim"
ROUTING = "mautrim_routing"
INSTANCE = "xrouting"

# a pair that gains less than this from the drawn top gets no capacitor (0.1 aF)
SMALLEST_F = 1e-19

# the plan's routing budgets on the drawn top, in fF
BUDGETS = {"x": 30.0, "a": 30.0, "inn": 20.0, "out": 40.0, "nb": 40.0}
PAIR_MATCH_FF = 5.0


class RoutingError(Exception):
    pass


def subcircuits(text):
    """Each subcircuit's ports and instance lines, by name, from a SPICE text with + continuations."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current]["lines"].append(line)
    return found


def instances(subcircuit):
    """(name, nets, cell) of each X line."""
    result = []
    for line in subcircuit["lines"]:
        words = line.split()
        if words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            result.append((words[0], plain[:-1], plain[-1]))
    return result


def capacitances(path):
    """The extraction's ports and its capacitance between each pair of nets, in F."""
    try:
        text = path.read_text()
    except OSError as failure:
        raise RoutingError(f"cannot read {path}: {failure.strerror}; run make routed") from None
    cells = subcircuits(text)
    if len(cells) != 1:
        raise RoutingError(f"{path} holds {len(cells)} subcircuits, not one flat cell")
    (cell, body), = cells.items()
    pairs = collections.Counter()
    for line in body["lines"]:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise RoutingError(f"{path}: cannot read the capacitor line {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise RoutingError(f"{path}: cannot read the value of {line!r}") from None
        pairs[tuple(sorted(words[1:3]))] += value
    if not pairs:
        raise RoutingError(f"{path} holds no capacitor; it is not a capacitance extraction")
    return cell, body["ports"], pairs


def routing(schematic_text, flat, leaves):
    """The drawn top's capacitance between the top's nets, in F, by pair, from the flat and leaf extractions.

    flat is (cell, ports, pairs) of the top; leaves maps each leaf cell to its (cell, ports, pairs).
    """
    cells = subcircuits(schematic_text)
    if TOP not in cells:
        raise RoutingError(f"the schematic has no subcircuit {TOP}")
    top = cells[TOP]
    _, flat_ports, flat_pairs = flat
    if flat_ports != top["ports"]:
        raise RoutingError(f"the flat extraction's ports {flat_ports} are not the schematic's {top['ports']}")

    # the leaves' capacitance, on the top's names
    nets = set(top["ports"])
    leaf_pairs = collections.Counter()
    for name, connections, cell in instances(top):
        if cell not in leaves:
            raise RoutingError(f"no extraction of {cell}, the cell of {name}")
        _, ports, pairs = leaves[cell]
        if len(ports) != len(connections):
            raise RoutingError(f"{name} joins {len(connections)} nets to {cell}'s {len(ports)} ports")
        nets.update(connections)
        mapping = dict(zip(ports, connections))
        for (first, second), value in pairs.items():
            renamed = tuple(sorted(mapping.get(net, f"{name}_{net}") for net in (first, second)))
            leaf_pairs[renamed] += value
    missing = nets - {net for pair in flat_pairs for net in pair}
    if missing:
        raise RoutingError(f"the flat extraction has no net {sorted(missing)[0]}; it does not name the schematic's nets")

    # between two top nets, the pair's own difference; towards a leaf's inner net, to VSS
    added = collections.Counter()
    for pair in set(flat_pairs) | set(leaf_pairs):
        difference = flat_pairs[pair] - leaf_pairs[pair]
        first, second = pair
        if first in nets and second in nets:
            added[pair] += difference
        elif first in nets or second in nets:
            net = first if first in nets else second
            if net != "vss":
                added[tuple(sorted((net, "vss")))] += difference
    return sorted(nets), added


def differences(schematic_text, routed):
    """How the routed top's mautrim differs from the schematic's, other than by the routing instance."""
    schematic_top = subcircuits(schematic_text).get(TOP)
    routed_cells = subcircuits(routed)
    routed_top = routed_cells.get(TOP)
    if schematic_top is None or routed_top is None:
        return [f"no subcircuit {TOP} in {'the schematic' if schematic_top is None else 'the routed top'}"]
    found = []
    if routed_top["ports"] != schematic_top["ports"]:
        found.append(f"ports {routed_top['ports']} against the schematic's {schematic_top['ports']}")
    routing_lines = [line for line in routed_top["lines"] if line.split()[0].lower() == INSTANCE]
    if len(routing_lines) != 1 or routing_lines[0].split()[-1] != ROUTING:
        found.append(f"{len(routing_lines)} instances {INSTANCE} of {ROUTING}, not one")
    rest = [line for line in routed_top["lines"] if line.split()[0].lower() != INSTANCE]
    if rest != schematic_top["lines"]:
        found.append("the instances other than the routing are not the schematic's, line for line")
    body = routed_cells.get(ROUTING, {"lines": []})["lines"]
    others = [line for line in body if line.split()[0][0].lower() != "c"]
    if others or not body:
        found.append(f"{ROUTING} holds {len(others)} elements that are not capacitors and {len(body) - len(others)} capacitors")
    return found


def budget_lines(added):
    """The plan's routing budgets against the drawn top, and whether each holds."""
    def total(net):
        return sum(value for pair, value in added.items() if net in pair and value > 0) * 1e15

    lines, misses = [], []
    for net, limit in BUDGETS.items():
        figure = total(net)
        lines.append(f"{net.upper()}: {figure:.2f} fF of routing, budget {limit:.0f} fF")
        if figure > limit:
            misses.append(f"{net.upper()} has {figure:.2f} fF of routing, over the plan's {limit:.0f} fF")
    match = abs(total("x") - total("a"))
    lines.append(f"X against A: {match:.2f} fF apart, budget {PAIR_MATCH_FF:.0f} fF")
    if match > PAIR_MATCH_FF:
        misses.append(f"X and A differ by {match:.2f} fF, over the plan's {PAIR_MATCH_FF:.0f} fF")
    to_out = added[("inn", "out")] * 1e15
    lines.append(f"INN to OUT: {to_out:.3f} fF, budget none")
    if to_out > 0:
        misses.append(f"INN has {to_out:.3f} fF of routing to OUT, where the plan allows none")
    return lines, misses


def routing_ports(top):
    """The routing's ports: the top's ports, then its inner nets in the order that its instances name them."""
    ports = list(top["ports"])
    for _, connections, _ in instances(top):
        ports += [net for net in connections if net not in ports]
    return ports


def routed_text(schematic_text, nets, added, budgets):
    top = subcircuits(schematic_text)[TOP]
    ports = routing_ports(top)
    lines = [
        "* mautrim top level with the drawn top's routing",
        f"* Generated by mautrim/routing.py (make routed) from {SCHEMATIC.relative_to(ROOT)} and the extractions",
        "* of the drawn top and its leaves. Do not edit. The instances are those of the LVS schematic, plus",
        f"* {INSTANCE}, the capacitance that the drawn top adds between the nets of the leaves.",
        "*",
    ]
    lines += [f"* {line}" for line in budgets]
    lines += ["", f".subckt {TOP} {' '.join(top['ports'])}"]
    lines += top["lines"]
    lines += [f"{INSTANCE} {' '.join(ports)} {ROUTING}", ".ends", "",
              "* capacitance of the drawn top between the leaves, by pair of nets; towards a net inside a",
              "* leaf, to VSS", f".subckt {ROUTING} {' '.join(ports)}"]
    shielded = []
    kept = [(pair, value) for pair, value in sorted(added.items()) if value >= SMALLEST_F]
    for count, (pair, value) in enumerate(kept):
        lines.append(f"c{count} {pair[0]} {pair[1]} {value * 1e15:.4f}f")
    for pair, value in sorted(added.items()):
        if value <= -SMALLEST_F:
            shielded.append(f"*   {pair[0]} to {pair[1]}: {value * 1e15:.4f} fF")
    lines.append(".ends")
    if shielded:
        lines += ["", "* pairs that the drawn top shields, left out because a negative capacitor is not physical:"]
        lines += shielded
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.routing")
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED,
                        help="folder of the extractions of mautrim and its leaves (default build/extracted)")
    parser.add_argument("--out", type=pathlib.Path, default=ROUTED, help="routed top to write")
    arguments = parser.parse_args(argv)
    try:
        schematic_text = SCHEMATIC.read_text()
        flat = capacitances(arguments.extracted / f"{TOP}.spice")
        leaves = {}
        for _, _, cell in instances(subcircuits(schematic_text)[TOP]):
            leaves[cell] = capacitances(arguments.extracted / f"{cell}.spice")
        nets, added = routing(schematic_text, flat, leaves)
    except RoutingError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    budgets, misses = budget_lines(added)
    arguments.out.write_text(routed_text(schematic_text, nets, added, budgets))
    for line in budgets:
        print(line)
    print(f"wrote {arguments.out}")
    for miss in misses:
        print(f"MISSED {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
