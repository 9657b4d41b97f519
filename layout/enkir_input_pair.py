import pya

# ib source row: one 22-finger device, a dummy finger at each end, finger pairs picked by the wiring
source_pitch = 2.38
source_fingers = 22
source_height = 4.0
source_width = source_pitch * source_fingers + 0.3
centre = source_width / 2

# unit rows: two-finger units, a dummy unit at each end, the ib cascodes and m1's cascodes
pattern = "abbaabbaab"
columns = len(pattern) + 2
unit_pitch = 2.27
unit_left = round(centre - (columns * unit_pitch - 0.21) / 2, 3)
unit_sources = (0.15, 1.91)
unit_drain = 1.03
unit_gates = (0.59, 1.47)

# y plan, top down
top_tap = 5.2
cascode_bottom = -7.3
cascode_height = 4.0
well_tap = cascode_bottom - 2.2
nmos_bottom = -22.0
nmos_height = 10.0
substrate_tap = nmos_bottom - 1.78
bus_height = 0.75

# capacitors and their resistors, the main one left and the replica's mirrored right
mim = 28.9
mim_gap = 5.4
mim_bottom = -22.0
resistor_left = -4.3
resistor_bottom = -21.0
spine = 6.0
plate_link = -4.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_input_pair")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")

layers = {
    "poly": (5, 0), "contact": (6, 0), "nwell": (31, 0), "thick_oxide": (44, 0),
    "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
    "metal5": (67, 0), "top_metal1": (126, 0),
}
indexes = {name: layout.layer(*number) for name, number in layers.items()}


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(indexes[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(metal, name, x, y, half):
    box(metal + "_pin", x - half, y - half, x + half, y + half)
    for layer in (metal + "_pin", metal + "_text"):
        top.shapes(indexes[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def mirrored(x):
    return source_width - x


def via_pair(layer, x, y):
    for offset in (-0.205, 0.205):
        box(layer, x - 0.095, y + offset - 0.095, x + 0.095, y + offset + 0.095)


def via_square(layer, x, y):
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            box(layer, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def bus(y, xs, reach=None):
    low, high = min(xs) - 0.3, max(xs) + 0.3
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    box("metal2", low, y - bus_height / 2, high, y + bus_height / 2)
    for x in xs:
        box("metal1", x - 0.105, y - 0.35, x + 0.105, y + 0.35)
        via_pair("via1", x, y)
    return low, high


def source_strip(k):
    return 0.15 + source_pitch * k


def source_gate(j):
    return 1.34 + source_pitch * j


def column(index):
    return unit_left + index * unit_pitch


def unit_strips(device, offsets):
    return [column(index + 1) + offset
            for index, letter in enumerate(pattern) if letter == device
            for offset in offsets]


# wells, taps and thick oxide
place(pcell("pmosHV", w=f"{4 * source_fingers}u", l="2u", ng=str(source_fingers)), 0.0, 0.0)
place(pcell("ntap1", w=f"{source_width:.2f}u", l="1u"), 0.0, top_tap)
place(pcell("ntap1", w=f"{source_width:.2f}u", l="1u"), 0.0, well_tap)
place(pcell("ptap1", w=f"{source_width + 1.6:.2f}u", l="0.78u"), -0.8, substrate_tap)
box("nwell", -1.0, well_tap - 1.0, source_width + 1.0, top_tap + 2.0)
box("thick_oxide", -1.4, substrate_tap - 0.5, source_width + 1.4, top_tap + 2.3)
pin("metal1", "vdd", centre, top_tap + 0.5, 0.25)
pin("metal1", "vss", centre, substrate_tap + 0.39, 0.25)

# ib sources: odd strips to the top tap, drains on the sb and sbr buses
for k in range(1, source_fingers, 2):
    box("metal1", source_strip(k) - 0.13, source_height - 0.2, source_strip(k) + 0.13, top_tap + 0.2)
for k in (0, source_fingers):
    box("metal1", source_strip(k) - 0.13, well_tap + 0.3, source_strip(k) + 0.13, source_height)

# dummy fingers: gate pad contacted above the row, one plate with both strips to the tap
for j, (first, last) in ((0, (0, 1)), (source_fingers - 1, (source_fingers - 1, source_fingers))):
    x = source_gate(j)
    box("poly", x - 1.0, source_height + 0.1, x + 1.0, source_height + 0.6)
    box("contact", x - 0.08, source_height + 0.27, x + 0.08, source_height + 0.43)
    box("metal1", source_strip(first) - 0.08, source_height - 0.2, source_strip(last) + 0.08, top_tap + 0.2)

# ib source gates on vbp below the row
active = range(1, source_fingers - 1)
box("poly", source_gate(1) - 1.0, -0.76, source_gate(source_fingers - 2) + 1.0, -0.1)
for j in active:
    box("contact", source_gate(j) - 0.08, -0.51, source_gate(j) + 0.08, -0.35)
box("metal1", source_gate(1) - 0.3, -0.61, source_gate(source_fingers - 2) + 0.3, -0.25)
pin("metal1", "vbp", centre, -0.43, 0.13)

drain_side = {2 + 2 * u: letter for u, letter in enumerate(pattern)}
source_a = [source_strip(k) for k, letter in drain_side.items() if letter == "a"]
source_b = [source_strip(k) for k, letter in drain_side.items() if letter == "b"]

# sb climbs down the left end over the dummy, sbr down the right end
left_link = (0.6, 1.35)
right_link = (mirrored(1.35), mirrored(0.6))
sb_y, sbr_y = 1.0, 2.9
bus(sb_y, source_a, reach=left_link[0])
bus(sbr_y, source_b, reach=right_link[1])

# unit rows
cascode_unit = pcell("pmosHV", w="8u", l="0.5u", ng="2")
nmos_unit = pcell("nmosHV", w="20u", l="0.5u", ng="2")
for index in range(columns):
    place(cascode_unit, column(index), cascode_bottom)
    place(nmos_unit, column(index), nmos_bottom)


def gate_bar(bottom, name):
    centers = [column(index) + gate for index in range(1, columns - 1) for gate in unit_gates]
    box("poly", centers[0] - 0.25, bottom - 0.13, centers[-1] + 0.25, bottom - 0.53)
    for x in centers:
        box("contact", x - 0.08, bottom - 0.46, x + 0.08, bottom - 0.30)
    box("metal1", centers[0] - 0.13, bottom - 0.25, centers[-1] + 0.13, bottom - 0.51)
    pin("metal1", name, (centers[0] + centers[-1]) / 2, bottom - 0.38, 0.13)


def dummies(bottom, tap_reach):
    # gates on a poly bar of their own, contacted under the drain strip, so every terminal
    # reaches the tap through one metal1 plate
    for index in (0, columns - 1):
        x = column(index)
        box("poly", x + unit_gates[0] - 0.25, bottom - 0.13, x + unit_gates[1] + 0.25, bottom - 0.53)
        box("contact", x + unit_drain - 0.08, bottom - 0.46, x + unit_drain + 0.08, bottom - 0.30)
        box("metal1", x + unit_sources[0] - 0.08, bottom + 0.3, x + unit_sources[1] + 0.08, bottom - tap_reach)


gate_bar(cascode_bottom, "vbcp")
gate_bar(nmos_bottom, "vbcn")
dummies(cascode_bottom, 1.4)
dummies(nmos_bottom, 1.2)

# ib cascode sources on the links from the ib sources
bus(cascode_bottom + 1.2, unit_strips("a", unit_sources), reach=left_link[0])
bus(cascode_bottom + 2.8, unit_strips("b", unit_sources), reach=right_link[1])
box("metal2", left_link[0], cascode_bottom + 1.2 - bus_height / 2, left_link[1], sb_y + bus_height / 2)
box("metal2", right_link[0], cascode_bottom + 2.8 - bus_height / 2, right_link[1], sbr_y + bus_height / 2)

# ib cascode drains rise to cx and cinr between the p rows
cx_y, cinr_y = -2.5, -1.4
for y, device in ((cx_y, "a"), (cinr_y, "b")):
    for x in unit_strips(device, (unit_drain,)):
        box("metal1", x - 0.105, cascode_bottom + cascode_height - 0.2, x + 0.105, y + 0.35)
bus(cx_y, unit_strips("a", (unit_drain,)), reach=spine - 0.5)
bus(cinr_y, unit_strips("b", (unit_drain,)), reach=mirrored(spine) + 0.5)

# m1's cascodes: drains on cx and cinr, sources on the ii and iir ports
nmos_cx = nmos_bottom + 8.75
nmos_cinr = nmos_bottom + 6.25
bus(nmos_cx, unit_strips("a", (unit_drain,)), reach=spine - 0.5)
bus(nmos_cinr, unit_strips("b", (unit_drain,)), reach=mirrored(spine) + 0.5)
low, high = bus(nmos_bottom + 3.75, unit_strips("a", unit_sources))
pin("metal2", "ii", low + 0.375, nmos_bottom + 3.75, 0.375)
low, high = bus(nmos_bottom + 1.25, unit_strips("b", unit_sources))
pin("metal2", "iir", high - 0.375, nmos_bottom + 1.25, 0.375)

# cx and cinr spines on metal3, each with a stack up to its capacitor's top plate
for x, upper, lower, name in ((spine, cx_y, nmos_cx, "cx"), (mirrored(spine), cinr_y, nmos_cinr, "cinr")):
    box("metal3", x - 0.5, lower - 0.65, x + 0.5, upper + 0.65)
    via_square("via2", x, upper)
    via_square("via2", x, lower)
    place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1"), x, plate_link)
    pin("metal3", name, x, (plate_link + lower) / 2, 0.3)

capacitor = pcell("cmim", w=f"{mim}u", l=f"{mim}u")
resistor = pcell("rppd", w="2u", l="2u", b="0")
lower_stack = pcell("via_stack", b_layer="Metal1", t_layer="Metal5")
for side in (1, -1):
    def at(x):
        return x if side == 1 else mirrored(x)

    mim_left = at(-mim_gap - mim) if side == 1 else at(-mim_gap)
    place(capacitor, mim_left, mim_bottom)
    box("top_metal1", at(-mim_gap - 0.6), plate_link - 1.0, at(spine + 0.9), plate_link + 1.0)

    # the resistor beside its capacitor, its upper head to the bottom plate, its lower to vss
    place(resistor, at(resistor_left) if side == 1 else at(resistor_left + 2.0), resistor_bottom)
    head = at(resistor_left + 1.0)
    box("metal1", at(resistor_left + 0.02), resistor_bottom + 1.9, at(resistor_left + 1.98), resistor_bottom + 3.4)
    place(lower_stack, head, resistor_bottom + 2.8)
    box("metal5", at(-mim_gap + 0.2), resistor_bottom + 2.3, at(resistor_left + 1.5), resistor_bottom + 3.3)
    box("metal1", at(resistor_left + 0.02), substrate_tap + 0.08, at(resistor_left + 1.98), resistor_bottom - 0.1)
    box("metal1", at(resistor_left + 0.02), substrate_tap + 0.08, at(-0.3), substrate_tap + 0.68)

layout.write(output)
