import pya

PITCH = 1.38
UNIT = 7.2
DUMMY = 1.68
GAP = 1.0
HEIGHT = 10.0

# row order top to bottom; the outer rows carry m1 and m4, the inner m2 and m3
ROWS = [
    ("a", ["m1", "m4", "m4", "m1"]),
    ("b", ["m2", "m3", "m3", "m2"]),
    ("c", ["m3", "m2", "m2", "m3"]),
    ("d", ["m4", "m1", "m1", "m4"]),
]
TRACK = {"m1": "ii", "m4": "io", "m2": "s1", "m3": "s2"}
GATE = {"m1": "s1", "m4": "s2", "m2": "g", "m3": "g"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_loop")

layers = {
    "poly": (5, 0), "cont": (6, 0), "tgo": (44, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "v1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
    "v2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
index = {name: layout.layer(*number) for name, number in layers.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(layer, xc, yc, columns=1, rows=1):
    for i in range(columns):
        for j in range(rows):
            x = xc + (i - (columns - 1) / 2) * 0.41
            y = yc + (j - (rows - 1) / 2) * 0.41
            box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, text, x, y, half=0.1):
    box(metal + "pin", x - half, y - half, x + half, y + half)
    top.shapes(index[metal + "text"]).insert(pya.DText(text, pya.DTrans(x, y)))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# x plan: a one-finger dummy at each end of every row
unit_x = [DUMMY + GAP + k * (UNIT + GAP) for k in range(4)]
left, right = 0.0, unit_x[3] + UNIT + GAP + DUMMY
array_left, array_right = unit_x[0], unit_x[3] + UNIT
ring_left = (left - 1.41, left - 0.61)
ring_right = (right + 0.61, right + 1.41)
s1_x = (left - 0.5, left - 0.2)
s2_x = (right + 0.2, right + 0.5)
gap_centre = [unit_x[k] + UNIT + GAP / 2 for k in range(3)]
vertical_x = {"ii": gap_centre[0], "vdd": gap_centre[1], "io": gap_centre[2]}

# y plan, bottom up; the gate side of a and b faces down, of c and d up
bottom = {}
bottom["d"] = 0.0
bottom["c"] = bottom["d"] + HEIGHT + 4.2
bottom["b"] = bottom["c"] + HEIGHT + 3.3
bottom["a"] = bottom["b"] + HEIGHT + 4.2
gate_down = {"a": True, "b": True, "c": False, "d": False}


def outward(row, side, d):
    """y at distance d outside the row's gate side or bus side."""
    down = gate_down[row] if side == "gate" else not gate_down[row]
    return bottom[row] - d if down else bottom[row] + HEIGHT + d


def inward(row, d):
    """y at distance d into the row from its bus side."""
    return bottom[row] + HEIGHT - d if not gate_down[row] else bottom[row] + d


vertical_ends = {}


def reach(net):
    """x that a horizontal line of the net must reach to meet its vertical."""
    if net in ("s1", "s2"):
        return list(s1_x if net == "s1" else s2_x)
    return [vertical_x[net] - 0.75, vertical_x[net] + 0.75]


for row, devices in ROWS:
    y0, y1 = bottom[row], bottom[row] + HEIGHT
    kind = "outer" if row in "ad" else "inner"

    # devices and one thick-oxide region over the row
    for device, x in zip(devices, unit_x):
        place("nmosHV", x, y0, w="50u", l="1u", ng=5)
    for x in (left, right - DUMMY):
        place("nmosHV", x, y0, w="10u", l="1u", ng=1)
    box("tgo", left - 0.27, outward(row, "bus", 0.52), right + 0.27, outward(row, "gate", 0.96))

    # source and drain columns: even ones to the row's bus, odd ones to its tracks
    bus_y = (outward(row, "bus", 0.4), outward(row, "bus", 1.9 if kind == "outer" else 1.8))
    for x in unit_x:
        for i in (0, 2, 4):
            box("m1", x + PITCH * i + 0.07, y0, x + PITCH * i + 0.23, bus_y[0])
    if kind == "outer":
        box("m1", ring_left[0], bus_y[0], ring_right[1], bus_y[1])
    else:
        box("m1", array_left, bus_y[0], array_right, bus_y[1])

    # tracks inside the row, each unit's odd columns on its own device's track
    spans = {"ii": (2.0, 3.2), "io": (6.8, 8.0)} if kind == "outer" else {"s1": (3.0, 3.6), "s2": (6.4, 7.0)}
    for net, (a, b) in spans.items():
        ends = [x for device, x in zip(devices, unit_x) if TRACK[device] == net]
        ends += [x + UNIT for x in ends] + reach(net)
        box("m2", min(ends), inward(row, a), max(ends), inward(row, b))
    for device, x in zip(devices, unit_x):
        a, b = spans[TRACK[device]]
        yc = (inward(row, a) + inward(row, b)) / 2
        for i in (1, 3, 5):
            count = 2 if kind == "outer" else 1
            box("m1", x + PITCH * i + 0.045, yc - 0.145 - 0.205 * (count - 1),
                x + PITCH * i + 0.255, yc + 0.145 + 0.205 * (count - 1))
            vias("v1", x + PITCH * i + 0.15, yc, rows=count)
    for net in ("ii", "io"):
        if net in spans:
            a, b = spans[net]
            yc = (inward(row, a) + inward(row, b)) / 2
            vias("v2", vertical_x[net], yc, columns=2, rows=2)
            vertical_ends.setdefault(net, []).append(yc)

    # gates: a poly bar and a metal1 strip along the gate side
    bar = (outward(row, "gate", 0.18), outward(row, "gate", 0.62))
    strip = (outward(row, "gate", 0.22), outward(row, "gate", 0.60))
    contact = (outward(row, "gate", 0.32), outward(row, "gate", 0.48))
    if kind == "inner":
        box("poly", array_left + 0.34, bar[0], array_right - 0.34, bar[1])
        box("m1", array_left + 0.34, strip[0], array_right - 0.34, strip[1])
    for device, x in zip(devices, unit_x):
        if kind == "outer":
            box("poly", x + 0.34, bar[0], x + UNIT - 0.34, bar[1])
            box("m1", x + 0.34, strip[0], x + UNIT - 0.34, strip[1])
        for j in range(5):
            cx = x + 0.84 + PITCH * j
            box("cont", cx - 0.08, contact[0], cx + 0.08, contact[1])

    # outer rows: gate lines for s1 and s2 beside the strips, a stub from each unit
    if kind == "outer":
        lines = {"s2": (0.9, 1.4), "s1": (1.66, 2.16)}
        for net, (a, b) in lines.items():
            ends = [x + UNIT / 2 + side for device, x in zip(devices, unit_x) if GATE[device] == net
                    for side in (-0.25, 0.25)]
            ends += reach(net)
            box("m2", min(ends), outward(row, "gate", a), max(ends), outward(row, "gate", b))
        for device, x in zip(devices, unit_x):
            a, b = lines[GATE[device]]
            cx = x + UNIT / 2
            box("m1", cx - 0.2, strip[0], cx + 0.2, outward(row, "gate", b))
            vias("v1", cx, (outward(row, "gate", a) + outward(row, "gate", b)) / 2)
        for net, (a, b) in lines.items():
            vertical_ends.setdefault(net, []).append((outward(row, "gate", a) + outward(row, "gate", b)) / 2)

    # dummies: every terminal to the ring
    for x, ring in ((left, ring_left[1]), (right - DUMMY, ring_right[0])):
        for i in (0, 1):
            box("m1", x + PITCH * i + 0.07, y0, x + PITCH * i + 0.23, bus_y[1])
        box("m1", ring, bus_y[0], x + DUMMY if x == left else x, bus_y[1])
        box("poly", x + 0.34, bar[0], x + 1.34, bar[1])
        box("cont", x + 0.76, contact[0], x + 0.92, contact[1])
        box("m1", ring, strip[0], x + 1.34 if x == left else x + 0.34, strip[1])

# substrate ties along the outer buses and between rows b and c
tie_width = right - left + 2.0
for y in (outward("a", "bus", 0.95), outward("d", "bus", 1.45), bottom["c"] + HEIGHT + 1.4):
    place("ptap1", left - 1.0, y, w=f"{tie_width:.2f}u", l="0.5u")
middle = (bottom["c"] + HEIGHT + 1.3, bottom["c"] + HEIGHT + 2.0)
box("m1", ring_left[0], middle[0], ring_right[1], middle[1])
for x1, x2 in (ring_left, ring_right):
    box("m1", x1, outward("d", "bus", 1.9), x2, outward("a", "bus", 1.9))

# g: the strips of rows b and c joined across the middle tie
upper = outward("b", "gate", 0.41)
lower = outward("c", "gate", 0.41)
for x in unit_x:
    box("m2", x + UNIT / 2 - 0.2, lower - 0.2, x + UNIT / 2 + 0.2, upper + 0.2)
    vias("v1", x + UNIT / 2, upper)
    vias("v1", x + UNIT / 2, lower)

# s1 and s2 down the sides
for net, (x1, x2) in (("s1", s1_x), ("s2", s2_x)):
    ends = []
    for row in "bc":
        a, b = (3.0, 3.6) if net == "s1" else (6.4, 7.0)
        ends.append((inward(row, a) + inward(row, b)) / 2)
    ends += vertical_ends[net]
    box("m2", x1, min(ends) - 0.25, x2, max(ends) + 0.25)

# ii and io on metal3 from row a to row d, vdd from the bus of b to that of c
for net in ("ii", "io"):
    x = vertical_x[net]
    ends = vertical_ends[net]
    box("m3", x - 0.75, min(ends) - 0.6, x + 0.75, max(ends) + 0.6)
x = vertical_x["vdd"]
vdd_ends = [outward("b", "bus", 1.1), outward("c", "bus", 1.1)]
for y in vdd_ends:
    vias("v1", x, y, columns=2, rows=2)
    box("m2", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    vias("v2", x, y, columns=2, rows=2)
box("m3", x - 0.75, min(vdd_ends) - 0.6, x + 0.75, max(vdd_ends) + 0.6)

# ports
mid = (bottom["c"] + bottom["b"] + HEIGHT) / 2
label("m3", "ii", vertical_x["ii"], mid)
label("m3", "io", vertical_x["io"], mid)
label("m3", "vdd", vertical_x["vdd"], mid)
label("m1", "g", array_left + 1.0, outward("b", "gate", 0.41))
label("m2", "s1", sum(s1_x) / 2, mid)
label("m2", "s2", sum(s2_x) / 2, mid)
label("m1", "vss", (ring_left[0] + ring_left[1]) / 2, mid)

layout.write(output)
