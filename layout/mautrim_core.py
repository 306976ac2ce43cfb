# mautrim core layout

from drawing import RING, STRIP, TRACK, Drawing, channel

# M6 size, an even finger count
# Past about 20 fingers, keep the finger at 24 um or less, because the middle of the row is
# then more than 15 um from every side of the n-tap ring (Magic's LU.3).
M6_FINGERS = 32
M6_FINGER_WIDTH = 22.0
M6_LENGTH = 1.5

# mirror drains by finger pair, M3 on x and M4 on a
# The order is a common centroid in which each device takes one end of the row, so that the
# well edge and the diffusion's length move M3 and M4 alike.
MIRROR_ORDER = ["x", "a", "a", "x", "a", "x", "x", "a"]
MIRROR_FINGER_WIDTH = 7.625

drawing = Drawing("mautrim_core")
box, square, wire, label, cuts, stack = (drawing.box, drawing.square, drawing.wire, drawing.label,
                                         drawing.cuts, drawing.stack)
finger_row, tap_ring, resistor, mim = drawing.finger_row, drawing.tap_ring, drawing.resistor, drawing.mim


# NB family: M7a-e, M5a, M0, M5b, M7f-j, one row of equal units with VSS dummies
print("drawing the bias, tail and sink row")
units = ["out"] * 5 + ["tail", "iref", "tail"] + ["out"] * 5
nb_gates, nb_strips = ["vss"], ["vss", "vss"]
for drain in units:
    gate = "iref" if drain == "iref" else "nb"
    nb_gates += [gate, gate]
    nb_strips += [drain, "vss"]
nb_gates.append("vss")
nb_strips.append("vss")

nb_y = 1.2
nb_channel = channel(nb_y + 4.0, 1, 2)
nb_tracks = {"vss": nb_y + 0.7, "out": nb_y + 2.0, "tail": nb_y + 3.3}
nb = finger_row(1.2, nb_y, 2.0, 4.0, nb_gates, nb_strips, "n",
                gate_tracks={"top": {"nb": nb_channel[0], "iref": nb_channel[1]}},
                strip_tracks=nb_tracks)
