# mautrim divider layout

from drawing import RING, STRIP, TRACK, Drawing, snap

UNIT_WIDTH = 1.41
UNIT_LENGTH = 42.5

drawing = Drawing("mautrim_divider")
box, square, wire, label, cuts, stack = (drawing.box, drawing.square, drawing.wire, drawing.label,
                                         drawing.cuts, drawing.stack)
finger_row, gate_contact = drawing.finger_row, drawing.gate_contact


def node(k):
    return {0: "out", 18: "t2", 19: "t1", 20: "vref"}.get(k, f"n{k}")


# unit in each place of the row, end dummies included
# R19 and R20, the two units next to VREF, take the middle places, so that a gradient along the
# row moves the ratio least. The string runs from R20 out to R10 at the left end, jumps back to
# R9 beside R20 on a track, and runs out to R1 and OUT at the right end.
order = ["dummy"] + [f"r{k}" for k in range(10, 21)] + [f"r{k}" for k in range(9, 0, -1)] + ["dummy"]

# put each shared node on the head that its neighbour up the string has it on
sides = {"r20": {"bottom": "t1", "top": "vref"}}
for k in range(19, 0, -1):
    above = sides[f"r{k + 1}"]
    shared, far = node(k), node(k - 1)
    sides[f"r{k}"] = {"bottom": shared, "top": far} if above["bottom"] == shared else {"bottom": far, "top": shared}

# switch block left of the row: tap switches, GAIN inverter and the VDD tap
print("drawing the tap switches and the GAIN inverter")
well_left, well_right = 0.0, 3.4
pfet_x, nfet_x, inverter_x = 1.3, 1.5, 1.3
t2_line, gain_line, t1_line, gain_n_line = 0.45, 1.25, 3.35, 4.15

# inverter, the pfet in the switches' well and the nfet below it on one gate
inverter_n = finger_row(inverter_x, 4.0, 0.15, 0.42, ["gain"], ["vss", "gain_n"], "n")
inverter_p = finger_row(inverter_x, 5.4, 0.15, 0.42, ["gain"], ["vdd", "gain_n"], "p")
inverter_gate = inverter_x + STRIP + 0.075
box("poly", inverter_gate - 0.075, inverter_n["top"], inverter_gate + 0.075, inverter_p["bottom"])
box("poly", inverter_gate - 0.075, inverter_n["bottom"] - 0.385, inverter_gate + 0.075, inverter_n["bottom"])
gate_contact(inverter_gate, inverter_n["bottom"] - 0.385)
output_y = (inverter_n["top"] + inverter_p["bottom"]) / 2

# transmission gates, INN on the middle strip of each row
# One finger a switch, so that the two switches of a row share the INN strip between them.
pfet_y, nfet_y = 8.0, 19.2
pfet_tracks = {"gain": pfet_y - 0.95, "gain_n": pfet_y - 1.55}
pfet_strips = {"t2": pfet_y + 1.0, "t1": pfet_y + 9.0}
nfet_strips = {"t2": nfet_y + 1.0, "t1": nfet_y + 4.0}
tg_p = finger_row(pfet_x, pfet_y, 0.35, 10.0, ["gain", "gain_n"], ["t2", "inn", "t1"], "p", lvt=True,
                  gate_tracks={"bottom": pfet_tracks}, strip_tracks=pfet_strips)
tg_n = finger_row(nfet_x, nfet_y, 0.15, 5.0, ["gain_n", "gain"], ["t2", "inn", "t1"], "n", lvt=True,
                  strip_tracks=nfet_strips)

# contact the short nfet gates above the row, pads pushed apart
nfet_contact = tg_n["top"] + 0.385
nfet_tracks = {"gain_n": tg_n["top"] + 0.95, "gain": tg_n["top"] + 1.55}
nfet_pads = {}
for k, (net, shift) in enumerate((("gain_n", -0.12), ("gain", 0.12))):
    gate = nfet_x + STRIP + k * (0.15 + STRIP) + 0.075
    pad = snap(gate + shift)
    box("poly", gate - 0.075, tg_n["top"], gate + 0.075, nfet_contact)
    gate_contact(pad, nfet_contact)
    box("met1", pad - 0.145, nfet_contact, pad + 0.145, nfet_tracks[net] + 0.16)
    square("via1", pad, nfet_tracks[net], 0.15)
    nfet_pads[net] = pad

