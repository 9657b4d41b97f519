import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from enkir_meas import load_wrdata, read_rows
from enkir_meas.model import CODES, load_parameters, model_netlist

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
COMMITTED = ROOT / "model/enkir_model.sp"
OSDI = ROOT / "build/model/enkir.osdi"
RUNS = "build/signoff/enkir/spec/model/*/model_parameters.json"

DECK = """enkir model records, {name}
.lib {kit}/models/cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include {netlist}
.include {root}/benches/code_sweep.inc
.include {root}/benches/logic_idle.inc

vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vdd vdd 0 {{vdd}}
vss vss 0 0
iref vdd iref 10u

* pixel model, and an ammeter at the pin
vpix src 0 dc 1.5 ac 1
rpix src pixel 1k
cpix pixel 0 0.3p
vamm pixel in 0
xdut {ports} {name}

.control
set num_threads=1
pre_osdi {osdi}
set wr_singlescale
set appendwrite
let code = 0
while code < 64
  alter vcode dc = code
  set number = "$&code"
  let parts = vector(4)
  ac lin 1 100 100
  let zin = v(in) / i(vamm)
  let parts[0] = re(zin)
  let parts[1] = im(zin)
  destroy all
  ac lin 1 1meg 1meg
  let zin = v(in) / i(vamm)
  let parts[2] = re(zin)
  let parts[3] = im(zin)
  echo record_zin $number $&parts
  destroy all
  ac dec 20 1k 100meg
  let zmag = mag(v(in) / i(vamm))
  wrdata {name}_frequency.txt zmag
  destroy all
  let code = code + 1
end
.endc
.end
"""


def subcircuit(netlist):
    """Name and ports of the first subcircuit in a netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise SystemExit(f"{netlist}: no .subckt line")


def simulate(folder, name, netlist):
    subcircuit_name, ports = subcircuit(netlist)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=subcircuit_name, kit=KIT, netlist=netlist, root=ROOT,
                                ports=" ".join(ports), osdi=OSDI))
    (folder / f"{subcircuit_name}_frequency.txt").unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    if result.returncode or re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"{deck}: ngspice failed, see {log}")

    rows = read_rows(log, "record_zin", 5, count=CODES)
    if not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise SystemExit(f"{log}: record_zin rows do not hold codes 0 to 63 in order")
    zin_dc = rows[:, 1] + 1j * rows[:, 2]
    zin_1mhz = rows[:, 3] + 1j * rows[:, 4]

    # wrdata appends the 64 sweeps one after the other
    frequency, (magnitude,) = load_wrdata(folder / f"{subcircuit_name}_frequency.txt", 1)
    points = len(frequency) // CODES
    if points * CODES != len(frequency):
        raise SystemExit(f"{name}: {len(frequency)} sweep points do not split into {CODES} codes")
    return zin_dc, zin_1mhz, frequency[:points], magnitude.reshape(CODES, points)


def main():
    parser = argparse.ArgumentParser(description="the Verilog-A model's Zin records, as CSV")
    parser.add_argument("parameters", nargs="*", help=f"model bench parameter files (default {RUNS})")
    parser.add_argument("--out", default=str(ROOT / "build/records"))
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} is missing: make build/model/enkir.osdi")

    out = Path(arguments.out)
    folder = out / "run"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")

    ports = subcircuit(COMMITTED)[1]
    generated = COMMITTED.read_text().splitlines()[0].lstrip("* ")
    sources = [("tt_committed", f"model/enkir_model.sp, {generated}", COMMITTED)]
    files = arguments.parameters or sorted(ROOT.glob(RUNS))
    for path in files:
        parameters = load_parameters(path)
        corner = parameters.get("corner") or Path(path).parent.name
        origin = parameters.get("origin", str(path))
        netlist = folder / f"enkir_model_{corner}.sp"
        netlist.write_text(model_netlist(parameters, origin, ports, name=f"enkir_model_{corner}"))
        sources.append((corner, origin, netlist))

    note = "figures from the Verilog-A model (model/enkir.va), not from transistors"
    print(note)
    table = {}
    for label, origin, netlist in sources:
        zin_dc, zin_1mhz, frequency, magnitude = simulate(folder, label, netlist)
        table[label] = (zin_dc, zin_1mhz)

        target = out / f"model_zin_frequency_{label}.csv"
        with open(target, "w", newline="") as handle:
            handle.write(f"# {note}; parameters from {origin}\n")
            writer = csv.writer(handle)
            writer.writerow(["frequency_hz"] + [f"abs_zin_ohm_code{code}" for code in range(CODES)])
            for index, value in enumerate(frequency):
                writer.writerow([f"{value:.6g}"] + [f"{column:.6g}" for column in magnitude[:, index]])
        print(f"wrote {target} ({origin})")

    target = out / "model_zin_code.csv"
    with open(target, "w", newline="") as handle:
        handle.write(f"# {note}; zin at 100 Hz and abs(zin) at 1 MHz, each column one parameter set\n")
        writer = csv.writer(handle)
        labels = list(table)
        writer.writerow(["code"] + [f"zin_kohm_{label}" for label in labels]
                        + [f"abs_zin_1mhz_kohm_{label}" for label in labels])
        for code in range(CODES):
            writer.writerow([code] + [f"{table[label][0][code].real / 1e3:.5g}" for label in labels]
                            + [f"{abs(table[label][1][code]) / 1e3:.5g}" for label in labels])
    print(f"wrote {target}")
    for label, (zin_dc, _) in table.items():
        print(f"{label}: zin from {zin_dc[0].real / 1e3:.4g} kohm at code 0 "
              f"to {zin_dc[63].real / 1e3:.4g} kohm at code 63 (model)")


if __name__ == "__main__":
    main()
