import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from seeded import circuit, run_post, side_by_side

# the function bench's deck in its five parts, each one ngspice, side by side: the dc sweeps
# of the low and the high codes at the two source levels and beside v(cin), and the transient.
# one after the other they took 14 min at cold; the longest part alone is the transient
JOINED = {
    "function_dc.txt": ("function_dc_low.txt", "function_dc_high.txt"),
    "function_residual.txt": ("function_residual_low.txt", "function_residual_high.txt"),
}


def parts(control):
    """The control section's parts, by their '*part NAME' markers."""
    found = {}
    name = None
    for line in control.splitlines():
        match = re.match(r"^\*part\s+(\S+)", line)
        if match:
            name = match[1]
            found[name] = []
        elif name and line.strip() not in (".endc", ".end"):
            found[name].append(line)
    if not found:
        raise SystemExit("benches/function.sp has no '*part' markers")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    body, control = circuit("function")
    side_by_side(folder, {name: body + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
                          for name, lines in parts(control).items()})

    for joined, pieces in JOINED.items():
        (folder / joined).write_text("".join((folder / piece).read_text() for piece in pieces))
    run_post(folder, "function")


if __name__ == "__main__":
    main()