# draw the n-well and its VDD tap along the left edge
well_bottom, well_top = 4.8, tg_p["top"] + 0.3
box("nwell", well_left, well_bottom, well_right, well_top)
bar = (well_left + 0.18, well_bottom + 0.18, well_left + 0.59, well_top - 0.18)
box("tap", *bar)
box("nsdm", bar[0] - 0.125, bar[1] - 0.125, bar[2] + 0.125, bar[3] + 0.125)
box("li", *bar)
box("met1", well_left, bar[1], bar[2], bar[3])
cuts("licon", bar[0] + 0.12, bar[1] + 0.12, bar[2] - 0.12, bar[3] - 0.12, 0.17, 0.17)
cuts("mcon", bar[0] + 0.12, bar[1] + 0.12, bar[2] - 0.12, bar[3] - 0.12, 0.17, 0.19)

# resistor row, its left ring side clear of the switch block
print("drawing the resistor row")
ring_left = 4.6
first = ring_left + 0.6 + RING + UNIT_WIDTH / 2
row = drawing.resistor_row(first, 3.09, UNIT_WIDTH, UNIT_LENGTH, len(order))
centers, heads, ring = row["centers"], row["heads"], row["ring"]
right_edge = ring[2]

# three track heights over each side's heads
middle = {side: (low + high) / 2 for side, (low, high) in heads.items()}
slots = {side: {"outer": middle[side] + sign * 0.6, "middle": middle[side], "inner": middle[side] - sign * 0.6}
         for side, sign in (("bottom", -1), ("top", 1))}

print("wiring")

# join neighbours that share a node, head to head
where = {}
for place, unit in enumerate(order):
    if unit != "dummy":
        for side, net in sides[unit].items():
            where.setdefault(net, []).append((place, side))
for net, ends in where.items():
    for (place, side), (other, other_side) in zip(ends, ends[1:]):
        if abs(place - other) == 1 and side == other_side:
            low, high = heads[side]
            box("met1", centers[min(place, other)], low, centers[max(place, other)], high)


def tap(net, slot, x_end):
    """Via from the head of net nearest x_end onto a met2 track out to x_end; returns the track."""
    place, side = min(where[net], key=lambda end: abs(centers[end[0]] - x_end))
    y = slots[side][slot]
    square("via1", centers[place], y, 0.15)
    wire("met2", centers[place], y, x_end, y, TRACK)
    return y


# run the jump of the string back to the middle
jump = [centers[place] for place, _ in where[node(9)]]
jump_y = slots[where[node(9)][0][1]]["inner"]
for x in jump:
    square("via1", x, jump_y, 0.15)
wire("met2", min(jump), jump_y, max(jump), jump_y, TRACK)

# tie the dummies' heads to the ring
for place in (0, len(order) - 1):
    box("met1", centers[place] - 0.605, ring[1], centers[place] + 0.605, heads["bottom"][1])
    box("met1", centers[place] - 0.605, heads["top"][0], centers[place] + 0.605, ring[3])

# take VREF and OUT to the right edge
vref_y = tap("vref", "outer", right_edge - 0.2)
out_y = tap("out", "inner", right_edge - 0.2)

# take the taps to their lines in the switch block
t2_y = tap("t2", "outer", t2_line)
t1_y = tap("t1", "middle", t1_line)

# join the switch block's nets on met3 lines, one a net
lines = {
    t2_line: [t2_y, pfet_strips["t2"], nfet_strips["t2"]],
    t1_line: [t1_y, pfet_strips["t1"], nfet_strips["t1"]],
    gain_line: [inverter_n["bottom"] - 0.385, pfet_tracks["gain"], nfet_tracks["gain"]],
    gain_n_line: [output_y, pfet_tracks["gain_n"], nfet_tracks["gain_n"]],
}
for x, ys in lines.items():
    for y in ys:
        stack(x, y, "met2", "met3")
    wire("met3", x, min(ys), x, max(ys), 0.5)

