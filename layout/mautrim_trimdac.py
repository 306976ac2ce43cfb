# mautrim trim DAC layout

import importlib.util
import pathlib

from drawing import RING, TRACK, Drawing, snap

# read the unit's shape from the netlist writer, so that a new unit redraws the array
GENERATOR = pathlib.Path(__file__).resolve().parent.parent / "spice" / "mautrim_trimdac.py"
spec = importlib.util.spec_from_file_location("mautrim_trimdac_netlist", GENERATOR)
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

WIDTH, LENGTH = netlist.DEVICE
BITS = netlist.BITS
STRINGS = netlist.STRINGS
STRING_LENGTH = netlist.STRING_LENGTH
END = netlist.END_DIFFUSION
GAP = netlist.GATE_GAP
DUMMIES = netlist.DUMMY_STRINGS // 2

DIFF_SPACE = 0.27
PITCH = WIDTH + DIFF_SPACE

# dummy rows above and below the array, a short column under each string column
# The band is 1 um long, about the range of the poly's optical proximity, so the end gates see an
# edge like the inner ones do. Each micron of band adds about 185 um^2 over the two rows.
DUMMY_LENGTH = 1.0
DUMMY_ROW = 2 * END + DUMMY_LENGTH

TAP = 0.41
ISLAND = 2 * DIFF_SPACE + TAP

# Keep p-tap island columns at most this far apart, inside the 30 um that two of Magic's 15 um
# LU.2 reaches cover between them.
LU_REACH = 28.0

# switch and inverter cell, one a bit, in um from the cell's corner
SWITCH_LENGTH = 0.15
STRIP = 0.29
SMALL_WIDTH = 0.42
CELL = 3.1
INVERTER_X = 1.75
TRIM_X = 2.8

# pin rectangles of the signal ports, in from the cell's edge
PIN_LENGTH = 0.5

drawing = Drawing("mautrim_trimdac")
box, square, wire, pin, cuts, stack = (drawing.box, drawing.square, drawing.wire, drawing.pin,
                                       drawing.cuts, drawing.stack)


def trailing_zeros(number):
    return (number & -number).bit_length() - 1


# order the strings
# Each pass holds one string of every unit, with bit 5 on every other slot, bit 4 on every fourth
# and so on. A pass reads the same from either end, so every bit has its centroid at the centre.
print(f"unit: {STRINGS} string(s) of {STRING_LENGTH} nfet_01v8 at {WIDTH:g}/{LENGTH:g}")
one_pass = [BITS - 1 - trailing_zeros(slot) for slot in range(1, 2 ** BITS)]
columns = []
for string in range(STRINGS):
    seen = [0] * BITS
    for bit in one_pass:
        columns.append((bit, seen[bit], string))
        seen[bit] += 1
count = len(columns)

# choose the island columns, symmetric about the centre
span = count * PITCH
islands = max(1, int(span / LU_REACH))
boundaries = set()
for index in range(1, islands + 1):
    boundary = round(index * count / (islands + 1))
    boundaries |= {boundary, count - boundary}

# place every column, dummies included
ring_left = 0.0
poly_left = ring_left + RING + 0.59
nb_x = poly_left + 0.135
first_x = nb_x + 0.085 + 0.38
column_x = []
island_x = []
x = first_x
for position in range(count + 2 * DUMMIES):
    active = position - DUMMIES
    if 0 < active < count and active in boundaries:
        island_x.append(x - DIFF_SPACE + ISLAND / 2)
        x += ISLAND - DIFF_SPACE
    column_x.append(x)
    x += PITCH
last_right = column_x[-1] + WIDTH
ring_right = last_right + 0.3 + RING
active_x = column_x[DUMMIES:DUMMIES + count]
centre = sum(left + WIDTH / 2 for left in active_x) / count

# place the dummy rows, the strings and their gates
low_row = RING + DIFF_SPACE
bottom = low_row + DUMMY_ROW + DIFF_SPACE
top = bottom + 2 * END + STRING_LENGTH * LENGTH + (STRING_LENGTH - 1) * GAP
high_row = top + DIFF_SPACE
gate_top = [top - END - position * (LENGTH + GAP) for position in range(STRING_LENGTH)]
ring_top = high_row + DUMMY_ROW + DIFF_SPACE + RING
track_y = {bit: snap(top - END - 0.7 - 0.6 * (BITS - 1 - bit)) for bit in range(BITS)}

print(f"drawing {count} strings and {2 * DUMMIES} dummies in {len(column_x)} columns, "
      f"{len(island_x)} p-tap island columns")
print(f"dummy rows: {len(column_x)} columns of {WIDTH:g}/{DUMMY_LENGTH:g} above and below, "
      f"bands {DIFF_SPACE + 2 * END:.2f} um from the end gates")

