import pya

gap = 0.6
bus_height = 0.5
line_width = 0.6

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_vx")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")

layers = {
    "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "v1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
    "v2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "m5": (67, 0), "tm1": (126, 0),
}
index = {name: layout.layer(*number) for name, number in layers.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y, half=0.13):
    box(metal + "pin", x - half, y - half, x + half, y + half)
    for layer in (metal + "pin", metal + "text"):
        top.shapes(index[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))


class Device:
    """A MOS PCell placed at (x, y), with its strip centres and gates read from its own shapes."""

    def __init__(self, kind, x, y, finger, length, fingers):
        cell = pcell(kind, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=str(fingers))
        place(cell, x, y)
        shapes = layout.cell(cell)
        strips = pya.Region(shapes.begin_shapes_rec(layout.layer(8, 0))).merged()
        gates = pya.Region(shapes.begin_shapes_rec(layout.layer(5, 0))).merged()
        self.strips = sorted(x + b.center().x * layout.dbu for b in (p.bbox() for p in strips.each()))
        self.gates = sorted((x + b.left * layout.dbu, x + b.right * layout.dbu) for b in (p.bbox() for p in gates.each()))
        self.left, self.right = x, self.strips[-1] + 0.15
        self.bottom, self.top = y, y + finger

    def edge(self, side):
        return self.top if side > 0 else self.bottom


def gate_bar(devices, side):
    """Poly bar, contacts and a metal1 strip along one side of the devices' gates; side +1 is above."""
    gates = [gate for device in devices for gate in device.gates]
    edge = devices[0].edge(side)
    box("poly", gates[0][0], edge + side * 0.13, gates[-1][1], edge + side * 0.53)
    for low, high in gates:
        square("cont", (low + high) / 2, edge + side * 0.38, 0.16)
    centres = [(low + high) / 2 for low, high in gates]
    box("m1", centres[0] - 0.2, edge + side * 0.25, centres[-1] + 0.2, edge + side * 0.51)
    return edge + side * 0.38


def to_tap(device, strips, side, reach):
    """Metal1 from the given strips out of the device's side to the y reach."""
    for k in strips:
        x = device.strips[k]
        box("m1", x - 0.1, device.edge(side), x + 0.1, reach)


def tap(x, y):
    box("m1", x - 0.145, y - bus_height / 2, x + 0.145, y + bus_height / 2)
    square("v1", x, y)


def bus(y, xs, reach):
    box("m2", min(xs) - 0.3, y - bus_height / 2, max(xs + [reach]) + 0.3, y + bus_height / 2)
    for x in xs:
        tap(x, y)


def drop(x, y):
    """Metal2 to a metal3 line."""
    box("m2", x - 0.3, y - bus_height / 2, x + 0.3, y + bus_height / 2)
    square("v2", x, y)


# rows bottom up: output sink, tail, input pair, then the loads and the output pmos in one well
tie_a = -1.78
sink_bottom = 0.0
tail_bottom = 6.5
tie_b = 12.0
pair_bottom = 13.78
load_bottom = 29.78
tie_c = 34.78
out_bottom = 36.78

# metal3 lines in the channel right of the rows
channel = {"tail": 43.0, "n1": 44.5, "n2": 46.0, "vx": 47.5}
column_right = 41.6

# output sink and vx's power-down switch, sources down to tie a
sink = Device("nmosHV", 0.0, sink_bottom, 4.5, 4.5, 8)
park = Device("nmosHV", sink.right + 1.0, sink_bottom, 1.0, 0.45, 1)
to_tap(sink, range(0, 9, 2), -1, tie_a + 0.5)
to_tap(park, [0], -1, tie_a + 0.5)
vx_y = sink_bottom + 0.6
bus(vx_y, [sink.strips[k] for k in range(1, 9, 2)] + [park.strips[1]], channel["vx"])
sink_gate = gate_bar([sink], 1)
pd_gate = gate_bar([park], 1)
label("m1", "pd", park.gates[0][0] + 0.2, pd_gate)

# tail, sources up to tie b, gate bar facing the sink's across one vbn plate
tail = Device("nmosHV", 0.0, tail_bottom, 4.5, 4.5, 4)
to_tap(tail, range(0, 5, 2), 1, tie_b + 0.5)
tail_y = tail_bottom + 2.25
bus(tail_y, [tail.strips[k] for k in (1, 3)], channel["tail"])
gate_bar([tail], -1)
box("m1", tail.strips[0], sink.top + 0.25, tail.strips[-1], tail.bottom - 0.25)
label("m1", "vbn", tail.strips[0] + 1.0, (sink.top + tail.bottom) / 2)

