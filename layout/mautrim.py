# mautrim top cell: the drawn core, trim DAC and divider, the supply ring, the nets between them
# and the ports
#
# The core runs along the top. The trim DAC sits under the core's mirror, so that X and A drop
# straight to it as an equal pair, and the divider sits under stage 2, so that OUT reaches the
# string's top without crossing the first stage. VSS is the outer ring and VDD the inner one, each
# with met4 on all four sides; each whole vertical side is its net's pin, where the chip's met4 and
# met5 straps can reach it. Signals cross under the ring on met1 to met3.

import sys

import gdstk

from drawing import BUILD, Drawing, snap

LEAVES = ("mautrim_core", "mautrim_trimdac", "mautrim_divider")

RING_WIDTH = 1.6      # met4, as wide as the chip's met5 straps, which reach it by via4
RING_SPACE = 0.4      # met4 spacing is 0.3 um
WIRE = 0.3            # met3 and met1 signal tracks, at their minimum width
STUB = 0.4            # met2 stubs into the leaves' met2 pins, as wide as those pins
TRACK_PITCH = 1.0     # between signal tracks in a channel: 0.5 um pads 0.5 um apart
PIN_LENGTH = 1.0      # pin rectangles reach this far in from the boundary
GAP = 4.0             # between the DAC's top and the core's bottom, where X and A turn

drawing = Drawing("mautrim")
box, square, wire, stack, pin = drawing.box, drawing.square, drawing.wire, drawing.stack, drawing.pin

# read the drawn leaves, with their outlines and port labels in their own coordinates
leaf = {}
for name in LEAVES:
    library = gdstk.read_gds(str(BUILD / f"{name}.gds"))
    for cell in library.cells:
        drawing.library.add(cell)
    top = next(cell for cell in library.cells if cell.name == name)
    (x0, y0), (x1, y1) = top.bounding_box()
    ports = {label.text: label.origin for label in top.labels}
    leaf[name] = {"cell": top, "left": x0, "bottom": y0, "right": x1, "top": y1, "ports": ports}
core, dac, divider = (leaf[name] for name in LEAVES)

# ring sides from the boundary inwards: VSS outside, VDD inside
outer = (0.0, RING_WIDTH)
inner = (RING_WIDTH + RING_SPACE, 2 * RING_WIDTH + RING_SPACE)

# left channel, between the inner ring and the core and DAC: INN, then NB, then INP's jog on met1
inn_x = inner[1] + 0.7
nb_x = inn_x + TRACK_PITCH
inp_jog_x = nb_x + TRACK_PITCH

# place the leaves: the DAC flush left under the core, the divider flush right with its top level
# with the DAC's
core_x = snap(inp_jog_x + 0.6 - core["left"])
dac_x = snap(core_x + core["left"] - dac["left"])
dac_y = snap(inner[1] + 0.4 - dac["bottom"])
dac_top = dac_y + dac["top"]
core_y = snap(dac_top + GAP - core["bottom"])
divider_x = snap(core_x + core["right"] - divider["right"])
divider_y = snap(dac_top - divider["top"])
drawing.cell.add(gdstk.Reference(core["cell"], (core_x, core_y)))
drawing.cell.add(gdstk.Reference(dac["cell"], (dac_x, dac_y)))
drawing.cell.add(gdstk.Reference(divider["cell"], (divider_x, divider_y)))


def port(block, name, origin):
    x, y = block["ports"][name]
    return snap(origin[0] + x), snap(origin[1] + y)


core_at, dac_at, divider_at = (core_x, core_y), (dac_x, dac_y), (divider_x, divider_y)
core_right = core_x + core["right"]
core_top = core_y + core["top"]

# right channel: OUT's drop to the divider, then the ring
out_x = snap(core_right + 0.7)
width = snap(out_x + 0.25 + 0.3 + inner[1] + outer[0])
height = snap(core_top + 0.3 + inner[1])
print(f"core at ({core_x}, {core_y}), trim DAC at ({dac_x}, {dac_y}), divider at ({divider_x}, {divider_y})")


def ring(sides, net):
    """One ring of met4, its vertical sides labelled as the net's pins over the whole height."""
    low, high = sides
    left, right = (low, high), (width - high, width - low)
    bottom, top = (low, high), (height - high, height - low)
    for x0, x1 in (left, right):
        box("met4", x0, bottom[0], x1, top[1])
        pin(net, "met4", x0, bottom[0], x1, top[1])
    for y0, y1 in (bottom, top):
        box("met4", left[0], y0, right[1], y1)


