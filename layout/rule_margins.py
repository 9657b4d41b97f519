import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

CELLS = ["enkir_loop", "enkir_mirror", "enkir_replica", "enkir_input_pair", "enkir_z", "enkir_vx", "enkir_dac"]
LAYER_NAMES = [
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
    "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
    "TopMetal2.drawing",
]
LU_B = 20.0
METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

# name, layers, line width above, parallel run above, least space (um)
SPACING = [
    ("m1_e_um", ["Metal1"], 0.3, 1.0, 0.22),
    ("mn_e_um", METALS, 0.39, 1.0, 0.24),
    ("m1_f_um", ["Metal1"], 10.0, 10.0, 0.6),
    ("mn_f_um", METALS, 10.0, 10.0, 0.6),
    ("tm2_br_um", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# a 256-gon stands in for the circle: distances near 20 um read at most 2 nm long
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def default_layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{path}: cannot read the layer properties: {error}")

    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name", "")
        match = re.fullmatch(r"\s*(\d+)/(\d+)\b.*", entry.findtext("source", ""))
        if name in LAYER_NAMES and match:
            found[name] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"{path}: no layer number for {', '.join(missing)}")
    return found


def read_cell(path, layer_map):
    layout = db.Layout()
    try:
        layout.read(str(path))
        top = layout.top_cell()
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the layout: {error}")
    if top is None:
        raise RuleError(f"{path}: no top cell")

    top.flatten(True)
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} is empty")

    # hand back the layout with its regions: they read from it lazily and turn empty once it is freed
    regions = {}
    for name, (number, datatype) in layer_map.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return layout, top, regions


def farthest_distance(targets, sources):
    """Largest distance in dbu from a point of targets to the nearest of sources."""
    circle = [(math.cos(2 * math.pi * k / CIRCLE_POINTS), math.sin(2 * math.pi * k / CIRCLE_POINTS))
              for k in range(CIRCLE_POINTS)]
    merged = sources.merged()

    def covered(radius):
        disk = db.Polygon([db.Point(round(x * radius), round(y * radius)) for x, y in circle])
        return (targets - merged.minkowski_sum(disk)).is_empty()

    extent = (targets + sources).bbox()
    low, high = 0, int(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def lu_b_margin(regions, dbu):
    # n+ active and substrate ties as the kit's deck derives them
    activ, psd = regions["Activ.drawing"], regions["pSD.drawing"]
    outside_pwell = regions["NWell.drawing"] + regions["PWell.block"]
    nplus = activ - psd - regions["nSD.block"] - outside_pwell
    ties = (activ & psd) - outside_pwell
    if nplus.is_empty():
        return None, "no N+ active outside an NWell"
    if ties.is_empty():
        return -math.inf, "N+ active outside an NWell and no substrate tie"
    return LU_B - farthest_distance(nplus, ties) * dbu, None


def spaces_beside(metal, wide, run, reach):
    """Spaces and notches under reach over a parallel run above run, with one side on a wide part."""
    wide_edges = list((metal.edges() & wide.edges()).each())
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, run + 1, None)
    return [pair.distance() for pair in pairs.each()
            if any(pair.first.coincident(edge) or pair.second.coincident(edge) for edge in wide_edges)]


def spacing_margin(regions, dbu, bbox, layers, width, run, space):
    group = "/".join(layer.split(".")[0] for layer in layers)
    half = round(width / dbu / 2)
    lines = [(regions[layer], regions[layer].sized(-half).sized(half)) for layer in layers]
    lines = [(metal, wide) for metal, wide in lines if not wide.is_empty()]
    if not lines:
        return None, f"no {group} line wider than {width:g} um"

    # widen the search fourfold until a neighbour turns up; one window over the whole cell takes minutes
    reach = round(2 * space / dbu)
    while True:
        spaces = [value for metal, wide in lines for value in spaces_beside(metal, wide, round(run / dbu), reach)]
        if spaces or reach > bbox.width() + bbox.height():
            break
        reach *= 4
    if not spaces:
        return None, f"no space beside a {group} line wider than {width:g} um over a run above {run:g} um"
    return min(spaces) * dbu - space, None


def margins(regions, dbu, bbox):
    yield ("lu_b_um",) + lu_b_margin(regions, dbu)
    for name, layers, width, run, space in SPACING:
        yield (name,) + spacing_margin(regions, dbu, bbox, [layer + ".drawing" for layer in layers], width, run, space)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margins of the drawn cells to LU.b and the wide-line spacing rules.")
    parser.add_argument("gds", nargs="*", type=Path,
                        default=[Path("build/layout") / f"{cell}.gds" for cell in CELLS])
    parser.add_argument("--layers", type=Path, default=default_layer_file(),
                        help="the kit's layer properties (.lyp)")
    arguments = parser.parse_args(argv)

    try:
        layer_map = read_layer_map(arguments.layers)
        cells = [read_cell(path, layer_map) for path in arguments.gds]
    except RuleError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1

    for layout, top, regions in cells:
        for rule, margin, note in margins(regions, layout.dbu, top.bbox()):
            print(f"{top.name} {rule} = " + ("none" if margin is None else f"{margin:.3f}"))
            if note:
                print(f"{top.name} {rule}: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