# substrate ties a and b, joined on the left
tie_left = -2.0
for y in (tie_a, tie_b):
    place(pcell("ptap1", w=f"{column_right - tie_left:.2f}u", l="0.78u"), tie_left, y)
box("m1", tie_left + 0.23, tie_a + 0.09, tie_left + 0.83, tie_b + 0.69)
label("m1", "vss", tie_left + 0.53, (tie_a + tie_b) / 2)

# input pair, common centroid fb rp rp fb in two-finger units, a one-finger dummy at each end
order = ["dummy", "fb", "rp", "rp", "fb", "dummy"]
units = []
x = 0.0
for name in order:
    device = Device("nmosHV", x, pair_bottom, 10.0, 2.0, 1 if name == "dummy" else 2)
    units.append((name, device))
    x = device.right + gap
pair_right = x - gap
drain_y = {"fb": pair_bottom + 5.0, "rp": pair_bottom + 8.0}
drain_net = {"fb": "n1", "rp": "n2"}
pair_tail_y = pair_bottom + 2.0
bus(pair_tail_y, [device.strips[k] for name, device in units if name != "dummy" for k in (0, 2)], channel["tail"])
for name in ("fb", "rp"):
    bus(drain_y[name], [device.strips[1] for unit, device in units if unit == name], channel[drain_net[name]])

# pair gates: a bar for each unit, fb and cinr lines above
lines = {"fb": (0.9, 1.4), "rp": (1.66, 2.16)}
pair_top = pair_bottom + 10.0
for name, device in units:
    gate_bar([device], 1)
    if name == "dummy":
        outer = 0 if device is units[0][1] else 1
        ends = [device.strips[outer] - 0.1, device.strips[outer] + 0.1, sum(device.gates[0]) / 2]
        box("m1", device.strips[outer] - 0.1, pair_top, device.strips[outer] + 0.1, pair_top + 0.51)
        box("m1", min(ends), pair_top + 0.25, max(ends), pair_top + 0.51)
        to_tap(device, [0, 1], -1, tie_b + 0.5)
        continue
    low, high = lines[name]
    centre = (device.gates[0][1] + device.gates[1][0]) / 2
    box("m1", centre - 0.2, pair_top + 0.25, centre + 0.2, pair_top + high)
    square("v1", centre, pair_top + (low + high) / 2)
for name, text in (("fb", "fb"), ("rp", "cinr")):
    low, high = lines[name]
    centres = [(device.gates[0][1] + device.gates[1][0]) / 2 for unit, device in units if unit == name]
    box("m2", min(centres) - 0.3, pair_top + low, max(centres) + 0.3, pair_top + high)
    label("m2", text, min(centres), pair_top + (low + high) / 2)

# loads: dummy, xld_a, xld_b, dummy, then n2's power-down switch, sources up to tie c
load_order = ["dummy", "a", "b", "dummy"]
loads = []
x = 8.0
for name in load_order:
    device = Device("pmosHV", x, load_bottom, 4.0, 2.0, 1)
    loads.append((name, device))
    x = device.right + gap
release = Device("pmosHV", x + 0.4, load_bottom + 3.0, 1.0, 0.4, 1)
load_left, load_right = loads[0][1].left, release.right
load_a, load_b = loads[1][1], loads[2][1]
to_tap(load_a, [0], 1, tie_c + 0.5)
to_tap(load_b, [1], 1, tie_c + 0.5)
to_tap(release, [0], 1, tie_c + 0.5)
for name, device in (loads[0], loads[3]):
    to_tap(device, [0, 1], 1, tie_c + 0.5)
n1_y = load_bottom + 1.25
n2_y = load_bottom + 3.35
bus(n1_y, [load_a.strips[1]], channel["n1"])
bus(n2_y, [load_b.strips[0], release.strips[1]], channel["n2"])

# load gates on n1 below the row; dummies' gates to vdd through their outer strips
load_gate = gate_bar([load_a, load_b], -1)
link = (load_a.right + load_b.left) / 2
square("v1", link, load_gate)
box("m2", link - 0.25, load_gate - 0.25, link + 0.25, n1_y)
for device, outer in ((loads[0][1], 0), (loads[3][1], 1)):
    gate_bar([device], -1)
    ends = [device.strips[outer] - 0.1, device.strips[outer] + 0.1, sum(device.gates[0]) / 2]
    box("m1", device.strips[outer] - 0.1, load_bottom - 0.51, device.strips[outer] + 0.1, load_bottom)
    box("m1", min(ends), load_bottom - 0.51, max(ends), load_bottom - 0.25)
