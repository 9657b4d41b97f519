import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+) (.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(text):
    """Parallel transistors of one geometry become one device with m, as the schematic has them.

    Magic extracts each finger as a device of its own; the units of a DAC bit, placed apart for
    their common centroid, come out as hundreds of fingers that LVS merges but ngspice would
    evaluate one by one. Drain and source are put in a fixed order (the pair sorted by name),
    with their areas and perimeters, and the junctions of the merged fingers are averaged."""
    groups = OrderedDict()
    lines = []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(PARAMETER.findall(rest))
        if set(values) != {"ad", "pd", "as", "ps", "w", "l", "pre_layout"}:
            raise SystemExit(f"{name}: unexpected parameters {sorted(values)}")
        junction = {key: number(values[key]) for key in ("ad", "pd", "as", "ps")}
        if source < drain:
            drain, source = source, drain
            junction = {"ad": junction["as"], "pd": junction["ps"], "as": junction["ad"], "ps": junction["pd"]}
        key = (drain, gate, source, bulk, model, values["w"], values["l"], values["pre_layout"])
        if key not in groups:
            groups[key] = (name, [])
            lines.append(key)
        groups[key][1].append(junction)

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        name, junctions = groups[line]
        drain, gate, source, bulk, model, width, length, pre_layout = line
        count = len(junctions)
        mean = {key: sum(j[key] for j in junctions) / count for key in ("ad", "pd", "as", "ps")}
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
                   f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={width} l={length} pre_layout={pre_layout} m={count}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(merge(arguments.netlist.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
