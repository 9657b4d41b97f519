import math
import re
from pathlib import Path

from .common import MeasurementError
from .step import settle_time
from .wrdata import load_wrdata

# the flow's liberty corners and their supplies
LIBERTY = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
LEAKAGE_LINE = re.compile(r"^leakage_(\w+)_nw = (\S+)$")

PIN_TOLERANCE = 0.01
PIN_FLOOR = 20e-9
SUPPLY_TOLERANCE = 0.01
CIN_BAND = 1e-3


def wake_time(path, release, supply, pin, vcin):
    """Seconds from the release of pd until the supply current, the pin current and V(cin) of
    the wrdata file (time, supply, pin, vcin) all stay in their bands about the values of a
    run that never powered down: 1% of the supply current, 1% of the pin current or 20 nA,
    whichever is larger, and 1 mV. A trace still outside at the end gives the whole window,
    with settled False."""
    time, traces = load_wrdata(path, 3)
    bands = (SUPPLY_TOLERANCE * abs(supply), max(PIN_TOLERANCE * abs(pin), PIN_FLOOR), CIN_BAND)
    if not bands[0] > 0:
        raise MeasurementError(f"{path}: the reference supply current is {supply!r}")
    if release <= time[0] or release >= time[-1]:
        raise MeasurementError(f"{path}: release at {release:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    worst_seconds, all_settled = 0.0, True
    for trace, reference, band in zip(traces, (supply, pin, vcin), bands):
        if not math.isfinite(reference):
            raise MeasurementError(f"{path}: reference {reference!r}")
        # the step's start only names the trace's level at the release; the band is absolute
        start = reference + 2 * band
        seconds, settled = settle_time(time, trace, release, time[-1], start, reference, band=band)
        worst_seconds = max(worst_seconds, seconds)
        all_settled = all_settled and settled
    return worst_seconds, all_settled


def liberty_corner(process, temperature):
    """The liberty corner whose leakage bounds the logic's at a process and temperature: the
    slow cells (125 C) when hot or at ss, the fast cells (-40 C) at ff, else the typical."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise MeasurementError(f"no liberty corner for the process {process!r}")
    if temperature > 30 or process == "ss":
        return "slow"
    if process == "ff":
        return "fast"
    return "typ"


def logic_leakage(path, process, temperature):
    """The trim logic's leakage current in A at a process and temperature, from the flow's record
    of its power report (lines 'leakage_CORNER_nw = VALUE' of the liberty corners, comments
    after #)."""
    path = Path(path)
    wanted = liberty_corner(process, temperature)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = LEAKAGE_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: expected 'leakage_CORNER_nw = VALUE', got {line!r}")
        try:
            watts = float(match[2]) * 1e-9
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not numeric: {line!r}") from None
        if not (math.isfinite(watts) and watts >= 0):
            raise MeasurementError(f"{path}:{number}: out of range: {line!r}")
        found[match[1]] = watts
    if wanted not in found:
        raise MeasurementError(f"{path}: no line for the {wanted} cells")
    return found[wanted] / LIBERTY[wanted]
