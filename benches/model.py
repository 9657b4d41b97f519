import argparse
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from enkir_meas import MeasurementError
from enkir_meas.model import (
    block_parameters, code_admittances, load_parameters, model_admittance, model_netlist,
    save_parameters, yin_error)
from seeded import nodesets, side_by_side

# instance lines of the circuit's cells, kept here alone; the nets carry the port names
ENKIR = "xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss"
CORE = "xcore cin out vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir_core"

TEST = 1e-6
FREQUENCY = 1e6
PARAMETERS = "model_parameters.json"
# a failed source stepping is a failure here too, not only the error line after ngspice's
# transient operating point
FAILED = re.compile(r"^\s*error\b|source stepping failed|singular matrix", re.IGNORECASE | re.MULTILINE)


class Deck(string.Template):
    delimiter = "@"


PINS = """
* code pins rest at 0 below the swept bits
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
.include @root/benches/logic_idle.inc
"""

BLOCKS = Deck("""enkir model, block runs
.include @header
.include @netlist
.include @root/ip/enkir_core.sp
.include @root/ip/enkir_dac.sp
.include @root/benches/code_sweep.inc
@nodeset
""" + PINS + """
* the pixel's dc level follows vx, as the pixel's bias does, so that z carries no dc current
bfollow level 0 v = v(vx)

* lone z of the geometry as designed, small signal at v_x where z works
vzs zs level dc 0 ac 1
vzr zr level dc 0
xzl1 zs zl1 vss rppd w=2u l=19.075u b=0
xzl2 zl1 zl2 vss rppd w=2u l=19.075u b=0
xzl3 zl2 zl3 vss rppd w=2u l=19.075u b=0
xzl4 zl3 zr vss rppd w=2u l=19.075u b=0

* enkir as its top cell wires it, opened for ammeters at z and out and a test current at cin;
* the pixel source drives in phase and the test current in quadrature, as in the coverage bench
vpix src level dc 0 ac 1 0
rpix src in 1k
cpix in 0 0.3p
vzm in zt 0
xz zt cin vss enkir_z
itest 0 cin dc 0 ac 1u 90
@core
vout out in 0

.control
set num_threads=1
@control
.endc
.end
""")

BLOCK_RUNS = """
* one small-signal solution a code at 100 hz, where the circuit's own phase is below 1e-5
let code = 0
while code < 64
  alter vcode dc = code
  set number = "$&code"
  ac lin 1 100 100
  let parts = vector(12)
  let parts[0] = re(v(in))
  let parts[1] = im(v(in))
  let parts[2] = re(v(cin))
  let parts[3] = im(v(cin))
  let parts[4] = re(i(vzm))
  let parts[5] = im(i(vzm))
  let parts[6] = re(i(vout))
  let parts[7] = im(i(vout))
  let parts[8] = re(i(vpix))
  let parts[9] = im(i(vpix))
  let parts[10] = re(i(vzs))
  let parts[11] = im(i(vzs))
  echo model_block $number $&parts
  destroy all
  let code = code + 1
end

* level of the vx pin at code 32
alter vcode dc = 32
op
echo model_level $&v(vx) $&v(in) $&v(iref)
destroy all

* the pixel source alone at 1 mhz, code 32, so that k's lag is in c
alter itest acmag = 0
ac lin 1 1meg 1meg
let parts = vector(6)
let parts[0] = re(v(in))
let parts[1] = im(v(in))
let parts[2] = re(i(vzm))
let parts[3] = im(i(vzm))
let parts[4] = re(i(vout))
let parts[5] = im(i(vout))
echo model_code32 $&parts
"""

PIXEL = Deck("""enkir model, @title
.include @header
@include
.include @root/benches/code_sweep.inc
@nodeset
""" + PINS + """
* pixel model, its dc level following vx, and an ammeter at the pin
vpix src level dc 0 ac 1
bfollow level 0 v = v(vx)
rpix src pixel 1k
cpix pixel 0 0.3p
vamm pixel in 0
@enkir

.control
set num_threads=1
@control
.endc
.end
""")

PIXEL_RUNS = """
* yin at 1 mhz, current into the pin over its voltage
let code = 0
while code < 64
  alter vcode dc = code
  set number = "$&code"
  ac lin 1 1meg 1meg
  let admittance = i(vamm) / v(in)
  let parts = vector(2)
  let parts[0] = re(admittance)
  let parts[1] = im(admittance)
  echo @tag $number $&parts
  destroy all
  let code = code + 1
end
"""

# a regular operating point at code 0 seeds every other code; without it each code
# repeats about 900 gmin-stepping iterations and the bench takes four times as long
SEED = Deck("""
alter vcode dc = 0
op
wrnodev @file
""")


