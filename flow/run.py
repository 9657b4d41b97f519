import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "enkir_trim"
PLATFORM = "ihp-sg13g2"
CORES = 2


def fail(message):
    sys.exit(f"flow: {message}")


def load_json(path):
    if not path.is_file():
        fail(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"unreadable {path}: {error}")


def metric(metrics, key, path):
    if key not in metrics:
        fail(f"no {key} in {path}")
    return float(metrics[key])


def worst_paths(report):
    """Slack and corner of each worst path that the final report prints, by path type."""
    if not report.is_file():
        fail(f"missing {report}")
    found = {"min": [], "max": []}
    for block in report.read_text().split("Startpoint:")[1:]:
        path_type = re.search(r"^Path Type: (min|max)$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if path_type and corner and slack:
            found[path_type.group(1)].append((float(slack.group(1)), corner.group(1)))
    if not found["min"] or not found["max"]:
        fail(f"no min and max paths in {report}")
    return {kind: min(paths) for kind, paths in found.items()}


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"

    # every run starts empty, so that no stale stage is taken for a new one
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # make runs in the work folder, since some steps write into the current one
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    # yosys-abc hangs on a long TMPDIR when TERM is unset, as it can be in ci
    environment = dict(os.environ, TMPDIR="/tmp")

    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        fail(f"make ended with code {result.returncode}, see {work / 'flow.log'}")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    final = load_json(logs / "6_report.json")
    setup = metric(final, "finish__timing__setup__ws", logs / "6_report.json")
    hold = metric(final, "finish__timing__hold__ws", logs / "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
    area = metric(final, "finish__design__instance__area__stdcell", logs / "6_report.json")

    # the metrics take the worst over both corners; the paths name the corner
    paths = worst_paths(reports / "6_finish.rpt")
    for kind, figure in (("max", setup), ("min", hold)):
        if abs(paths[kind][0] - figure) > 0.011:
            fail(f"{kind} slack {paths[kind][0]} in 6_finish.rpt against {figure} in 6_report.json")

    route = load_json(logs / "5_2_route.json")
    drc = metric(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets", logs / "5_2_route.json")

    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"missing {drc_report}")
    listed = len(re.findall(r"violation type:", drc_report.read_text()))
    if listed != drc:
        fail(f"{listed} violations in {drc_report} against {drc:.0f} in 5_2_route.json")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna_nets:.0f}")
    print(f"route_drc = {drc:.0f}")
    print(f"antenna_nets = {antenna_nets:.0f}")
    print(f"cells = {cells:.0f}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"flow_seconds = {seconds:.0f}")
    print(f"setup corner {paths['max'][1]}, hold corner {paths['min'][1]}")


if __name__ == "__main__":
    main()