# run the strips and gate tracks out to their lines
for row, strips in ((tg_p, pfet_strips), (tg_n, nfet_strips)):
    wire("met2", row["strips"][0], strips["t2"], t2_line, strips["t2"], TRACK)
    wire("met2", row["strips"][2], strips["t1"], t1_line, strips["t1"], TRACK)
pfet_gates = [pfet_x + STRIP + k * (0.35 + STRIP) + 0.175 for k in range(2)]
wire("met2", pfet_gates[0], pfet_tracks["gain"], gain_line, pfet_tracks["gain"], TRACK)
wire("met2", pfet_gates[1], pfet_tracks["gain_n"], gain_n_line, pfet_tracks["gain_n"], TRACK)
wire("met2", nfet_pads["gain"], nfet_tracks["gain"], gain_line, nfet_tracks["gain"], TRACK)
wire("met2", nfet_pads["gain_n"], nfet_tracks["gain_n"], gain_n_line, nfet_tracks["gain_n"], TRACK)

# join INN's two middle strips and take INN out to the left edge
inn_x = tg_p["strips"][1]
inn_y = (tg_p["top"] + nfet_y) / 2
box("met1", inn_x - 0.13, tg_p["top"], inn_x + 0.13, nfet_y)
square("via1", inn_x, inn_y, 0.15)
wire("met2", well_left + 0.2, inn_y, inn_x, inn_y, TRACK)

# wire the inverter: output to its line, gate down to the GAIN line, sources to the supplies
output_x = inverter_n["strips"][1]
box("met1", output_x - 0.13, inverter_n["top"], output_x + 0.13, inverter_p["bottom"])
square("via1", output_x, output_y, 0.15)
wire("met2", output_x, output_y, gain_n_line, output_y, TRACK)
gate_y = inverter_n["bottom"] - 0.385
wire("met1", gain_line, gate_y, inverter_gate, gate_y, 0.29)
stack(gain_line, gate_y, "met1", "met2")
box("met1", bar[0], inverter_p["bottom"] + 0.05, inverter_p["strips"][0] + 0.13, inverter_p["top"] - 0.05)
vss_y = (inverter_n["bottom"] + inverter_n["top"]) / 2
square("via1", inverter_n["strips"][0], vss_y, 0.15)
square("via1", ring[0] + RING / 2, vss_y, 0.15)
wire("met2", inverter_n["strips"][0], vss_y, ring[0] + RING / 2, vss_y, TRACK)

# take GAIN along the bottom to the right edge
gain_y = 0.7
wire("met3", gain_line, gain_y, right_edge - 0.25, gain_y, 0.5)
wire("met3", gain_line, gain_y, gain_line, min(lines[gain_line]), 0.5)

# name the units and switches for the picture
unit_y = (heads["bottom"][1] + heads["top"][0]) / 2
for place, unit in enumerate(order):
    drawing.mark("D" if unit == "dummy" else unit[1:], centers[place], unit_y + (3 if place % 2 else -3))
drawing.mark("TG", (well_left + well_right) / 2, (tg_p["top"] + nfet_y) / 2 + 4)
drawing.mark("INV", (well_left + well_right) / 2, inverter_n["bottom"] - 1.6)

# label the ports on the edges
label("INN", "met2", well_left + 0.2, inn_y)
label("VDD", "met1", well_left + 0.2, (bar[1] + bar[3]) / 2)
label("VSS", "met1", (ring[0] + ring[2]) / 2, RING / 2)
label("VREF", "met2", right_edge - 0.2, vref_y)
label("OUT", "met2", right_edge - 0.2, out_y)
label("GAIN", "met3", right_edge - 0.25, gain_y)

(left, bottom), (right, top) = drawing.cell.bounding_box()
print(f"size {right - left:.2f} um x {top - bottom:.2f} um, area {(right - left) * (top - bottom):.1f} um^2")
drawing.write()
