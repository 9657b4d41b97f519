import pya

finger = 10.0
mirror_finger = 7.0
mirror_length = 0.7
mirror_pitch = mirror_length + 0.38
cascode_pitch = 0.88
pattern = "abbaabbaabba"
mirror_fingers = 2 * len(pattern) + 4
cascode_top = -4.6
cascode_bottom = cascode_top - finger
cascode_shift = 2 * mirror_pitch

bus_bottom = {"a": -1.8, "b": -3.6}
drain_bus = {"a": (-8.1, -6.6), "b": (-12.6, -11.1), "c": (-10.1, -9.35)}
drain_net = {"a": "din", "b": "dout", "c": "dsn"}
gate_net = {"a": "vbm", "b": "gout", "c": "gsn"}
gate_line = {"a": -15.8, "b": -16.8, "c": -17.8}
sense_fingers = 12
vdd_bus = (3.8, 6.5)
jumper = (-2.6, -2.0)
top_tap = mirror_finger + 1.4
bottom_tap = -20.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_mirror")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")

activ = layout.layer(1, 0)
poly = layout.layer(5, 0)
contact = layout.layer(6, 0)
metal1 = layout.layer(8, 0)
metal1_pin = layout.layer(8, 2)
metal1_text = layout.layer(8, 25)
via1 = layout.layer(19, 0)
metal2 = layout.layer(10, 0)
metal2_pin = layout.layer(10, 2)
metal2_text = layout.layer(10, 25)
via2 = layout.layer(29, 0)
metal3 = layout.layer(30, 0)
psd = layout.layer(14, 0)
nwell = layout.layer(31, 0)
thick_oxide = layout.layer(44, 0)


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(layer, x, y1, y2):
    count = int((y2 - y1 - 0.19) / 0.41 + 1e-6) + 1
    start = (y1 + y2) / 2 - (count - 1) * 0.41 / 2
    for i in range(count):
        square(layer, x, start + i * 0.41, 0.19)


def strip_to_bus(x, y1, y2, bus):
    box(metal1, x - 0.13, y1, x + 0.13, y2)
    vias(via1, x, bus[0] + 0.1, bus[1] - 0.1)


def pin(layer_pin, layer_text, name, x, y, half):
    box(layer_pin, x - half, y - half, x + half, y + half)
    for layer in (layer_pin, layer_text):
        top.shapes(layer).insert(pya.DText(name, pya.DTrans(x, y)))


def gate_bar(x1, x2, edge, sign, centers):
    box(poly, x1, edge + sign * 0.1, x2, edge + sign * 0.76)
    for x in centers:
        square(contact, x, edge + sign * 0.43, 0.16)


def mirror_strip(k):
    return 0.15 + mirror_pitch * k


def mirror_gate(j):
    return 0.34 + mirror_length / 2 + mirror_pitch * j


# mirror row: one 28-finger device, a dummy pair at each end; the wiring picks the
# side that each finger pair serves
place(pcell("pmosHV", w=f"{mirror_fingers * mirror_finger:g}u", l=f"{mirror_length:g}u", ng=str(mirror_fingers)), 0.0, 0.0)
mirror_width = 0.3 + mirror_pitch * mirror_fingers

# cascode row: a group for each run of one side under its mirror units, moved one unit
# right so that every source riser clears the mirror drain risers by at least 0.44 um
groups = []
for u, side in enumerate(pattern):
    if groups and groups[-1][0] == side:
        groups[-1][1].append(u)
    else:
        groups.append((side, [u]))

cascodes = []
for side, units in groups:
    fingers = 2 * len(units)
    centre = sum(mirror_strip(3 + 2 * u) for u in units) / len(units) + cascode_shift
    left = round(centre - (0.3 + cascode_pitch * fingers) / 2, 2)
    place(pcell("pmosHV", w=f"{fingers * 10}u", l="0.5u", ng=str(fingers)), left, cascode_bottom)
    cascodes.append((side, left, fingers))

dummy = pcell("pmosHV", w="20u", l="0.5u", ng="2")
dummies = [round(cascodes[0][1] - 0.3 - 2.06, 2),
           round(cascodes[-1][1] + 0.3 + cascode_pitch * cascodes[-1][2] + 0.3, 2)]
for left in dummies:
    place(dummy, left, cascode_bottom)

# the sense side's cascode beyond the right dummy; it needs no match
sense_left = round(dummies[1] + 2.06 + 0.8, 2)
place(pcell("pmosHV", w=f"{sense_fingers * 10}u", l="0.5u", ng=str(sense_fingers)), sense_left, cascode_bottom)
cascodes.append(("c", sense_left, sense_fingers))
source_side = {"a": "a", "b": "b", "c": "b"}

# wells, implant and thick oxide over both rows and the ties
right = sense_left + 0.3 + cascode_pitch * sense_fingers
place(pcell("ntap1", w=f"{right:.2f}u", l="1u"), 0.0, top_tap)
place(pcell("ntap1", w=f"{right:.2f}u", l="1u"), 0.0, bottom_tap)
box(psd, -0.18, -0.4, mirror_width + 0.18, mirror_finger + 0.4)
box(psd, dummies[0] - 0.18, cascode_bottom - 0.4, right + 0.18, cascode_top + 0.4)
box(thick_oxide, -0.6, bottom_tap - 0.6, right + 0.6, top_tap + 1.6)
box(nwell, -1.0, bottom_tap - 1.0, right + 1.0, top_tap + 2.0)

# mirror gates to din along the top, dummy gates to vdd below their middle strip
active = range(2, mirror_fingers - 2)
gate_bar(mirror_gate(2) - 0.5, mirror_gate(mirror_fingers - 3) + 0.5, mirror_finger, 1,
         [mirror_gate(j) for j in active])
