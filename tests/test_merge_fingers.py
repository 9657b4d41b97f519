import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def value(line, name):
    return float(re.search(rf"\b{name}=(\S+)", line).group(1))


def test_parallel_fingers_become_one_device_with_their_count():
    text = CASE.read_text()
    merged = devices(merge(text))
    assert sorted(merged) == ["X0", "X2", "X3"]
    assert value(merged["X0"], "m") == 2
    assert merged["X0"].split()[1:4] == ["a", "g", "b"]


def test_swapped_finger_brings_its_areas_with_it():
    text = CASE.read_text()
    line = devices(merge(text))["X0"]
    # X1 is b-g-a: its source area 1p belongs to a, its drain area 3p to b
    assert value(line, "ad") == pytest.approx(1e-12)
    assert value(line, "as") == pytest.approx(2.5e-12)
    assert value(line, "pd") == pytest.approx(4e-6)
    assert value(line, "ps") == pytest.approx(7e-6)


def test_other_geometry_and_capacitors_stay():
    text = CASE.read_text()
    out = merge(text)
    assert "w=1.5u l=1u pre_layout=0 m=1" in devices(out)["X2"]
    assert "Cw0 a b 1e-15" in out
    assert out.splitlines()[1] == ".subckt probe a b g vss"


def test_unexpected_parameters_fail():
    with pytest.raises(SystemExit):
        merge((ROOT / "tests" / "cases" / "merge_fingers_unknown.spice").read_text())
