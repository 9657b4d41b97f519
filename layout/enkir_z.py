import pya

width = 2.0
length = 19.075
pitch = 3.0
head_low = (-0.43, -0.13)
head_high = (length + 0.13, length + 0.43)
join = 0.9
tap_low = -3.0
tap_high = length + 2.22
tap_height = 0.78
ring_gap = 1.2

# left to right; a dummy at each end, its both heads on vss
ORDER = ["dummy", "s1", "s2", "s3", "s4", "dummy"]
# bottom and top net of each segment in series from in to cin
ENDS = {"s1": ("in", "n1"), "s2": ("n2", "n1"), "s3": ("n2", "n3"), "s4": ("cin", "n3"), "dummy": ("vss", "vss")}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_z")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")

metal1 = layout.layer(8, 0)
metal1_pin = layout.layer(8, 2)
metal1_text = layout.layer(8, 25)


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(name, x, y, half):
    box(metal1_pin, x - half, y - half, x + half, y + half)
    for layer in (metal1_pin, metal1_text):
        top.shapes(layer).insert(pya.DText(name, pya.DTrans(x, y)))


# segments and dummies, one size
segment = pcell("rppd", w=f"{width}u", l=f"{length}u", b="0")
lefts = [index * pitch for index in range(len(ORDER))]
for x in lefts:
    place(segment, x, 0.0)

# substrate tie ring, its sides joining the ties below and above the row in metal1
right = lefts[-1] + width
ring = (-ring_gap - tap_height, right + ring_gap)
span = ring[1] + tap_height - ring[0]
place(pcell("ptap1", w=f"{span:.2f}u", l=f"{tap_height}u"), ring[0], tap_low)
place(pcell("ptap1", w=f"{span:.2f}u", l=f"{tap_height}u"), ring[0], tap_high)
side = tap_high - tap_low - tap_height
for x in ring:
    place(pcell("ptap1", w=f"{tap_height}u", l=f"{side:.3f}u"), x, tap_low + tap_height)
    box(metal1, x + 0.09, tap_low + 0.09, x + tap_height - 0.09, tap_high + tap_height - 0.09)
tap_low_metal = (tap_low + 0.09, tap_low + 0.69)
tap_high_metal = (tap_high + 0.09, tap_high + 0.69)
pin("vss", right / 2, sum(tap_low_metal) / 2, 0.25)

# series joins on metal1 beyond the heads
for name, side, head, sign in (("n1", 1, head_high, 1), ("n2", 0, head_low, -1), ("n3", 1, head_high, 1)):
    xs = [x for segment_name, x in zip(ORDER, lefts) if ENDS[segment_name][side] == name]
    edge = head[1] if sign > 0 else head[0]
    box(metal1, min(xs) + 0.02, head[0], max(xs) + width - 0.02, edge + sign * join)

# the ends of the string, each with a port pad below its head
for name in ("in", "cin"):
    x = next(x for segment_name, x in zip(ORDER, lefts) if ENDS[segment_name][0] == name)
    box(metal1, x + 0.02, head_low[0] - join, x + width - 0.02, head_low[1])
    pin(name, x + width / 2, head_low[0] - join / 2, 0.25)

# dummies: both heads down or up to a tie
for x in (lefts[0], lefts[-1]):
    box(metal1, x + 0.02, tap_low_metal[0], x + width - 0.02, head_low[1])
    box(metal1, x + 0.02, head_high[0], x + width - 0.02, tap_high_metal[1])

layout.write(output)
