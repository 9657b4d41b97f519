import math

import pya

GAP = 0.5
UNIT_PITCH = 5.68
TRACK_PITCH = 0.55
TRACK_HALF = 0.15
CLEAR = 0.55
TRUNK_PITCH = 0.6
TRUNK_HALF = 0.15

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("enkir_dac")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")

layers = {
    "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
    "v2": (29, 0), "m3": (30, 0),
}
index = {name: layout.layer(*number) for name, number in layers.items()}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half=0.095):
    box(layer, x - half, y - half, x + half, y + half)


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


# devices: a row holds devices left to right, each with its terminals as stubs that leave
# the row upward or downward into the channel between it and its neighbour
def mos(kind, drain, gate, source, width, length, fingers=1):
    return {"kind": kind, "w": width, "l": length, "ng": fingers, "gate": gate,
            "nets": [source if k % 2 == 0 else drain for k in range(fingers + 1)],
            "width": 0.3 + fingers * (length + 0.38), "finger": math.floor(width / fingers / 0.005 + 1e-6) * 0.005}


def tap(kind, length, net, height=None):
    height = height or (0.5 if kind == "ptap" else 1.0)
    return {"kind": kind, "length": length, "net": net, "width": length, "finger": height}


def resistor(first, second, width, length):
    return {"kind": "rppd", "w": width, "l": length, "nets": (first, second),
            "width": length + 0.86, "finger": width}


def row(devices, xs=None, start=0.0, gap=GAP):
    if xs is None:
        xs, x = [], start
        for device in devices:
            xs.append(snap(x))
            x += device["width"] + gap
    return {"devices": list(zip(xs, devices))}


def right_edge(placed):
    return max(x + device["width"] for x, device in placed["devices"])


# stubs of a row relative to its active bottom: (net, x, y where the stub starts, way out)
def stubs(placed):
    found = []
    for x, device in placed["devices"]:
        kind, finger = device["kind"], device["finger"]
        if kind in ("nmos", "pmos"):
            pitch = device["l"] + 0.38
            for k, net in enumerate(device["nets"]):
                found.append((net, x + 0.15 + pitch * k, min(0.3, finger / 2), -1))
            middle = (device["ng"] - 1) // 2
            found.append((device["gate"], x + 0.34 + device["l"] / 2 + pitch * middle, finger + 0.38, 1))
        elif kind in ("ptap", "ntap"):
            count = max(1, int((device["length"] - 0.6) / 6.0) + 1)
            step = (device["length"] - 0.6) / max(1, count - 1)
            for k in range(count):
                xc = x + 0.3 + step * k if count > 1 else x + device["length"] / 2
                for way in placed.get("tap_ways", (-1, 1)):
                    found.append((device["net"], xc, finger / 2, way))
        elif kind == "rppd":
            for net, xc in zip(device["nets"], (x + 0.15, x + device["width"] - 0.15)):
                found.append((net, xc, finger / 2, -1))
    return found


def extent(placed):
    high = 0.0
    for x, device in placed["devices"]:
        high = max(high, device["finger"] + (0.62 if device["kind"] in ("nmos", "pmos") else 0.0))
    return 0.0, high


def draw_row(placed, base):
    for x, device in placed["devices"]:
        kind, finger = device["kind"], device["finger"]
        if kind in ("nmos", "pmos"):
            name = "nmosHV" if kind == "nmos" else "pmosHV"
            cell = pcell(name, w=f"{device['w']:.6g}u", l=f"{device['l']:g}u", ng=str(device["ng"]))
            top.insert(pya.DCellInstArray(cell, pya.DTrans(x, base)))
            pitch = device["l"] + 0.38
            centres = [x + 0.34 + device["l"] / 2 + pitch * j for j in range(device["ng"])]
            low, high = centres[0] - device["l"] / 2, centres[-1] + device["l"] / 2
            box("poly", low, base + finger + 0.13, high, base + finger + 0.53)
            for xc in centres:
                box("cont", xc - 0.08, base + finger + 0.30, xc + 0.08, base + finger + 0.46)
            box("m1", low, base + finger + 0.25, high, base + finger + 0.51)
        elif kind == "ptap":
            cell = pcell("ptap1", w=f"{device['length']:.2f}u", l=f"{finger:g}u")
            top.insert(pya.DCellInstArray(cell, pya.DTrans(x, base)))
        elif kind == "ntap":
            cell = pcell("ntap1", w=f"{device['length']:.2f}u", l=f"{finger:g}u")
            top.insert(pya.DCellInstArray(cell, pya.DTrans(x, base)))
        elif kind == "rppd":
            # laid along the row: the pcell's ends, 0.43 um beyond its body, become the stub pads
            cell = pcell("rppd", w=f"{finger:g}u", l=f"{device['l']:g}u", b="0")
            top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DTrans.R270, pya.DVector(x + 0.43, base + finger))))


