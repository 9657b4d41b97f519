import pya

finger = 10.0
pitch = 2.06 + 0.21
source_strips = (0.15, 1.91)
drain_strip = 1.03
gate_centers = (0.59, 1.47)
pattern = "abbaabbaab"
columns = len(pattern) + 2
width = columns * pitch - 0.21
# outer row: a the replica's outer cascode, b the main one, c the replica's to vdd
outer_pattern = "abcbacba"
outer_columns = len(outer_pattern) + 2
outer_gate = {"a": "grin", "b": "vbco", "c": "grdd"}
inner_bottom = 0.0
tap_bottom = 11.0
outer_bottom = 12.78
bus_height = 0.75

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_replica")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")

poly = layout.layer(5, 0)
contact = layout.layer(6, 0)
metal1 = layout.layer(8, 0)
metal1_pin = layout.layer(8, 2)
metal1_text = layout.layer(8, 25)
via1 = layout.layer(19, 0)
metal2 = layout.layer(10, 0)
metal2_pin = layout.layer(10, 2)
metal2_text = layout.layer(10, 25)
thick_oxide = layout.layer(44, 0)


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(layer_pin, layer_text, name, x, y, half):
    box(layer_pin, x - half, y - half, x + half, y + half)
    for layer in (layer_pin, layer_text):
        top.shapes(layer).insert(pya.DText(name, pya.DTrans(x, y)))


def column(index):
    return index * pitch


def toward_tap(bottom):
    edge = bottom + finger if bottom < tap_bottom else bottom
    sign = 1 if bottom < tap_bottom else -1
    return lambda distance: edge + sign * distance


# devices, tap and thick oxide
unit = pcell("nmosHV", w="20u", l="0.5u", ng="2")
for index in range(columns):
    place(unit, column(index), inner_bottom)
for index in range(outer_columns):
    place(unit, column(index), outer_bottom)

place(pcell("ptap1", w=f"{width:.2f}u", l="0.78u"), 0.0, tap_bottom)
pin(metal1_pin, metal1_text, "vss", width / 2, tap_bottom + 0.39, 0.25)
box(thick_oxide, -0.6, inner_bottom - 0.8, width + 0.6, outer_bottom + finger + 0.8)


# gate bars
def gate_bar(bottom, name):
    at = toward_tap(bottom)
    centers = [column(index) + gate for index in range(1, columns - 1) for gate in gate_centers]
    box(poly, centers[0] - 0.25, at(0.13), centers[-1] + 0.25, at(0.53))
    for x in centers:
        box(contact, x - 0.08, at(0.30), x + 0.08, at(0.46))
    box(metal1, centers[0] - 0.13, at(0.25), centers[-1] + 0.13, at(0.51))
    pin(metal1_pin, metal1_text, name, (centers[0] + centers[-1]) / 2, at(0.38), 0.13)


gate_bar(inner_bottom, "vbcn")


# outer gates, split three ways: a poly bar and contact over each unit on the far side of
# the tap, a metal1 riser to its net's metal2 line above the row
outer_top = outer_bottom + finger
gate_line = {"grin": outer_top + 1.2, "vbco": outer_top + 2.2, "grdd": outer_top + 3.2}
for index, letter in enumerate(outer_pattern, 1):
    x = column(index)
    net = outer_gate[letter]
    box(poly, x + gate_centers[0] - 0.25, outer_top + 0.13, x + gate_centers[1] + 0.25, outer_top + 0.53)
    box(contact, x + drain_strip - 0.08, outer_top + 0.30, x + drain_strip + 0.08, outer_top + 0.46)
    box(metal1, x + drain_strip - 0.13, outer_top + 0.25, x + drain_strip + 0.13, gate_line[net] + 0.35)
    for offset in (-0.205, 0.205):
        box(via1, x + drain_strip - 0.095, gate_line[net] + offset - 0.095,
            x + drain_strip + 0.095, gate_line[net] + offset + 0.095)
line_left, line_right = column(1), column(outer_columns - 1)
for net, y in gate_line.items():
    box(metal2, line_left, y - 0.35, line_right, y + 0.35)
    pin(metal2_pin, metal2_text, net, line_left + 0.35, y, 0.3)


# dummies to the tap
# the dummy's gates join on a poly bar of their own, contacted under its drain strip, so
# gate, drain and sources reach the tap through one metal1 plate
for bottom, count in ((inner_bottom, columns), (outer_bottom, outer_columns)):
    at = toward_tap(bottom)
    for index in (0, count - 1):
        x = column(index)
        box(poly, x + gate_centers[0] - 0.25, at(0.13), x + gate_centers[1] + 0.25, at(0.53))
        box(contact, x + drain_strip - 0.08, at(0.30), x + drain_strip + 0.08, at(0.46))
        box(metal1, x + source_strips[0] - 0.08, at(0.0), x + source_strips[1] + 0.08, at(1.2))


# metal2 buses
def strips(device, offsets, order=pattern):
    return [column(index + 1) + offset
            for index, letter in enumerate(order) if letter in device
            for offset in offsets]


def bus(y, xs, reach=None):
    low, high = min(xs) - 0.3, max(xs) + 0.3
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    box(metal2, low, y - bus_height / 2, high, y + bus_height / 2)
    for x in xs:
        box(metal1, x - 0.105, y - 0.35, x + 0.105, y + 0.35)
        for offset in (-0.205, 0.205):
            box(via1, x - 0.095, y + offset - 0.095, x + 0.095, y + offset + 0.095)
    return low, high


drains = (drain_strip,)
inner_out_a = inner_bottom + 8.75
inner_main_a = inner_bottom + 6.25
inner_io = inner_bottom + 3.75
inner_main_io = inner_bottom + 1.25
outer_out_a = outer_bottom + 1.0
outer_main_a = outer_bottom + 3.0
outer_vdd = outer_bottom + 5.0
outer_main_out = outer_bottom + 7.0
outer_out = outer_bottom + 9.0

# out_a and main_a climb between the rows over the dummies
left_link = column(0) + 0.6
right_link = column(columns - 1) + 1.35
bus(inner_out_a, strips("a", drains), reach=left_link)
bus(outer_out_a, strips("ac", source_strips, outer_pattern), reach=left_link)
bus(inner_main_a, strips("b", drains), reach=right_link)
bus(outer_main_a, strips("b", source_strips, outer_pattern), reach=right_link)
box(metal2, left_link, inner_out_a, left_link + bus_height, outer_out_a)
box(metal2, right_link - bus_height, inner_main_a, right_link, outer_main_a)

low, high = bus(inner_io, strips("a", source_strips))
pin(metal2_pin, metal2_text, "io", low + 0.375, inner_io, 0.375)
low, high = bus(inner_main_io, strips("b", source_strips))
pin(metal2_pin, metal2_text, "main_io", high - 0.375, inner_main_io, 0.375)
low, high = bus(outer_vdd, strips("c", drains, outer_pattern))
pin(metal2_pin, metal2_text, "vdd", high - 0.375, outer_vdd, 0.375)
low, high = bus(outer_main_out, strips("b", drains, outer_pattern))
pin(metal2_pin, metal2_text, "main_out", high - 0.375, outer_main_out, 0.375)
low, high = bus(outer_out, strips("a", drains, outer_pattern))
pin(metal2_pin, metal2_text, "out", low + 0.375, outer_out, 0.375)

layout.write(output)