# draw the columns
for left in column_x:
    box("diff", left, bottom, left + WIDTH, top)
    for y in (bottom + 0.06, top - 0.23):
        box("licon", left + WIDTH / 2 - 0.085, y, left + WIDTH / 2 + 0.085, y + 0.17)
    box("li", left + WIDTH / 2 - 0.085, top - 0.32, left + WIDTH / 2 + 0.085, top + 0.04)

# draw the dummy rows, every terminal on VSS
# The bit line sits on each string's top, so the rows cannot share the strings' end diffusion and
# stand one diffusion space beyond it, at both ends alike.
for row in (low_row, high_row):
    for left in column_x:
        box("diff", left, row, left + WIDTH, row + DUMMY_ROW)
        for y in (row + 0.06, row + DUMMY_ROW - 0.23):
            box("licon", left + WIDTH / 2 - 0.085, y, left + WIDTH / 2 + 0.085, y + 0.17)
    band = row + END + DUMMY_LENGTH / 2
    box("poly", poly_left, row + END, last_right + 0.2, row + END + DUMMY_LENGTH)

    # tie the band to the ring's left side
    square("licon", nb_x, band, 0.17)
    box("npc", nb_x - 0.185, band - 0.185, nb_x + 0.185, band + 0.185)
    box("li", ring_left, band - 0.085, nb_x + 0.165, band + 0.085)

# draw the gates, one poly band a position, contacted to NB at the left
for gate in gate_top:
    box("poly", poly_left, gate - LENGTH, last_right + 0.2, gate)
    cuts("licon", nb_x - 0.085, gate - LENGTH + 0.1, nb_x + 0.085, gate - 0.1, 0.17, 0.17)
lowest = gate_top[-1] - LENGTH
box("npc", nb_x - 0.185, lowest, nb_x + 0.185, gate_top[0])
box("li", nb_x - 0.085, lowest + 0.02, nb_x + 0.085, gate_top[0] - 0.02)
cuts("mcon", nb_x - 0.085, lowest + 0.02, nb_x + 0.085, gate_top[0] - 0.02, 0.17, 0.19)
box("met1", nb_x - 0.13, lowest, nb_x + 0.13, gate_top[0])

# add n+ over the columns and p+ over the island strips, abutting
implant_bottom = RING + 0.125
implant_top = ring_top - RING - 0.125
edges = [column_x[0] - 0.135]
for x in island_x:
    edges += [x - ISLAND / 2 + 0.135, x + ISLAND / 2 - 0.135]
edges.append(ring_right - RING - 0.125)
for start, end in zip(edges[0::2], edges[1::2]):
    box("nsdm", start, implant_bottom, end, implant_top)
for x in island_x:
    box("psdm", x - ISLAND / 2 + 0.135, implant_bottom, x + ISLAND / 2 - 0.135, implant_top)

# draw the p-tap islands in the gaps between gates, strapped to the ring on met1
for x in island_x:
    for gate in gate_top[1:]:
        y = gate + GAP / 2
        box("tap", x - TAP / 2, y - TAP / 2, x + TAP / 2, y + TAP / 2)
        square("licon", x, y, 0.17)
        box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        square("mcon", x, y, 0.17)
    box("met1", x - 0.13, 0.0, x + 0.13, ring_top)

# surround the array with the p-tap ring
print("drawing the ring")
drawing.tap_ring(ring_left, 0.0, ring_right, ring_top, "p")

# tie the dummy rows' outer ends to the ring's bottom and top sides
box("li", column_x[0] - 0.1, 0.0, last_right + 0.1, low_row + 0.31)
box("li", column_x[0] - 0.1, high_row + DUMMY_ROW - 0.31, last_right + 0.1, ring_top)

# tie every string's bottom and the lower row's inner ends to the ring's right side
# The strip stops short of NB's contact column on the left, which reaches down to this level.
box("li", column_x[0] - 0.1, low_row + DUMMY_ROW - 0.31, ring_right, bottom + 0.31)

# tie the upper row's inner ends to both sides, and the dummy strings' tops to them
box("li", ring_left, high_row + 0.02, ring_right, high_row + 0.31)
for left in column_x[:DUMMIES] + column_x[DUMMIES + count:]:
    box("li", left + WIDTH / 2 - 0.085, top - 0.31, left + WIDTH / 2 + 0.085, high_row + 0.1)

# place the switch and inverter cells above the array's centre
print("drawing the switches and inverters")
row_y = ring_top + 1.6
gate_y = row_y - 0.385
bit_stack_y = ring_top + 0.5
x_track = row_y + 1.2
a_track = row_y + 2.1
p_y = row_y + 2.45
ntap_bottom = p_y + SMALL_WIDTH + DIFF_SPACE
ntap_top = ntap_bottom + TAP
top_edge = ntap_top + 0.18
cell_x = [centre - BITS / 2 * CELL + bit * CELL for bit in range(BITS)]