# units: 16 by 8 in the middle of a ring of dummies; rows 3 and 4 hold bits 3 to 0, so that
# main0 and replica0 sit diagonally at the centre and the two spare places are dummies
ARRAY_ROWS = {
    7: "R5 M5 " * 8,
    6: "M4 R4 " * 8,
    5: "R5 M5 " * 8,
    4: "R3 M3 R3 M3 R2 M2 R1 -- R0 M1 R2 M2 R3 M3 R3 M3",
    3: "M3 R3 M3 R3 M2 R2 M1 M0 -- R1 M2 R2 M3 R3 M3 R3",
    2: "M5 R5 " * 8,
    1: "R4 M4 " * 8,
    0: "M5 R5 " * 8,
}
PAIRS = {"M": "main", "R": "replica"}


def unit(net):
    return mos("nmos", net, "vbn", "vss", 4.5, 4.5)


def dummy():
    return mos("nmos", "vss", "vss", "vss", 4.5, 4.5)


def array_row(pattern):
    devices = [dummy()]
    for place in pattern.split():
        devices.append(dummy() if place == "--" else unit(f"{PAIRS[place[0]]}{place[1]}_s"))
    devices.append(dummy())
    return row(devices, xs=[k * UNIT_PITCH for k in range(len(devices))])


ARRAY_WIDTH = 18 * UNIT_PITCH - GAP
ARRAY_CENTRE = ARRAY_WIDTH / 2


def centred(placed):
    shift = snap(ARRAY_CENTRE - right_edge(placed) / 2, 0.01)
    placed["devices"] = [(x + shift, device) for x, device in placed["devices"]]
    return placed


def tie(kind="ptap", net="vss", ways=(-1, 1)):
    # spread over the widest row once every row is placed
    placed = row([tap(kind, 1.0, net)], xs=[0.0])
    placed["tap_ways"] = ways
    return placed


# output blocks: a switch row for each output, the cascodes, then the base sinks
def switches(pair, side, out, base_out):
    devices = []
    for bit in range(5, -1, -1):
        gate = f"e{bit}" if side == 1 else f"e{bit}b"
        devices.append(mos("nmos", out, gate, f"{pair}{bit}_c", 0.5 * 2 ** bit, 0.45, 2 ** bit))
    devices.append(mos("nmos", out, "vbcn", f"base_{base_out}_s", 16.596, 1.0, 11))
    return centred(row(devices))


def cascodes(pair):
    devices = [mos("nmos", f"{pair}{bit}_c", "vbcn", f"{pair}{bit}_s", 1.5 * 2 ** bit, 1.0, 2 ** bit)
               for bit in range(5, -1, -1)]
    return centred(row(devices))


def bases(outs):
    return centred(row([mos("nmos", f"base_{out}_s", "vbn", "vss", 49.787, 4.5, 11) for out in outs]))


def block(pair, outs):
    return [switches(pair, 1, outs[0], outs[0]), switches(pair, 2, outs[1], outs[1]),
            cascodes(pair), bases(outs)]


# code gates at the lane's end of the row, then the bias chain
pmos_row = row(
    [mos("pmos", "e5", "holdb", "vdd", 2, 0.4)]
    + [mos("pmos", f"d{bit}", "hold", f"e{bit}", 4, 0.4) for bit in range(6)]
    + [mos("pmos", f"e{bit}b", f"e{bit}", "vdd", 2, 0.4) for bit in range(6)]
    + [mos("pmos", "vbcp", "pdb", "vdd", 1, 0.4), mos("pmos", "vbp", "pdb", "vdd", 2, 0.4),
       mos("pmos", "pref_a", "vbp", "vdd", 4, 2), mos("pmos", "vbp", "vbcp", "pref_a", 4, 0.5),
       mos("pmos", "vbcp", "vbcp", "vdd", 1, 1),
       mos("pmos", "bcn_a", "vbp", "vdd", 4, 2), mos("pmos", "vbcn", "vbcp", "bcn_a", 4, 0.5),
       mos("pmos", "bco_a", "vbp", "vdd", 4, 2), mos("pmos", "vbco", "vbcp", "bco_a", 4, 0.5)])

