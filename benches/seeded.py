import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# a failed gmin or source stepping is followed by ngspice's transient operating point, and only
# an error line says that this failed too
FAILED = re.compile(r"^\s*error\b|singular matrix|timestep too small",
                    re.IGNORECASE | re.MULTILINE)
BENCH_NODE = re.compile(r"^(code|[bpd]\d)$")
# the dac's code lines follow the pins through their transmission gates; held at code 0's
# levels while the seed is imposed, they kept every operating point beyond code 1 at fast
# from converging without gmin stepping
CODE_LINE = re.compile(r"\.xdac\.e\d+b?$")
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+\s*$")

# runs a bench deck of benches/ twice: once for one operating point at code 0, whose node
# voltages become .nodeset lines, then whole with them. every operating point of the deck then
# starts near its solution: from scratch, one operating point of the whole circuit takes about
# 1300 newton iterations of gmin stepping, and from the seed 20 to 150 at every corner.
SEED = """.control
set num_threads=1
alter vcode dc = 0
op
wrnodev seed.txt
.endc
.end
"""


def circuit(name):
    """The deck's circuit with its includes made absolute, and its control section apart."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, rest = text.partition("\n")
    if ".control" not in rest:
        raise SystemExit(f"benches/{name}.sp has no control section")
    body, _, control = rest.partition(".control")

    def absolute(match):
        path = match.group(1)
        base = ROOT / "benches"
        return f".include {(base / path).resolve()}"

    body = re.sub(r"^\.include\s+(\S+)", absolute, body, flags=re.MULTILINE)
    head = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"])
    return head + "\n" + body, ".control" + control


def side_by_side(folder, decks, failed=FAILED):
    """Writes the decks and runs them, one ngspice each, side by side; fails on any run whose
    exit code is not 0 or whose output matches the pattern failed. Returns their logs."""
    runs = []
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        # ngspice's notes go to stderr unbuffered and would land inside the deck's echoed rows
        log, err = open(folder / f"{name}.log", "w"), open(folder / f"{name}.err", "w")
        runs.append((name, log, err, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                      stdout=log, stderr=err)))
    failures = []
    for name, log, err, process in runs:
        process.wait()
        log.close()
        err.close()
        text = "".join((folder / f"{name}.{kind}").read_text(errors="replace") for kind in ("log", "err"))
        problem = failed.search(text)
        if process.returncode or problem:
            reason = problem.group(0).strip() if problem else f"exit code {process.returncode}"
            failures.append(f"{name}.sp: {reason} (see {folder / name}.log and .err)")
    if failures:
        raise SystemExit("simulation failed: " + "; ".join(failures))
    return {name: folder / f"{name}.log" for name in decks}


def ngspice(folder, name, text):
    side_by_side(folder, {name: text})


def nodesets(folder, seed="seed.txt", out="nodeset.inc"):
    """The seed run's node voltages as .nodeset lines, leaving out the bench's code pins and
    the dac's code lines."""
    lines = []
    for line in (folder / seed).read_text().splitlines():
        match = re.match(r"^\.ic v\((\S+)\)\s*=\s*(\S+)", line)
        if match and not BENCH_NODE.match(match[1]) and not CODE_LINE.search(match[1]):
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise SystemExit(f"{folder / seed}: the seed run wrote no node voltages")
    (folder / out).write_text("\n".join(lines) + "\n")


def run_post(folder, name):
    """The bench's own post on the folder; its figures and its exit code are the bench's."""
    post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_post.py")], cwd=folder,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    sys.exit(post.returncode)


def main():
    name = sys.argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    body, control = circuit(name)
    ngspice(folder, "seed", body + SEED)
    nodesets(folder)
    ngspice(folder, "run", body + ".include nodeset.inc\n" + control)
    # figures that the deck echoes itself, as signoff reads them from a deck's log
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if FIGURE.match(line):
            print(line.strip())
    run_post(folder, name)


if __name__ == "__main__":
    main()