def small_strips(x, y, nets):
    """Contacts of the strips of a row of 0.15 um gates, with li over each."""
    centres = [x + STRIP / 2 + index * (STRIP + SWITCH_LENGTH) for index in range(len(nets))]
    for centre_x in centres:
        square("licon", centre_x, y + SMALL_WIDTH / 2, 0.17)
        box("li", centre_x - 0.085, y + 0.045, centre_x + 0.085, y + SMALL_WIDTH - 0.045)
    return centres


def gate_contact(x, y):
    """Poly pad with its contact and npc for a 0.15 um gate."""
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square("licon", x, y, 0.17)
    box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def strip_metal(x, y0, y1):
    square("mcon", x, row_y + SMALL_WIDTH / 2, 0.17)
    box("met1", x - 0.13, min(y0, y1), x + 0.13, max(y0, y1))


switch_right = 2 * STRIP + 2 * SWITCH_LENGTH + STRIP
legs = {}
for bit, left in enumerate(cell_x):
    # Bit 5 steers the other way round, so its left gate, the one on TRIM5, goes to A.
    left_net, right_net = ("x", "a") if bit < BITS - 1 else ("a", "x")

    # draw the switch pair, left gate on trimK below and right gate on trimK_n above
    box("diff", left, row_y, left + switch_right, row_y + SMALL_WIDTH)
    box("lvtn", left - 0.18, row_y - 0.18, left + switch_right + 0.18, row_y + SMALL_WIDTH + 0.18)
    strip_left, strip_bit, strip_right = small_strips(left, row_y, [left_net, "bit", right_net])
    gate_left = left + STRIP + SWITCH_LENGTH / 2
    gate_right = gate_left + STRIP + SWITCH_LENGTH
    box("poly", gate_left - 0.075, gate_y, gate_left + 0.075, row_y + SMALL_WIDTH + 0.13)
    gate_contact(gate_left, gate_y)
    right_y = row_y + SMALL_WIDTH + 0.385
    box("poly", gate_right - 0.075, row_y - 0.13, gate_right + 0.075, right_y)
    gate_contact(gate_right, right_y)

    # draw the inverter, its gate through both rows
    inverter = left + INVERTER_X
    inverter_right = inverter + 2 * STRIP + SWITCH_LENGTH
    box("diff", inverter, row_y, inverter_right, row_y + SMALL_WIDTH)
    box("diff", inverter, p_y, inverter_right, p_y + SMALL_WIDTH)
    box("psdm", inverter - 0.125, p_y - 0.125, inverter_right + 0.125, p_y + SMALL_WIDTH + 0.125)
    source, output = small_strips(inverter, row_y, ["vss", "out"])
    small_strips(inverter, p_y, ["vdd", "out"])
    gate_inverter = inverter + STRIP + SWITCH_LENGTH / 2
    box("poly", gate_inverter - 0.075, gate_y, gate_inverter + 0.075, p_y + SMALL_WIDTH + 0.13)
    gate_contact(gate_inverter, gate_y)

    # join trimK: both gates below the row and the pin's stack
    trim_x = left + TRIM_X
    box("li", gate_left - 0.165, gate_y - 0.085, trim_x + 0.165, gate_y + 0.085)
    stack(trim_x, gate_y, "li", "met3")

    # join trimK_n: the inverter's drains and the right gate
    box("li", output - 0.085, row_y + 0.045, output + 0.085, p_y + SMALL_WIDTH - 0.045)
    box("li", gate_right - 0.165, right_y - 0.085, output + 0.085, right_y + 0.085)

    # tie the inverter's sources to VSS below and VDD above
    strip_metal(source, row_y + SMALL_WIDTH + 0.04, ring_top - RING / 2)
    box("li", source - 0.085, p_y + 0.045, source + 0.085, ntap_bottom + 0.2)

    # take the switch's outer strips up to the X and A tracks and its middle strip down
    for strip_x, net in ((strip_left, left_net), (strip_right, right_net)):
        track = x_track if net == "x" else a_track
        strip_metal(strip_x, row_y - 0.04, track + 0.16)
        square("via1", strip_x, track, 0.15)
    strip_metal(strip_bit, row_y + SMALL_WIDTH + 0.04, bit_stack_y - 0.16)
    stack(strip_bit, bit_stack_y, "met1", "met3")
    legs[bit] = (strip_bit, trim_x)

# add one n+ implant along the row, because separate ones would be too close
box("nsdm", cell_x[0] - 0.125, row_y - 0.125, cell_x[-1] + INVERTER_X + 2 * STRIP + SWITCH_LENGTH + 0.125,
    row_y + SMALL_WIDTH + 0.125)

