import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "enkir_trim.sv"
# the clock gate's model and its primitives, from the kit
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELLS = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
TESTS = {
    "trim_bench": ("tests/logic/trim_bench.sv", "failures"),
    "reset_test": ("tests/logic/reset_test.sv", "unknown_outputs"),
}


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed with code {result.returncode}, see {log}")
    return result.stdout


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (source, figure) in TESTS.items():
        image = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), source, str(DESIGN), *map(str, CELLS)],
            folder / f"{name}_build.log")
        output = run(["vvp", "-n", str(image)], folder / f"{name}.log")
        found = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"{name}: no single '{figure} = N' line, see {folder / (name + '.log')}")
        figures[figure] = int(found[0])

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