def ngspice(folder, decks):
    """Runs the decks side by side, one ngspice each, and returns their logs."""
    return side_by_side(folder, decks, FAILED)


def nodeset_include(folder, name):
    """The seed run's .nodeset lines written beside the deck, and the line that includes them."""
    nodesets(folder, f"{name}_seed.txt", f"{name}_nodeset.inc")
    return f".include {name}_nodeset.inc"


def origin(corner):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"the model bench at {corner}, outside a git checkout"
    return f"the model bench at {corner}, commit {commit}" + (" with local changes" if changed else "")


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    shared = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT}
    transistors = "\n".join(f".include {path}" for path in (
        shared["netlist"], ROOT / "ip/enkir.sp", ROOT / "ip/enkir_core.sp", ROOT / "ip/enkir_dac.sp"))

    osdi = folder / "enkir.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model/enkir.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise SystemExit(f"openvaf failed on model/enkir.va:\n{compiled.stdout}{compiled.stderr}")

    # seeds, then every code from them
    decks = {
        "blocks_seed": BLOCKS.substitute(shared, nodeset="", core=CORE,
                                         control=SEED.substitute(file="blocks_seed.txt")),
        "enkir_seed": PIXEL.substitute(shared, title="transistors", include=transistors, nodeset="",
                                       enkir=f"{ENKIR} enkir",
                                       control=SEED.substitute(file="enkir_seed.txt")),
    }
    ngspice(folder, decks)
    decks = {
        "blocks": BLOCKS.substitute(shared, nodeset=nodeset_include(folder, "blocks"), core=CORE,
                                    control=BLOCK_RUNS),
        "enkir": PIXEL.substitute(shared, title="transistors", include=transistors,
                                  nodeset=nodeset_include(folder, "enkir"), enkir=f"{ENKIR} enkir",
                                  control=Deck(PIXEL_RUNS).substitute(tag="model_yin")),
    }
    logs = ngspice(folder, decks)

    parameters, block = block_parameters(logs["blocks"], TEST, FREQUENCY)
    parameters["origin"] = origin(corner)
    parameters["corner"] = corner
    save_parameters(folder / PARAMETERS, parameters)
    (folder / "enkir_model.sp").write_text(model_netlist(parameters, parameters["origin"], ENKIR.split()[1:]))

    # the compiled model in the same pixel bench
    control = f"pre_osdi {osdi}\n" + Deck(PIXEL_RUNS).substitute(tag="model_va")
    logs.update(ngspice(folder, {"model": PIXEL.substitute(
        shared, title="verilog-a", include=".include enkir_model.sp", nodeset="",
        enkir=f"{ENKIR} enkir_model", control=control)}))

    model = code_admittances(logs["model"], "model_va")
    equation = model_admittance(parameters, FREQUENCY)
    departure = np.max(np.abs(model - equation))
    if departure > 1e-9:
        raise SystemExit(f"the compiled model departs from its equation by {departure * 1e6:.3g} uS")
    error, code = yin_error(model, code_admittances(logs["enkir"], "model_yin"))

    k = parameters["k"]
    print(f"yin_err_us = {error * 1e6:.4g}")
    print(f"worst_code = {code}")
    print(f"z_kohm = {parameters['z'] / 1e3:.5g}")
    print(f"r_kohm = {block['r'].max() / 1e3:.4g}")
    print(f"r_kohm_code32 = {block['r'][32] / 1e3:.4g}")
    print(f"r_model_kohm = {parameters['r'] / 1e3:.4g}")
    print(f"rout_mohm = {parameters['rout'] / 1e6:.4g}")
    print(f"c_pf = {parameters['c'] * 1e12:.4g}")
    print(f"vx_v = {parameters['vx']:.4g}")
    print(f"k_code0 = {k[0]:.5g}")
    print(f"k_code32 = {k[32]:.5g}")
    print(f"k_code63 = {k[63]:.5g}")


def write(target, source):
    parameters = load_parameters(source)
    text = model_netlist(parameters, parameters.get("origin", str(source)), ENKIR.split()[1:])
    Path(target).write_text(text)
    print(f"wrote {target} from {source}")


def main():
    parser = argparse.ArgumentParser(
        description="model bench; with --write, the model subcircuit from a tt run")
    parser.add_argument("--write", metavar="NETLIST", help="write the enkir_model subcircuit here and stop")
    parser.add_argument("--parameters", default="build/signoff/enkir/spec/model/tt/" + PARAMETERS,
                        help="the tt run's parameters, for --write")
    arguments = parser.parse_args()
    try:
        if arguments.write:
            write(arguments.write, arguments.parameters)
        else:
            bench()
    except MeasurementError as error:
        raise SystemExit(f"model: {error}")


if __name__ == "__main__":
    main()