print("drawing the supply ring")
ring(outer, "VSS")
ring(inner, "VDD")
outer_mid, inner_mid = sum(outer) / 2, sum(inner) / 2


def to_ring(x, y, low):
    """Via stack from a strap on metal `low` up to the ring's met4 at (x, y)."""
    stack(x, y, low, "met4")


# VSS: the core's bottom strip, the DAC's left column at three heights along it, and the divider's
# bottom strip, each on met1 to the outer ring, under the inner one
print("joining the leaves' supplies to the ring")
core_vss_x, core_vss_y = port(core, "VSS", core_at)
box("met1", outer[0] + 0.5, core_vss_y - 0.205, core_x + 1.0, core_vss_y + 0.205)
to_ring(outer_mid, core_vss_y, "met1")
for fraction in (0.1, 0.5, 0.85):
    y = snap(dac_y + fraction * (dac["top"] - 6.0))
    box("met1", outer[0] + 0.5, y - 0.205, dac_x + 0.3, y + 0.205)
    to_ring(outer_mid, y, "met1")
divider_vss_x, divider_vss_y = port(divider, "VSS", divider_at)
box("met1", divider_vss_x - 0.205, outer_mid, divider_vss_x + 0.205, divider_vss_y)
to_ring(divider_vss_x, outer_mid, "met1")

# VDD: three straps up from the core's rail to the top side, 70 um apart across its 170 um, and a
# met2 trunk in the channel between the DAC and the divider, which takes both their VDD down to the
# bottom side
core_vdd_x, core_vdd_y = port(core, "VDD", core_at)
for offset in (20.0, 90.0, 160.0):
    x = snap(core_x + offset)
    box("met2", x - 0.5, core_vdd_y - 0.2, x + 0.5, height - inner_mid)
    to_ring(x, height - inner_mid, "met2")
trunk_x = snap(dac_x + dac["right"] + 2.2)
dac_vdd_x, dac_vdd_y = port(dac, "VDD", dac_at)
divider_vdd_x, divider_vdd_y = port(divider, "VDD", divider_at)
box("met2", trunk_x - 0.5, inner_mid, trunk_x + 0.5, dac_vdd_y + 0.2)
to_ring(trunk_x, inner_mid, "met2")
box("met1", dac_x + dac["right"] - 1.0, dac_vdd_y - 0.205, trunk_x + 0.3, dac_vdd_y + 0.205)
square("via1", trunk_x, dac_vdd_y, 0.15)
box("met1", trunk_x - 0.3, divider_vdd_y - 0.205, divider_x + 0.4, divider_vdd_y + 0.205)
square("via1", trunk_x, divider_vdd_y, 0.15)

# X and A: down from the core's risers, across in a staircase that keeps them side by side on met3,
# and down to the DAC's pins. X turns lower, so the two never cross, and both run the same length.
print("routing X and A, NB, INN and OUT")
for net, turn in (("X", dac_top + 1.2), ("A", dac_top + 2.4)):
    top_x, _ = port(core, net, core_at)
    bottom_x, _ = port(dac, net, dac_at)
    wire("met3", top_x, core_y + 0.3, top_x, turn, WIRE)
    wire("met3", top_x, turn, bottom_x, turn, WIRE)
    wire("met3", bottom_x, turn, bottom_x, dac_top - 0.3, WIRE)

# NB: the core's left edge down the channel to the DAC's left edge, beside the VSS straps
_, core_nb_y = port(core, "NB", core_at)
_, dac_nb_y = port(dac, "NB", dac_at)
for y, edge in ((core_nb_y, core_x + core["left"]), (dac_nb_y, dac_x + dac["left"])):
    stack(nb_x, y, "met2", "met3")
    box("met2", nb_x, y - STUB / 2, edge + 0.3, y + STUB / 2)
wire("met3", nb_x, dac_nb_y, nb_x, core_nb_y, WIRE)

# INN: the divider's switches up their side of the channel, across on met4 (the metal with the least
# capacitance a micron) over the DAC's switch row, 4 um under the gap, and up the left channel to
# the core's INN. In the gap itself the extraction found 0.04 fF from INN to the Cc plate on OUT.
inn_gap_y = snap(dac_top - 4.0)
inn_right_x = snap(divider_x - 1.5)
_, core_inn_y = port(core, "INN", core_at)
_, divider_inn_y = port(divider, "INN", divider_at)
stack(inn_right_x, divider_inn_y, "met2", "met3")
box("met2", inn_right_x, divider_inn_y - STUB / 2, divider_x + 0.5, divider_inn_y + STUB / 2)
wire("met3", inn_right_x, divider_inn_y, inn_right_x, inn_gap_y, WIRE)
for x in (inn_right_x, inn_x):
    stack(x, inn_gap_y, "met3", "met4")