# draw the n-well with its tap row
well_left = cell_x[0] + INVERTER_X - 0.4
well_right = cell_x[-1] + INVERTER_X + 2 * STRIP + SWITCH_LENGTH + 0.4
box("nwell", well_left, p_y - 0.18, well_right, top_edge)
box("tap", well_left + 0.18, ntap_bottom, well_right - 0.18, ntap_top)
box("nsdm", well_left + 0.055, ntap_bottom - 0.125, well_right - 0.055, ntap_top + 0.125)
box("li", well_left + 0.18, ntap_bottom, well_right - 0.18, ntap_top)
cuts("licon", well_left + 0.3, ntap_bottom + 0.12, well_right - 0.3, ntap_top - 0.12, 0.17, 0.17)
cuts("mcon", well_left + 0.3, ntap_bottom + 0.12, well_right - 0.3, ntap_top - 0.12, 0.17, 0.19)
right_edge = ring_right + 0.125
box("met1", well_left + 0.18, ntap_bottom, right_edge, ntap_top)

print("wiring")

# run the bit lines over the top gate, each column's top down to its own
for position, left in enumerate(active_x):
    bit, unit, _ = columns[position]
    x = left + WIDTH / 2
    square("mcon", x, top - 0.145, 0.17)
    box("met1", x - 0.13, track_y[bit] - 0.16, x + 0.13, top)
    square("via1", x, track_y[bit], 0.15)
for bit in range(BITS):
    xs = [left + WIDTH / 2 for left, (column_bit, *_) in zip(active_x, columns) if column_bit == bit]
    xs.append(legs[bit][0])
    wire("met2", min(xs), track_y[bit], max(xs), track_y[bit], TRACK)

# take each bit line up to its switch, and each TRIM pin down to the bottom edge
bottom_edge = -0.125
for bit, (bit_x, trim_x) in legs.items():
    stack(bit_x, track_y[bit], "met2", "met3")
    wire("met3", bit_x, track_y[bit], bit_x, bit_stack_y, 0.3)
    box("met3", trim_x - 0.15, bottom_edge, trim_x + 0.15, gate_y)

# run X and A across the switches and up to the top edge, side by side
track_left = cell_x[0]
track_right = cell_x[-1] + switch_right
for net, y, x in (("x", x_track, centre - 0.45), ("a", a_track, centre + 0.45)):
    wire("met2", track_left, y, track_right, y, TRACK)
    stack(x, y, "met2", "met3")
    box("met3", x - 0.15, y, x + 0.15, top_edge)

# take NB out to the left edge
left_edge = ring_left - 0.125
nb_y = gate_top[0] - LENGTH / 2
square("via1", nb_x, nb_y, 0.15)
wire("met2", left_edge + 0.2, nb_y, nb_x, nb_y, TRACK)
box("met2", left_edge, nb_y - 0.2, nb_x, nb_y + 0.2)

# take the ring's left side out to the left edge for VSS
box("met1", left_edge, 0.0, ring_left + RING, ring_top)

# name the parts for the picture
drawing.mark("unit array, 126 strings", centre, (bottom + top) / 2)
drawing.mark("dummy row", centre / 2, low_row + DUMMY_ROW / 2)
drawing.mark("dummy row", centre / 2, high_row + DUMMY_ROW / 2)
drawing.mark("switches and inverters", cell_x[0] - 14, row_y + 1.2)

# label the ports over their pin rectangles on the edges
pin("X", "met3", centre - 0.6, top_edge - PIN_LENGTH, centre - 0.3, top_edge)
pin("A", "met3", centre + 0.3, top_edge - PIN_LENGTH, centre + 0.6, top_edge)
pin("NB", "met2", left_edge, nb_y - 0.2, left_edge + PIN_LENGTH, nb_y + 0.2)
pin("VSS", "met1", left_edge, 0.0, ring_left + RING, ring_top)
pin("VDD", "met1", well_right, ntap_bottom, right_edge, ntap_top)
for bit, (_, trim_x) in legs.items():
    pin(f"TRIM{bit}", "met3", trim_x - 0.15, bottom_edge, trim_x + 0.15, bottom_edge + PIN_LENGTH)

# report each bit's centroid and the outline
print(f"array centre at x = {centre:.3f} um")
for bit in range(BITS):
    xs = [left + WIDTH / 2 for left, (column_bit, *_) in zip(active_x, columns) if column_bit == bit]
    centroid = sum(xs) / len(xs)
    print(f"bit {bit}: {len(xs)} strings, centroid at x = {centroid:.3f} um, {centroid - centre:+.4f} um from the centre")
(x0, y0), (x1, y1) = drawing.cell.bounding_box()
print(f"outline {x1 - x0:.2f} um x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.1f} um^2")

drawing.write()