box(metal1, mirror_gate(2) - 0.3, mirror_finger + 0.25, mirror_gate(mirror_fingers - 3) + 0.3, mirror_finger + 0.61)
for j in (0, mirror_fingers - 2):
    gate_bar(mirror_gate(j) - 0.5, mirror_gate(j + 1) + 0.5, 0.0, -1, [mirror_strip(j + 1)])

# mirror sources on the vdd bus, drains down to sa and sb
box(metal2, 0.0, vdd_bus[0], mirror_width, vdd_bus[1])
pin(metal2_pin, metal2_text, "vdd", mirror_width / 2, sum(vdd_bus) / 2, 0.5)
drain_sides = {3 + 2 * u: side for u, side in enumerate(pattern)}
for k in range(mirror_fingers + 1):
    if k in drain_sides:
        bottom = bus_bottom[drain_sides[k]]
        strip_to_bus(mirror_strip(k), bottom, 0.0, (bottom, bottom + 0.8))
    else:
        strip_to_bus(mirror_strip(k), vdd_bus[0] + 0.1, vdd_bus[1] - 0.1, vdd_bus)

# dummy strips carry vdd to both ties, and across the gap on the left; on the right the
# last cascode source riser leaves no room for a jumper
for k in (0, 1):
    box(metal1, mirror_strip(k) - 0.13, jumper[0], mirror_strip(k) + 0.13, top_tap + 0.5)
for k in (mirror_fingers - 1, mirror_fingers):
    box(metal1, mirror_strip(k) - 0.13, -0.7, mirror_strip(k) + 0.13, top_tap + 0.5)
for left in dummies:
    strips = [left + 0.15 + cascode_pitch * k for k in range(3)]
    for x in strips:
        box(metal1, x - 0.13, bottom_tap + 0.5, x + 0.13, jumper[1])
    gate_bar(left + 0.34, left + 1.72, cascode_top, 1, [strips[1]])
xs = [mirror_strip(0), mirror_strip(1), dummies[0] + 0.15, dummies[0] + 1.91]
box(metal1, min(xs) - 0.13, jumper[0], max(xs) + 0.13, jumper[1])

# sa and sb buses in the gap, cascode sources up to them
for side in "ab":
    xs = [mirror_strip(k) for k, s in drain_sides.items() if s == side]
    xs += [left + 0.15 + cascode_pitch * k for s, left, n in cascodes if source_side[s] == side
           for k in range(0, n + 1, 2)]
    box(metal2, min(xs) - 0.13, bus_bottom[side], max(xs) + 0.13, bus_bottom[side] + 0.8)
for side, left, fingers in cascodes:
    bottom = bus_bottom[source_side[side]]
    for k in range(0, fingers + 1, 2):
        strip_to_bus(left + 0.15 + cascode_pitch * k, cascode_top, bottom + 0.8, (bottom, bottom + 0.8))

# cascode drains on the din, dout and dsn buses
for side in "abc":
    low, high = drain_bus[side]
    groups_of_side = [(left, n) for s, left, n in cascodes if s == side]
    for left, n in groups_of_side:
        for k in range(1, n, 2):
            strip_to_bus(left + 0.15 + cascode_pitch * k, low, high, drain_bus[side])
    if side == "c":
        first, last = groups_of_side[0][0], groups_of_side[-1][0] + 0.3 + cascode_pitch * groups_of_side[-1][1]
    else:
        first = cascodes[0][1]
        last = max(left + 0.3 + cascode_pitch * n for s, left, n in cascodes if s != "c")
    box(metal2, first, low, last, high)
    pin(metal2_pin, metal2_text, drain_net[side], (first + last) / 2, (low + high) / 2, 0.3)

# cascode gates along the bottom, a bar for each group and a metal1 riser down to its net's
# metal2 line: vbm for the input side, gout and gsn for the two outputs
line_span = {}
for side, left, n in cascodes:
    centres = [left + 0.59 + cascode_pitch * j for j in range(n)]
    gate_bar(centres[0] - 0.25, centres[-1] + 0.25, cascode_bottom, -1, centres)
    box(metal1, centres[0] - 0.3, cascode_bottom - 0.61, centres[-1] + 0.3, cascode_bottom - 0.25)
    x = round((centres[0] + centres[-1]) / 2, 3)
    y = gate_line[side]
    box(metal1, x - 0.13, y - 0.35, x + 0.13, cascode_bottom - 0.25)
    for offset in (-0.205, 0.205):
        square(via1, x, y + offset, 0.19)
    low, high = line_span.get(side, (x, x))
    line_span[side] = (min(low, x), max(high, x))
for side, (low, high) in line_span.items():
    y = gate_line[side]
    box(metal2, low - 0.4, y - 0.35, high + 0.4, y + 0.35)
    pin(metal2_pin, metal2_text, gate_net[side], low, y, 0.3)

# din riser from the cascode drains to the mirror gate bar
riser = cascodes[0][1] + 0.15 + cascode_pitch + 0.45
box(metal3, riser - 0.3, drain_bus["a"][0], riser + 0.3, mirror_finger + 0.71)
vias(via2, riser + 0.1, drain_bus["a"][0] + 0.1, drain_bus["a"][1] - 0.1)
box(metal2, riser - 0.45, mirror_finger + 0.15, riser + 0.3, mirror_finger + 0.71)
square(via2, riser + 0.1, mirror_finger + 0.43, 0.19)
square(via1, riser - 0.25, mirror_finger + 0.43, 0.19)

layout.write(output)