release_gate = gate_bar([release], -1)
label("m1", "pdb", release.gates[0][0] + 0.2, release_gate)

# output pmos above tie c, sources down to it, gate on n2 above
driver = Device("pmosHV", 9.3, out_bottom, 4.0, 2.0, 4)
to_tap(driver, range(0, 5, 2), -1, tie_c + 0.5)
out_vx_y = out_bottom + 2.0
bus(out_vx_y, [driver.strips[k] for k in (1, 3)], channel["vx"])
out_gate = gate_bar([driver], 1)
out_line = driver.top + 1.2
centre = (driver.gates[0][0] + driver.gates[-1][1]) / 2
box("m1", centre - 0.2, driver.top + 0.25, centre + 0.2, out_line + 0.25)
square("v1", centre, out_line)
box("m2", centre - 0.3, out_line - bus_height / 2, channel["n2"] + 0.3, out_line + bus_height / 2)

# well, its tie and implants
well_left = min(load_left, driver.left) - 1.5
well_right = max(load_right, driver.right) + 1.5
place(pcell("ntap1", w=f"{well_right - well_left - 1.6:.2f}u", l="1u"), well_left + 0.8, tie_c)
label("m1", "vdd", well_left + 1.3, tie_c + 0.5)
well_bottom = load_bottom - 1.2
well_top = driver.top + 1.2
box("nwell", well_left, well_bottom, well_right, well_top)
box("psd", load_left - 0.18, load_bottom - 0.4, load_right + 0.18, load_bottom + 4.4)
box("psd", driver.left - 0.18, out_bottom - 0.4, driver.right + 0.18, driver.top + 0.4)
box("tgo", tie_left - 0.6, tie_a - 0.6, column_right + 0.6, well_top + 0.6)

# channel lines on metal3
reach = {"tail": (tail_y, pair_tail_y), "n1": (drain_y["fb"], n1_y),
         "n2": (drain_y["rp"], out_line), "vx": (vx_y, out_vx_y)}
for net, (low, high) in reach.items():
    x = channel[net]
    box("m3", x - line_width / 2, low - 0.4, x + line_width / 2, high + 0.4)
drop(channel["tail"], tail_y)
drop(channel["tail"], pair_tail_y)
drop(channel["n1"], drain_y["fb"])
drop(channel["n1"], n1_y)
drop(channel["n2"], drain_y["rp"])
drop(channel["n2"], n2_y)
drop(channel["n2"], out_line)
drop(channel["vx"], vx_y)
drop(channel["vx"], out_vx_y)
label("m3", "vx", channel["vx"], (vx_y + out_vx_y) / 2, 0.25)

# miller resistor: vx at its foot on the sink's bus, cz at its head
resistor_x = 49.0
resistor_y = 1.0
place(pcell("rhigh", w="1u", l="11u", b="0"), resistor_x, resistor_y)
foot_y = resistor_y - 0.28
head_y = resistor_y + 11.28
box("m2", channel["vx"], foot_y - bus_height / 2, resistor_x + 0.8, foot_y + bus_height / 2)
square("v1", resistor_x + 0.5, foot_y)

# capacitor, n2 on its top plate and cz on its bottom plate, both through via stacks
cap_x = 56.0
cap_y = -2.0
place(pcell("cmim", w="51.7u", l="51.7u"), cap_x, cap_y)
stack_x = cap_x - 2.6
bottom_stack = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
place(bottom_stack, stack_x, head_y)
box("m5", stack_x - 0.35, head_y - 0.5, cap_x - 0.3, head_y + 0.5)
box("m2", resistor_x + 0.2, head_y - bus_height / 2, stack_x, head_y + bus_height / 2)
square("v1", resistor_x + 0.5, head_y)

top_y = 27.0
top_stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
place(top_stack, stack_x, top_y)
box("tm1", stack_x - 0.82, top_y - 0.82, cap_x + 1.0, top_y + 0.82)
box("m2", channel["n2"] - 0.3, top_y - bus_height / 2, stack_x, top_y + bus_height / 2)
square("v2", channel["n2"], top_y)

layout.write(output)