code_devices = []
for bit in range(6):
    code_devices.append(mos("nmos", f"d{bit}", "holdb", f"e{bit}", 2, 0.45))
    if bit < 5:
        code_devices.append(mos("nmos", f"e{bit}", "hold", "vss", 1, 0.45))
    code_devices.append(mos("nmos", f"e{bit}b", f"e{bit}", "vss", 1, 0.45))
code_row = row(code_devices)

# the power-down pulls sit with the bias devices, away from the code lines
bias_row = row(
    [mos("nmos", "iref", "pdb", "iref_d", 4, 0.45),
     mos("nmos", "iref_d", "vbn", "vss", 18.766, 4.5, 4), mos("nmos", "vbp", "vbn", "vss", 19.149, 4.5, 4),
     mos("nmos", "vbcp", "vbn", "vss", 19.149, 4.5, 4), mos("nmos", "vbcn", "vbcn", "vss", 1.3, 2),
     mos("nmos", "vbco", "vbco", "bco_b", 60, 2, 6), mos("nmos", "bco_b", "bco_b", "vss", 4, 2),
     mos("nmos", "vbn", "pd", "vss", 2, 0.45), mos("nmos", "vbcn", "pd", "vss", 1, 0.45),
     mos("nmos", "vbco", "pd", "vss", 1, 0.45)])

# the iref switch's pmos sits in a well of its own on the pin, with its own tie
island_left = snap(right_edge(bias_row) + 3.0, 0.01)
island_pmos = mos("pmos", "iref_d", "pd", "iref", 4, 0.4)
island_tap = tap("ntap", 1.0, "iref", height=4.0)
bias_row["devices"] += [(island_left, island_pmos), (island_left + island_pmos["width"] + 0.8, island_tap)]
bias_row = centred(bias_row)

resistor_row = centred(row([resistor("iref_d", "vbn", 2, 15.4)]))

# the stack, top to bottom
rows = [resistor_row, tie("ntap", "vdd", ways=(-1,)), pmos_row, tie("ntap", "vdd", ways=(1,)),
        code_row, tie()]
main_block = block("main", ("i1", "i2"))
rows += main_block
rows += [tie(), array_row(" ".join(["--"] * 16))]
for number in range(7, -1, -1):
    rows.append(array_row(ARRAY_ROWS[number]))
    if number in (6, 2):
        rows.append(tie())
rows += [array_row(" ".join(["--"] * 16)), tie(), bias_row, tie()]
replica_block = block("replica", ("i1r", "i2r"))
rows += list(reversed(replica_block))
rows += [tie()]

# the code lines and pdb climb in a lane of their own left of every row
LANE = {f"e{bit}{suffix}" for bit in range(6) for suffix in ("", "b")} | {"pdb"}
LANE_WIDTH = 12.0

spread = [placed for placed in rows if placed["devices"][0][1]["kind"] not in ("ptap", "ntap")]
row_left = min(min(x for x, _ in placed["devices"]) for placed in spread)
lane_right = snap(row_left - 2.0, 0.05)

# the rows with code gates start next to the lane, which keeps the code tracks short
for placed in (pmos_row, code_row) + tuple(main_block[:2]) + tuple(replica_block[:2]):
    shift = row_left - min(x for x, _ in placed["devices"])
    placed["devices"] = [(x + shift, device) for x, device in placed["devices"]]
left_limit = snap(lane_right - LANE_WIDTH, 0.01)
right_limit = snap(max(right_edge(placed) for placed in spread) + 2.0, 0.01)
for placed in rows:
    x, device = placed["devices"][0]
    if device["kind"] in ("ptap", "ntap") and len(placed["devices"]) == 1:
        device["length"] = device["width"] = right_limit - left_limit
        placed["devices"] = [(left_limit, device)]