nb_ring = (0.0, 0.0, nb["right"] + 1.2, nb_channel[1] + 0.56 + RING)
tap_ring(*nb_ring, "p")
center = nb["strips"][len(nb_strips) // 2]

# input pair: ABBA over BAAB, centred on M0
# The dummies share the tail diffusion, so gate, source and drain all go to the tail and
# netgen drops them as shorted devices.
print("drawing the input pair")
pair_length, pair_width = 3.0, 5.75
upper_gates = ["tail", "inn", "inn", "inp", "inp", "inp", "inp", "inn", "inn", "tail"]
lower_gates = ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"]


def pair_strips(gates):
    strips = ["tail", "tail"]
    for k in range(1, len(gates) - 1, 2):
        strips += ["x" if gates[k] == "inn" else "a", "tail"]
    return strips + ["tail"]


pair_x = center - (len(upper_gates) * pair_length + (len(upper_gates) + 1) * STRIP) / 2
pair_bottom = nb_ring[3] - RING
lower_y = pair_bottom + RING + 0.8
upper_y = lower_y + pair_width + 2.5
pair_channel = {"inp": lower_y + pair_width + 0.95, "inn": lower_y + pair_width + 1.55}
lower_tracks = {"x": lower_y + 1.2, "a": lower_y + pair_width / 2, "tail": lower_y + pair_width - 1.2}
upper_tracks = {"tail": upper_y + 1.2, "x": upper_y + pair_width / 2, "a": upper_y + pair_width - 1.2}

# Gate contacts sit off centre, to opposite sides in the two rows, so that the stubs of
# facing gates pass each other on the way to the shared INP and INN tracks.
lower = finger_row(pair_x, lower_y, pair_length, pair_width, lower_gates, pair_strips(lower_gates), "n",
                   lvt=True, gate_tracks={"top": pair_channel}, strip_tracks=lower_tracks, offset=0.7)
upper = finger_row(pair_x, upper_y, pair_length, pair_width, upper_gates, pair_strips(upper_gates), "n",
                   lvt=True, gate_tracks={"bottom": pair_channel}, strip_tracks=upper_tracks, offset=-0.7)
pair_ring = (pair_x - 1.0 - RING, pair_bottom, upper["right"] + 1.0 + RING, upper["top"] + 0.8 + RING)
tap_ring(*pair_ring, "p", shared_bottom=True)
a_line = pair_ring[2] + 1.0

# mirror: MIRROR_ORDER with VDD dummies, in its own well
print("drawing the mirror")
mirror_length, mirror_width = 1.5, MIRROR_FINGER_WIDTH
mirror_gates = ["vdd"] + ["x"] * (2 * len(MIRROR_ORDER)) + ["vdd"]
mirror_strips = ["vdd", "vdd"]
for drain in MIRROR_ORDER:
    mirror_strips += [drain, "vdd"]
mirror_strips.append("vdd")
mirror_x = center - (len(mirror_gates) * mirror_length + len(mirror_strips) * STRIP) / 2
mirror_bottom = pair_ring[3] + 1.5
mirror_y = mirror_bottom + RING + 2.8
mirror_channel = channel(mirror_y, -1, 2)
mirror_vdd = mirror_y + mirror_width / 2
mirror = finger_row(mirror_x, mirror_y, mirror_length, mirror_width, mirror_gates, mirror_strips, "p",
                    lvt=True, gate_tracks={"bottom": {"x": mirror_channel[0], "a": mirror_channel[1]}},
                    strip_tracks={"vdd": mirror_vdd})
# The mirror's ring reaches up to the top edge, which must clear Cc by room for the A route
# and the VDD rail above it.
cc_size = 36.0
cc_y = nb_ring[3] + 1.5
top_edge = max(mirror["top"] + 0.8 + RING, cc_y + cc_size + 3.7)
mirror_ring = (mirror_x - 1.0 - RING, mirror_bottom, mirror["right"] + 1.0 + RING, top_edge)
tap_ring(*mirror_ring, "n")

# Rz and Cc right of the first stage
print("drawing Rz and Cc")
rz_x = a_line + 2.3
rz_length = 9.0
cc_x = rz_x + 3.8
rz = resistor(rz_x, cc_y + cc_size - rz_length - 3.5, 1.41, rz_length)
mim(cc_x, cc_y, cc_size)

# M6 right of Cc, gate contacted above and below the row
print(f"drawing M6 with {M6_FINGERS} fingers of {M6_FINGER_WIDTH} um")
m6_gates = ["vdd"] + ["a"] * M6_FINGERS + ["vdd"]
m6_strips = ["vdd", "vdd"] + ["out", "vdd"] * (M6_FINGERS // 2) + ["vdd"]
m6_x = cc_x + cc_size + 5.5
m6_y = top_edge - RING - 2.51 - M6_FINGER_WIDTH
m6_top_channel = channel(m6_y + M6_FINGER_WIDTH, 1, 1)[0]
m6_bottom_channel = channel(m6_y, -1, 1)[0]
m6_out = m6_y + M6_FINGER_WIDTH / 3
m6_vdd = m6_y + 2 * M6_FINGER_WIDTH / 3
m6 = finger_row(m6_x, m6_y, M6_LENGTH, M6_FINGER_WIDTH, m6_gates, m6_strips, "p", lvt=True,
                gate_tracks={"top": {"a": m6_top_channel}, "bottom": {"a": m6_bottom_channel}},
                strip_tracks={"out": m6_out, "vdd": m6_vdd})
m6_ring = (m6_x - 1.0 - RING, m6_bottom_channel - 0.96 - RING, m6["right"] + 1.0 + RING, top_edge)
tap_ring(*m6_ring, "n")

# xr0 left of the pair, standing on the NB row's ring
print("drawing the bias filter resistor")
r0_x = 1.6
r0_bottom = nb_ring[3] - RING
r0 = resistor(r0_x, r0_bottom + 0.6 + RING + 2.08, 0.69, 20.0, shared_bottom=True)

print("wiring")

# tie the NB row's sources to its ring
wire("met2", nb_ring[0] + RING / 2, nb_tracks["vss"], nb_ring[2] - RING / 2, nb_tracks["vss"], TRACK)
for x in (nb_ring[0] + RING / 2, nb_ring[2] - RING / 2):
    square("via1", x, nb_tracks["vss"], 0.15)

# run the NB row's tracks, NB and IREF out to the left edge
out_line = nb_ring[2] + 1.0
wire("met2", nb["left"], nb_tracks["out"], out_line, nb_tracks["out"], TRACK)
tail_drains = [nb["strips"][2 + 2 * k] for k, drain in enumerate(units) if drain == "tail"]
wire("met2", tail_drains[0], nb_tracks["tail"], tail_drains[-1], nb_tracks["tail"], TRACK)
wire("met2", 0.0, nb_channel[0], nb["right"], nb_channel[0], TRACK)
wire("met2", 0.0, nb_channel[1], center + 3.0, nb_channel[1], TRACK)

# take the sink drains up into the Cc bottom plate
stack(out_line, nb_tracks["out"], "met2", "met3")
wire("met3", out_line, nb_tracks["out"], out_line, cc_y + 1.0, 0.5)

# join the pair's tail tracks to M5a and M5b
tail_x = center + (pair_length + STRIP) / 2
for y in (nb_tracks["tail"], lower_tracks["tail"], upper_tracks["tail"]):
    stack(tail_x, y, "met2", "met3")
wire("met3", tail_x, nb_tracks["tail"], tail_x, upper_tracks["tail"], 0.5)

# run the pair's drain tracks across both rows
for tracks in (lower_tracks, upper_tracks):
    for net in ("tail", "x", "a"):
        wire("met2", pair_x, tracks[net], upper["right"], tracks[net], TRACK)
wire("met2", mirror["left"], mirror_channel[0], mirror["right"], mirror_channel[0], TRACK)
wire("met2", mirror["left"], mirror_channel[1], a_line, mirror_channel[1], TRACK)

# take X and A down to the bottom edge as a pair of equal risers
# The risers stand over the gate left of the pair's middle strip, clear of the tail riser on the
# right, so that the rows below and above cross both alike.
riser_middle = center - (pair_length + STRIP) / 2
riser = {"x": riser_middle - 0.6, "a": riser_middle + 0.6}
for net, y in zip(("x", "a"), mirror_channel):
    for tracks in (lower_tracks, upper_tracks):
        stack(riser[net], tracks[net], "met2", "met3")
    stack(riser[net], y, "met2", "met3")
    box("met3", riser[net] - 0.25, 0.0, riser[net] + 0.25, y + 0.25)

# run INP and INN out to the left edge
for y in pair_channel.values():
    wire("met2", 0.0, y, upper["right"], y, TRACK)

# tie the mirror's sources to its ring
wire("met2", mirror_ring[0] + RING / 2, mirror_vdd, mirror_ring[2] - RING / 2, mirror_vdd, TRACK)
for x in (mirror_ring[0] + RING / 2, mirror_ring[2] - RING / 2):
    square("via1", x, mirror_vdd, 0.15)

# carry A over Cc to M6 and into Rz
a_route = max(cc_y + cc_size + 1.5, m6_top_channel)
a_left = m6_ring[0] - 1.0
a_right = m6_ring[2] + 1.0
wire("met2", a_line, a_route, a_left, a_route, TRACK)
stack(a_line, mirror_channel[1], "met2", "met3")
stack(a_line, a_route, "met2", "met3")
wire("met3", a_line, mirror_channel[1], a_line, a_route, 0.5)
stack(rz_x, rz["ends"][1], "met1", "met2")
wire("met2", rz_x, rz["ends"][1], rz_x, a_route, TRACK)

# feed M6's gate tracks from both ends
for y in {m6_top_channel, m6_bottom_channel, a_route}:
    stack(a_left, y, "met2", "met3")
for y in (m6_top_channel, m6_bottom_channel):
    wire("met2", a_left, y, a_right, y, TRACK)
    stack(a_right, y, "met2", "met3")
wire("met3", a_left, m6_bottom_channel, a_left, max(m6_top_channel, a_route), 0.5)
wire("met3", a_right, m6_bottom_channel, a_right, m6_top_channel, 0.5)

# take M6's drains to a tab on the Cc plate and out to the right edge
tab_x = cc_x + cc_size + 1.2
right_edge = a_right + 1.5
box("met3", cc_x + cc_size, m6_out - 0.5, tab_x + 0.3, m6_out + 0.5)
wire("met2", tab_x, m6_out, right_edge, m6_out, TRACK)
stack(tab_x, m6_out, "met2", "met3")

# tie M6's sources to its ring
wire("met2", m6_ring[0] + RING / 2, m6_vdd, m6_ring[2] - RING / 2, m6_vdd, TRACK)
for x in (m6_ring[0] + RING / 2, m6_ring[2] - RING / 2):
    square("via1", x, m6_vdd, 0.15)

# join Rz to the Cc top plate
stack(rz_x, rz["ends"][0], "met1", "met4")
wire("met4", rz_x, rz["ends"][0], cc_x + 1.0, rz["ends"][0], 0.5)

# join xr0 to IREF below and NB above
stack(r0_x, nb_channel[1], "met2", "met3")
stack(r0_x, r0["ends"][0], "met1", "met3")
wire("met3", r0_x, nb_channel[1], r0_x, r0["ends"][0], 0.5)
nb_line = r0["ring"][2] + 0.8
stack(r0_x, r0["ends"][1], "met1", "met2")
wire("met2", r0_x, r0["ends"][1], nb_line, r0["ends"][1], TRACK)
stack(nb_line, r0["ends"][1], "met2", "met3")
stack(nb_line, nb_channel[0], "met2", "met3")
wire("met3", nb_line, nb_channel[0], nb_line, r0["ends"][1], 0.5)

# run the VDD rail over both well rings, and tie Rz's ring to the NB row's
rail = top_edge - RING / 2
wire("met2", mirror_ring[0], rail, m6_ring[2], rail, TRACK)
for x0, x1 in ((mirror_ring[0], mirror_ring[2]), (m6_ring[0], m6_ring[2])):
    cuts("via1", x0 + 0.3, rail - 0.1, x1 - 0.3, rail + 0.1, 0.15, 0.5)
box("met1", rz["ring"][0], nb_ring[3] - RING, rz["ring"][0] + RING, rz["ring"][1] + RING)

# name the devices for the picture
nb_middle = (nb["bottom"] + nb["top"]) / 2
drawing.mark("M7", (nb["left"] + center) / 2 - 4, nb_middle)
drawing.mark("M5a M0 M5b", center, nb_middle)
drawing.mark("M7", (nb["right"] + center) / 2 + 4, nb_middle)
drawing.mark("M1 M2 pair", center, (lower["top"] + upper["bottom"]) / 2)
drawing.mark("M3 M4 mirror", center, (mirror["bottom"] + mirror["top"]) / 2)
drawing.mark("Rz", rz_x, cc_y + cc_size - rz_length / 2 - 3.5)
drawing.mark("Cc", cc_x + cc_size / 2, cc_y + cc_size / 2)
drawing.mark("M6", (m6["left"] + m6["right"]) / 2, (m6["bottom"] + m6["top"]) / 2)
drawing.mark("R0", r0_x, r0_bottom + 14)

# label the ports on the edges
label("VSS", "met1", nb_ring[0] + 2.0, RING / 2)
label("VDD", "met2", mirror_ring[0] + 1.0, rail)
label("INP", "met2", 0.2, pair_channel["inp"])
label("INN", "met2", 0.2, pair_channel["inn"])
label("NB", "met2", 0.2, nb_channel[0])
label("IREF", "met2", 0.2, nb_channel[1])
label("X", "met3", riser["x"], 0.25)
label("A", "met3", riser["a"], 0.25)
label("OUT", "met2", right_edge - 0.2, m6_out)

drawing.write()