wire("met4", inn_x, inn_gap_y, inn_right_x, inn_gap_y, WIRE)
wire("met3", inn_x, inn_gap_y, inn_x, core_inn_y, WIRE)
stack(inn_x, core_inn_y, "met2", "met3")
box("met2", inn_x, core_inn_y - STUB / 2, core_x + core["left"] + 0.3, core_inn_y + STUB / 2)

# OUT: the core's right edge straight out to the pin, and down the right channel to the divider
core_out_x, core_out_y = port(core, "OUT", core_at)
divider_out_x, divider_out_y = port(divider, "OUT", divider_at)
box("met2", core_right - 0.3, core_out_y - STUB / 2, width, core_out_y + STUB / 2)
for y in (core_out_y, divider_out_y):
    stack(out_x, y, "met2", "met3")
wire("met3", out_x, divider_out_y, out_x, core_out_y, WIRE)
box("met2", divider_out_x - 0.3, divider_out_y - STUB / 2, out_x, divider_out_y + STUB / 2)

# ports on the boundary, placed by function: INP and IREF left beside the pair and the bias, the
# trim bits under the DAC, and VREF, OUT and GAIN right by the divider
print("drawing the ports")
_, core_iref_y = port(core, "IREF", core_at)
box("met2", 0.0, core_iref_y - STUB / 2, core_x + core["left"] + 0.3, core_iref_y + STUB / 2)
pin("IREF", "met2", 0.0, core_iref_y - STUB / 2, PIN_LENGTH, core_iref_y + STUB / 2)

# INP rises 2.2 um on met1 before it leaves, so that its pin is 10 um from IREF's
_, core_inp_y = port(core, "INP", core_at)
inp_pin_y = snap(core_inp_y + 2.2)
box("met2", inp_jog_x, core_inp_y - STUB / 2, core_x + core["left"] + 0.3, core_inp_y + STUB / 2)
for y in (core_inp_y, inp_pin_y):
    square("via1", inp_jog_x, y, 0.15)
    square("met1", inp_jog_x, y, 0.32)
    square("met2", inp_jog_x, y, 0.4)
wire("met1", inp_jog_x, core_inp_y, inp_jog_x, inp_pin_y, WIRE)
box("met2", 0.0, inp_pin_y - STUB / 2, inp_jog_x, inp_pin_y + STUB / 2)
pin("INP", "met2", 0.0, inp_pin_y - STUB / 2, PIN_LENGTH, inp_pin_y + STUB / 2)

for bit in range(6):
    trim_x, _ = port(dac, f"TRIM{bit}", dac_at)
    box("met3", trim_x - 0.15, 0.0, trim_x + 0.15, dac_y + dac["bottom"] + 0.3)
    pin(f"TRIM{bit}", "met3", trim_x - 0.15, 0.0, trim_x + 0.15, PIN_LENGTH)

pin("OUT", "met2", width - PIN_LENGTH, core_out_y - STUB / 2, width, core_out_y + STUB / 2)
_, divider_vref_y = port(divider, "VREF", divider_at)
box("met2", divider_x + divider["right"] - 0.3, divider_vref_y - STUB / 2, width, divider_vref_y + STUB / 2)
pin("VREF", "met2", width - PIN_LENGTH, divider_vref_y - STUB / 2, width, divider_vref_y + STUB / 2)
_, divider_gain_y = port(divider, "GAIN", divider_at)
box("met3", divider_x + divider["right"] - 0.3, divider_gain_y - 0.25, width, divider_gain_y + 0.25)
pin("GAIN", "met3", width - PIN_LENGTH, divider_gain_y - 0.25, width, divider_gain_y + 0.25)

# name the blocks for the picture
drawing.mark("core", core_x + core["right"] / 2, core_y + core["top"] / 2)
drawing.mark("trim DAC", dac_x + dac["right"] / 2, dac_y + dac["top"] / 2)
drawing.mark("divider", divider_x + divider["right"] / 2, divider_y + divider["top"] / 2)

(x0, y0), (x1, y1) = drawing.cell.bounding_box()
print(f"outline {x1 - x0:.2f} um x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.1f} um^2")
if (x0, y0) != (0.0, 0.0) or abs(x1 - width) > 1e-6 or abs(y1 - height) > 1e-6:
    sys.exit(f"error: something is drawn outside the ring, outline ({x0}, {y0}) to ({x1}, {y1})")

drawing.write()