# extra height of a channel, for the wells
MIN_GAP = {0: 2.0, 3: 2.4}
MIN_GAP[rows.index(bias_row) - 1] = MIN_GAP[rows.index(bias_row)] = 1.8

BIAS = {"vbn", "vbcn", "vbco", "vbp", "vbcp", "iref_d"}
SWITCHING = {"hold", "holdb", "pd", "pdb"} | {f"{name}{bit}" for name in ("d", "e") for bit in range(6)}
SWITCHING |= {f"e{bit}b" for bit in range(6)}


def complement(net):
    return net[:-1] if net[0] == "e" and net.endswith("b") else net


def kind_of(net):
    return 0 if net in BIAS else 2 if net in SWITCHING else 1


HALO_TRACKS = 15

# channels: nets reached from the row above first, shared ones next, then those from below;
# within each group bias lines come before code lines, each code line beside its complement,
# and a bias track never lies next to a code track
channels = []
for upper, lower in zip(rows, rows[1:]):
    down = [stub for stub in stubs(upper) if stub[3] == -1]
    up = [stub for stub in stubs(lower) if stub[3] == 1]
    above = list(dict.fromkeys(net for net, *_ in down))
    below = list(dict.fromkeys(net for net, *_ in up))
    groups = [[net for net in above if net not in below], [net for net in above if net in below],
              [net for net in below if net not in above]]
    order = []
    for group in groups:
        if group is groups[2] and lower is main_block[2]:
            # the main cascodes' vbcn gates face the e*b steering row: empty tracks keep the two
            # beyond the extraction's 8 um sidewall halo without lengthening the outputs' stubs
            order += [None] * (HALO_TRACKS - len(order) - len(group))
        for net in sorted(group, key=lambda net: (kind_of(net), complement(net), net)):
            if order and {kind_of(order[-1]), kind_of(net)} == {0, 2}:
                order.append(None)
            order.append(net)
    channels.append({"down": down, "up": up, "order": order})

# heights, from the bottom row up
bases_y = [0.0] * len(rows)
tracks = [dict() for _ in channels]
y = 0.0
for number in range(len(rows) - 1, -1, -1):
    low, high = extent(rows[number])
    bases_y[number] = snap(y - low, 0.01)
    y = bases_y[number] + high
    if number == 0:
        break
    channel = channels[number - 1]
    count = len(channel["order"])
    start = y + CLEAR
    for k, net in enumerate(reversed(channel["order"])):
        if net is not None:
            tracks[number - 1][net] = snap(start + k * TRACK_PITCH)
    height = 2 * CLEAR + max(0, count - 1) * TRACK_PITCH if count else 1.2
    y += max(height, MIN_GAP.get(number - 1, 0.0))

for placed, base in zip(rows, bases_y):
    draw_row(placed, base)

# stubs down from each row and up from the next, a via onto the net's track
spans = [dict() for _ in channels]
for number, channel in enumerate(channels):
    for way, found, base in ((-1, channel["down"], bases_y[number]), (1, channel["up"], bases_y[number + 1])):
        for net, x, start, _ in found:
            x = snap(x)
            level = tracks[number][net]
            box("m1", x - 0.105, base + start, x + 0.105, level + way * 0.145)
            placed = spans[number].setdefault(net, [])
            near = [other for other in placed if abs(other - x) < 0.45]
            if near:
                box("m1", min(near + [x]) - 0.105, level - 0.145, max(near + [x]) + 0.105, level + 0.145)
            else:
                square("v1", x, level)
            placed.append(x)

# trunks on metal3 join a net's tracks across channels
PORTS = ["iref", "d0", "d1", "d2", "d3", "d4", "d5", "hold", "holdb", "pd", "pdb", "i1", "i2", "i1r", "i2r",
         "vbn", "vbcn", "vbco", "vbp", "vbcp", "vdd", "vss"]
EXTRA = {"vss": 4, "vdd": 2}
trunks = []


# a code line that crosses or runs beside a bias line kicks vbn, whose 12 pF of gates recover
# through the reference diode over tens of ns. Code trunks stay in the lane and bias trunks
# 3 um right of the last code stub (pd reaches only the bias row), so that no track of either
# kind reaches a trunk of the other
bias_left = max(x for placed in rows for net, x, *_ in stubs(placed) if net in SWITCHING - {"pd"}) + 3.0


