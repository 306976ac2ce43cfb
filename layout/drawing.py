"""Shared drawing of sky130A shapes for the drawn cells, with gdstk

Each cell script makes one Drawing, draws into it and writes it. The shapes are those that passed
Magic's full DRC, the KLayout deck and LVS in the drawn core.
"""

import json
import pathlib

import gdstk

GRID = 0.005
STRIP = 0.29
TRACK = 0.4
RING = 0.41

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}

# cut, its size, and the square pads on the metals below and above it
CUTS = {
    "mcon": (0.17, "li", 0.33, "met1", 0.32),
    "via1": (0.15, "met1", 0.32, "met2", 0.4),
    "via2": (0.2, "met2", 0.4, "met3", 0.5),
    "via3": (0.2, "met3", 0.5, "met4", 0.5),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# datatype of a metal's pin shapes, which Magic reads as the area of the label over them
PIN = 16

BUILD = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def channel(edge, sign, count):
    return [snap(edge + sign * (0.95 + 0.6 * k)) for k in range(count)]


class Drawing:
    """One cell of its own library, named as the cell, in um."""

    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library("mautrim", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.marks = []

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x0, y0, x1, y1, width):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=5))

    def pin(self, text, layer, x0, y0, x1, y1):
        """Port label with its pin rectangle over metal already drawn, so that the port has an area."""
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=PIN))
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=5))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start_x = snap(x0 + (x1 - x0 - (count_x - 1) * pitch - size) / 2)
        start_y = snap(y0 + (y1 - y0 - (count_y - 1) * pitch - size) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x, y, low, high):
        for cut, (size, below, pad_below, above, pad_above) in CUTS.items():
            if METALS.index(below) >= METALS.index(low) and METALS.index(above) <= METALS.index(high):
                self.square(cut, x, y, size)
                self.square(below, x, y, pad_below)
                self.square(above, x, y, pad_above)

    def finger_row(self, x, y, length, width, gates, strips, kind, lvt=False,
                   gate_tracks=None, strip_tracks=None, offset=0.0):
        """One row of gates on a diffusion from (x, y), with a met1 strip on every source and drain.

        gate_tracks gives, for the "top" or "bottom" side, the met2 track of each net there: a gate
        is contacted on that side and taken to its net's track, and so is a strip whose net has one.
        A gate whose net has no track is a dummy, tied to the strip on its outer side.
        """
        gate_tracks = gate_tracks or {}
        strip_tracks = strip_tracks or {}
        pitch = length + STRIP
        right = x + len(gates) * length + len(strips) * STRIP
        top = y + width

        # draw diffusion and implants
        self.box("diff", x, y, right, top)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)

        # contact the sources and drains
        strip_x = [x + i * pitch + STRIP / 2 for i in range(len(strips))]
        for center, net in zip(strip_x, strips):
            self.cuts("licon", center - 0.085, y + 0.1, center + 0.085, top - 0.1, 0.17, 0.17)
            self.box("li", center - 0.085, y + 0.02, center + 0.085, top - 0.02)
            self.cuts("mcon", center - 0.085, y + 0.02, center + 0.085, top - 0.02, 0.17, 0.19)
            self.box("met1", center - 0.13, y - 0.04, center + 0.13, top + 0.04)
            if net in strip_tracks:
                self.square("via1", center, strip_tracks[net], 0.15)

        # draw the gates and their contacts
        gate_x = [x + STRIP + j * pitch + length / 2 for j in range(len(gates))]
        for j, (center, net) in enumerate(zip(gate_x, gates)):
            ends = {"bottom": y - 0.13, "top": top + 0.13}
            for side, tracks in gate_tracks.items():
                sign = 1 if side == "top" else -1
                edge = top if side == "top" else y
                contact = edge + sign * 0.385
                ends[side] = contact + sign * 0.165
                pad_x = center + offset
                self.square("licon", pad_x, contact, 0.17)
                self.square("li", pad_x, contact, 0.33)
                self.square("mcon", pad_x, contact, 0.17)
                self.square("met1", pad_x, contact, 0.29)
                if net in tracks:
                    self.box("met1", pad_x - 0.145, contact, pad_x + 0.145, tracks[net] + sign * 0.16)
                    self.square("via1", pad_x, tracks[net], 0.15)
                else:
                    outer = strip_x[0] if j == 0 else strip_x[j + 1]
                    self.box("met1", min(outer - 0.13, pad_x - 0.145), contact - 0.145,
                        max(outer + 0.13, pad_x + 0.145), contact + 0.145)
                    self.box("met1", outer - 0.13, edge, outer + 0.13, contact)
            self.box("poly", center - length / 2, ends["bottom"], center + length / 2, ends["top"])

        # add the contact implant and take strips to their tracks
        for side, tracks in gate_tracks.items():
            sign = 1 if side == "top" else -1
            edge = top if side == "top" else y
            contact = edge + sign * 0.385
            self.box("npc", gate_x[0] + offset - 0.185, contact - 0.185, gate_x[-1] + offset + 0.185, contact + 0.185)
            for center, net in zip(strip_x, strips):
                if net in tracks:
                    self.box("met1", center - 0.13, edge, center + 0.13, tracks[net] + sign * 0.16)
                    self.square("via1", center, tracks[net], 0.15)

        return {"left": x, "right": right, "bottom": y, "top": top, "strips": strip_x}

    def tap_ring(self, x0, y0, x1, y1, kind, shared_bottom=False):
        # A ring that stands on another leaves out its own bottom side, because two sides that
        # overlap with their own contact pitches break the licon and mcon spacing rules.
        rows = ([] if shared_bottom else [(x0, y0, x1, y0 + RING)]) + [(x0, y1 - RING, x1, y1)]
        columns = [(x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]

        # draw the sides
        for sx0, sy0, sx1, sy1 in rows + columns:
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("li", sx0, sy0, sx1, sy1)
            self.box("met1", sx0, sy0, sx1, sy1)
            self.box("psdm" if kind == "p" else "nsdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        if kind == "n":
            self.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

        # contact the sides, columns clear of the corners
        for layer, space in (("licon", 0.17), ("mcon", 0.19)):
            for sx0, sy0, sx1, sy1 in rows:
                self.cuts(layer, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, 0.17, space)
            for sx0, sy0, sx1, sy1 in columns:
                self.cuts(layer, sx0 + 0.12, sy0 + RING + 0.2, sx1 - 0.12, sy1 - RING - 0.2, 0.17, space)

    def resistor(self, x, y, width, length, shared_bottom=False):
        """Vertical res_high_po, body on x from y to y + length, in its own p-tap ring."""
        head = 2.08
        half = width / 2
        poly_bottom, poly_top = y - head, y + length + head

        # draw the body and its markers
        self.box("poly", x - half, poly_bottom, x + half, poly_top)
        self.box("polyres", x - half, y, x + half, y + length)
        self.box("npc", x - half - 0.095, poly_bottom - 0.095, x + half + 0.095, poly_top + 0.095)
        rpm_half = max(half + 0.2, 0.635)
        self.box("rpm", x - rpm_half, poly_bottom - 0.2, x + rpm_half, poly_top + 0.2)

        # contact the heads with licon slots that abut the marker
        self.resistor_heads(x, y, width, length)
        ends = [y - 1.0, y + length + 1.0]

        # surround it with a ring 0.6 um from the poly
        gap = 0.6 + RING
        ring = (x - half - gap, poly_bottom - gap, x + half + gap, poly_top + gap)
        self.tap_ring(*ring, "p", shared_bottom)
        self.box("psdm", ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
        return {"ends": ends, "ring": ring}

    def resistor_heads(self, x, y, width, length):
        """Licon slots, li, mcon and met1 on both heads of a res_high_po body on x from y to y + length."""
        head = 2.08
        half = width / 2
        slots = [0.0] if width < 1.0 else [-0.355, 0.355]
        for start, sign in ((y, -1), (y + length, 1)):
            for slot in slots:
                self.box("licon", x + slot - 0.095, start, x + slot + 0.095, start + sign * 2.0)
            self.box("li", x - half, start - sign * 0.08, x + half, start + sign * head)
            low, high = sorted((start + sign * 0.01, start + sign * 2.0))
            self.cuts("mcon", x - half + 0.05, low, x + half - 0.05, high, 0.17, 0.19)
            self.box("met1", x - half + 0.05, start - sign * 0.055, x + half - 0.05, start + sign * (head - 0.03))

    def mim(self, x, y, size):
        self.box("capm", x, y, x + size, y + size)
        self.box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
        self.cuts("via3", x + 0.5, y + 0.5, x + size - 0.5, y + size - 0.5, 0.2, 1.8)
        self.box("met4", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)

    def gate_contact(self, x, y):
        """Poly pad contacted up to met1, for a gate too short to hold a licon of its own."""
        self.square("poly", x, y, 0.33)
        self.square("npc", x, y, 0.37)
        self.square("licon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.29)

    def resistor_row(self, x, y, width, length, count, space=0.48):
        """Row of equal vertical res_high_po units, the first centred on x, bodies from y to y + length.

        The units share one rpm and one p-tap ring. Returns their centres, the met1 span of the
        bottom and top heads, and the ring.
        """
        head = 2.08
        half = width / 2
        poly_bottom, poly_top = y - head, y + length + head
        centers = [snap(x + k * (width + space)) for k in range(count)]

        # draw the bodies and contact their heads
        for center in centers:
            self.box("poly", center - half, poly_bottom, center + half, poly_top)
            self.box("polyres", center - half, y, center + half, y + length)
            self.box("npc", center - half - 0.095, poly_bottom - 0.095, center + half + 0.095, poly_top + 0.095)
            self.resistor_heads(center, y, width, length)

        # mark the row and surround it with a ring 0.6 um from the poly
        self.box("rpm", centers[0] - half - 0.2, poly_bottom - 0.2, centers[-1] + half + 0.2, poly_top + 0.2)
        gap = 0.6 + RING
        ring = (centers[0] - half - gap, poly_bottom - gap, centers[-1] + half + gap, poly_top + gap)
        self.tap_ring(*ring, "p")
        self.box("psdm", ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
        heads = {"bottom": (y - head + 0.03, y + 0.055), "top": (y + length - 0.055, y + length + head - 0.03)}
        return {"centers": centers, "heads": heads, "ring": ring}

    def mark(self, text, x, y):
        """Name a device or group at (x, y) for the cell's picture; the GDS does not hold it."""
        self.marks.append({"text": text, "x": snap(x), "y": snap(y)})

    def write(self):
        """Write the cell to build/gds/NAME.gds, and its marks beside it, and return the path."""
        path = BUILD / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(path)
        path.with_suffix(".marks.json").write_text(json.dumps(self.marks, indent=1) + "\n")
        print(f"wrote {path}")
        return path
