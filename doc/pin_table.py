"""Pin table of the macro, read from its LEF abstract

Prints a Markdown table of each pin's direction, use, layer, the edge it meets (or stands nearest,
for the ring's inner sides) and its centre along that edge, in um from the macro's lower left corner, as Magic wrote them in build/lef/mautrim.lef
(make lef). The README and the datasheet carry this table; a test checks that they still match it.

    python3 doc/pin_table.py [LEF]
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef" / "mautrim.lef"
HEADER = ["| pin | direction | use | layer | edge | centre along the edge (um) | rectangle (um) |",
          "|---|---|---|---|---|---|---|"]


class LefError(Exception):
    pass


def read_lef(text):
    """The macro's size and its pins, each with direction, use and [(layer, x0, y0, x1, y1)]."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise LefError("the LEF has no SIZE line")
    pins = []
    for name, body in re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body)
        use = re.search(r"USE\s+(\S+)\s*;", body)
        shapes = []
        layer = None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 5:
                    raise LefError(f"pin {name}: cannot read {line.strip()!r}")
                shapes.append((layer, *(float(word) for word in words[1:])))
        if not direction or not use or not shapes:
            raise LefError(f"pin {name} lacks its direction, use or shapes")
        pins.append({"name": name, "direction": direction[1].lower(), "use": use[1].lower(), "shapes": shapes})
    if not pins:
        raise LefError("the LEF has no PIN")
    return (float(size[1]), float(size[2])), pins


def edge_of(shape, size):
    """The boundary edge nearest a pin's rectangle, how far in from it the rectangle starts, and its
    centre along that edge. The ring's inner sides stand in from the boundary."""
    _, x0, y0, x1, y1 = shape
    width, height = size
    distances = {"left": x0, "right": width - x1, "bottom": y0, "top": height - y1}
    distances = {edge: round(distance, 6) for edge, distance in distances.items()}
    nearest = [edge for edge, distance in distances.items() if distance == min(distances.values())]
    # a rectangle that meets two edges at a corner, as a ring's side does, belongs to those along it
    along = ("left", "right") if y1 - y0 >= x1 - x0 else ("bottom", "top")
    edge = next((edge for edge in nearest if edge in along), nearest[0])
    place = (y0 + y1) / 2 if edge in ("left", "right") else (x0 + x1) / 2
    return edge, distances[edge], place


def table(text):
    size, pins = read_lef(text)
    lines = list(HEADER)
    for pin in pins:
        for shape in pin["shapes"]:
            edge, inset, place = edge_of(shape, size)
            where = edge if inset == 0 else f"{edge}, {inset:.2f} in"
            layer, x0, y0, x1, y1 = shape
            lines.append(f"| {pin['name']} | {pin['direction']} | {pin['use']} | {layer} | {where} | {place:.2f} | "
                         f"{x0:.2f}, {y0:.2f} to {x1:.2f}, {y1:.2f} |")
    return f"Macro {size[0]:.2f} um by {size[1]:.2f} um.", lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = pathlib.Path(argv[0]) if argv else LEF
    try:
        summary, lines = table(path.read_text())
    except OSError as failure:
        print(f"Error: cannot read {path}: {failure.strerror}; run make lef", file=sys.stderr)
        return 1
    except LefError as error:
        print(f"Error: {path}: {error}", file=sys.stderr)
        return 1
    print(summary)
    print()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