def spacing(net, other):
    return 8.0 if {net, other} & BIAS and {net, other} & SWITCHING else TRUNK_PITCH


def allowed(net, x):
    if net in LANE:
        return x <= lane_right + 1e-6
    return x >= bias_left - 1e-6 if net in BIAS else True


def free(net, x, low, high):
    return allowed(net, x) and all(
        abs(x - other) >= spacing(net, other_net) - 1e-6 or high < other_low - 0.5 or low > other_high + 0.5
        for other_net, other, other_low, other_high in trunks)


nets = {}
for number, found in enumerate(spans):
    for net, xs in found.items():
        nets.setdefault(net, []).append((number, xs))

for net, found in sorted(nets.items(), key=lambda item: (-len(nets[complement(item[0])]), complement(item[0]), item[0])):
    if len(found) < 2:
        continue
    levels = [tracks[number][net] for number, _ in found]
    low, high = min(levels), max(levels)
    xs = sorted(x for _, group in found for x in group)
    count = EXTRA.get(net, 1)
    partner = [x for other, x, *_ in trunks if other != net and other == complement(net)]
    wanted = partner if partner else [lane_right] if net in LANE else [xs[len(xs) // 2]] if count == 1 else [
        left_limit + (right_limit - left_limit) * (k + 0.5) / count for k in range(count)]
    if net in BIAS:
        wanted = [max(target, bias_left) for target in wanted]
    if net == "vss":
        # in the lane, one vss trunk toward the rows and one between each two code pairs
        wanted = [lane_right + 1.0] + [lane_right - (3 * k + 2) * TRUNK_PITCH for k in range(5)] + wanted
    for target in wanted:
        target = round(target / 0.05) * 0.05
        for step in range(400):
            x = target + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1)
            if free(net, x, low, high):
                break
        else:
            raise RuntimeError(f"no room for a trunk of {net}")
        x = snap(x)
        trunks.append((net, x, low, high))
        box("m3", x - TRUNK_HALF, low - 0.2, x + TRUNK_HALF, high + 0.2)
        for number, group in found:
            level = tracks[number][net]
            square("v2", x, level)
            group.append(x)

for number, found in enumerate(spans):
    for net, xs in found.items():
        level = tracks[number][net]
        low, high = min(xs) - 0.2, max(xs) + 0.2
        if high - low < 0.6:
            low, high = snap((low + high) / 2 - 0.3), snap((low + high) / 2 + 0.3)
        box("m2", low, level - TRACK_HALF, high, level + TRACK_HALF)

# one label a port, on the left end of its lowest track
for net in PORTS:
    number, xs = max(((number, found[net]) for number, found in enumerate(spans) if net in found),
                     key=lambda item: item[0])
    level = tracks[number][net]
    x = min(xs)
    box("m2pin", x - 0.15, level - TRACK_HALF, x + 0.15, level + TRACK_HALF)
    top.shapes(index["m2text"]).insert(pya.DText(net, pya.DTrans(x, level)))

# wells, implant and thick oxide
ntap_rows = [number for number, placed in enumerate(rows) if placed["devices"][0][1]["kind"] == "ntap"]
well_top = bases_y[ntap_rows[0]] + 1.0 + 0.62
well_bottom = bases_y[ntap_rows[1]] - 0.62
box("nwell", left_limit - 0.62, well_bottom, right_limit + 0.62, well_top)
pmos_number = rows.index(pmos_row)
pmos_low = min(x for x, _ in pmos_row["devices"])
box("psd", pmos_low - 0.18, bases_y[pmos_number] - 0.4, right_edge(pmos_row) + 0.18,
    bases_y[pmos_number] + max(device["finger"] for _, device in pmos_row["devices"]) + 0.4)

bias_number = rows.index(bias_row)
island_x = [x for x, device in bias_row["devices"] if device is island_pmos or device is island_tap]
box("nwell", island_x[0] - 0.62, bases_y[bias_number] - 0.62,
    island_x[1] + island_tap["width"] + 0.62, bases_y[bias_number] + 4.62)

resistor_number = rows.index(resistor_row)
box("tgo", left_limit - 0.6, bases_y[-1] - 0.6, right_limit + 0.6, bases_y[resistor_number] - 1.0)

layout.write(output)
