import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rule_margins.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (number, datatype), boxes in shapes.items():
        layer = layout.layer(number, datatype)
        for box in boxes:
            top.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def margins(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        cell, rule, _, value = line.split()
        assert cell == "probe"
        figures[rule] = None if value == "none" else float(value)
    return figures


def tie(x1, y1, x2, y2):
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1, y1, x2, y2)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# LU.b

def test_lu_b_met_on_the_diagonal(tmp_path):
    shapes = merge(tie(0, 0, 1, 1), {ACTIV: [(13, 9, 14, 10)]})
    figures = margins(write_gds(tmp_path / "met.gds", shapes))
    assert figures["lu_b_um"] == pytest.approx(20 - math.hypot(13, 9), abs=0.003)


def test_lu_b_missed(tmp_path):
    shapes = merge(tie(0, 0, 1, 1), {ACTIV: [(3, 0, 22, 1), (20, 15, 22, 17)]})
    figures = margins(write_gds(tmp_path / "missed.gds", shapes))
    assert figures["lu_b_um"] == pytest.approx(20 - math.hypot(21, 16), abs=0.003)


def test_lu_b_nearest_of_two_ties(tmp_path):
    shapes = merge(tie(0, 0, 1, 1), tie(40, 0, 41, 1), {ACTIV: [(3, 0, 38, 1)]})
    figures = margins(write_gds(tmp_path / "two.gds", shapes))
    assert figures["lu_b_um"] == pytest.approx(20 - 19.5, abs=0.003)


def test_lu_b_ignores_active_in_a_well(tmp_path):
    shapes = merge(tie(0, 0, 1, 1), {ACTIV: [(3, 0, 5, 1), (40, 0, 42, 1)], NWELL: [(39, -1, 43, 2)]})
    figures = margins(write_gds(tmp_path / "well.gds", shapes))
    assert figures["lu_b_um"] == pytest.approx(16.0, abs=0.003)


def test_lu_b_tie_inside_a_well_does_not_count(tmp_path):
    shapes = merge(tie(0, 0, 1, 1), {ACTIV: [(3, 0, 5, 1)], NWELL: [(-1, -1, 2, 2)]})
    path = write_gds(tmp_path / "welltie.gds", shapes)
    assert margins(path)["lu_b_um"] == -math.inf
    assert "no substrate tie" in run(path).stderr


def test_lu_b_none_without_n_active(tmp_path):
    path = write_gds(tmp_path / "ptaponly.gds", tie(0, 0, 1, 1))
    assert margins(path)["lu_b_um"] is None
    assert "probe lu_b_um: no N+ active" in run(path).stderr


# wide-line spacing

def wide_and_neighbour(layer, width, space, length=5.0, neighbour=0.2):
    return {layer: [(0, 0, width, length), (width + space, 0, width + space + neighbour, length)]}


def test_metal1_wide_met(tmp_path):
    shapes = merge(wide_and_neighbour(METAL1, 0.5, 0.25),
                   {METAL1: [(-0.3, 0, -0.1, 0.8), (10, 0, 10.2, 5), (10.38, 0, 10.58, 5)]})
    figures = margins(write_gds(tmp_path / "met.gds", shapes))
    assert figures["m1_e_um"] == pytest.approx(0.03, abs=1e-6)


def test_metal1_wide_missed(tmp_path):
    figures = margins(write_gds(tmp_path / "missed.gds", wide_and_neighbour(METAL1, 0.5, 0.2)))
    assert figures["m1_e_um"] == pytest.approx(-0.02, abs=1e-6)


def test_metal1_wide_notch_missed(tmp_path):
    shapes = {METAL1: [(0, 0, 0.6, 3), (0.8, 0, 1.0, 3), (0, 3, 1.0, 3.2)]}
    figures = margins(write_gds(tmp_path / "notch.gds", shapes))
    assert figures["m1_e_um"] == pytest.approx(-0.02, abs=1e-6)


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    path = write_gds(tmp_path / "narrow.gds", wide_and_neighbour(METAL1, 0.3, 0.2))
    assert margins(path)["m1_e_um"] is None
    assert "no Metal1 line wider than 0.3 um" in run(path).stderr


def test_metal1_wide_without_neighbour(tmp_path):
    path = write_gds(tmp_path / "alone.gds", {METAL1: [(0, 0, 0.5, 5), (0.7, 0, 0.9, 0.9)]})
    assert margins(path)["m1_e_um"] is None
    assert "no space beside a Metal1 line" in run(path).stderr


def test_upper_metals_met(tmp_path):
    shapes = merge(wide_and_neighbour(METAL2, 0.4, 0.3), wide_and_neighbour(METAL4, 0.4, 0.25))
    figures = margins(write_gds(tmp_path / "met.gds", shapes))
    assert figures["mn_e_um"] == pytest.approx(0.01, abs=1e-6)
    assert figures["m1_e_um"] is None


def test_upper_metals_missed(tmp_path):
    figures = margins(write_gds(tmp_path / "missed.gds", wide_and_neighbour(METAL3, 0.4, 0.23)))
    assert figures["mn_e_um"] == pytest.approx(-0.01, abs=1e-6)


def test_upper_metals_line_of_exactly_the_width_is_not_wide(tmp_path):
    figures = margins(write_gds(tmp_path / "narrow.gds", wide_and_neighbour(METAL2, 0.39, 0.2)))
    assert figures["mn_e_um"] is None


def test_metal1_ten_micron_met(tmp_path):
    figures = margins(write_gds(tmp_path / "met.gds", wide_and_neighbour(METAL1, 10.5, 0.7, length=12)))
    assert figures["m1_f_um"] == pytest.approx(0.1, abs=1e-6)
    assert figures["m1_e_um"] == pytest.approx(0.48, abs=1e-6)


def test_metal1_ten_micron_none_on_a_short_run(tmp_path):
    path = write_gds(tmp_path / "short.gds", {METAL1: [(0, 0, 10.5, 20), (11, 0, 11.2, 9)]})
    figures = margins(path)
    assert figures["m1_f_um"] is None
    assert figures["m1_e_um"] == pytest.approx(0.28, abs=1e-6)
    assert "over a run above 10 um" in run(path).stderr


def test_metal1_ten_micron_missed(tmp_path):
    figures = margins(write_gds(tmp_path / "missed.gds", wide_and_neighbour(METAL1, 10.5, 0.5, length=12)))
    assert figures["m1_f_um"] == pytest.approx(-0.1, abs=1e-6)


def test_upper_metals_ten_micron_met_and_missed(tmp_path):
    met = margins(write_gds(tmp_path / "met.gds", wide_and_neighbour(METAL5, 11, 0.65, length=12)))
    missed = margins(write_gds(tmp_path / "missed.gds", wide_and_neighbour(METAL5, 11, 0.45, length=12)))
    assert met["mn_f_um"] == pytest.approx(0.05, abs=1e-6)
    assert missed["mn_f_um"] == pytest.approx(-0.15, abs=1e-6)


def test_topmetal2_met_and_missed(tmp_path):
    met = margins(write_gds(tmp_path / "met.gds", wide_and_neighbour(TOPMETAL2, 6, 5.5, length=60, neighbour=2)))
    missed = margins(write_gds(tmp_path / "missed.gds", wide_and_neighbour(TOPMETAL2, 6, 4, length=60, neighbour=2)))
    assert met["tm2_br_um"] == pytest.approx(0.5, abs=1e-6)
    assert missed["tm2_br_um"] == pytest.approx(-1.0, abs=1e-6)


def test_one_line_for_each_rule(tmp_path):
    result = run(write_gds(tmp_path / "one.gds", tie(0, 0, 1, 1)))
    rules = [line.split()[1] for line in result.stdout.splitlines()]
    assert rules == ["lu_b_um", "m1_e_um", "mn_e_um", "m1_f_um", "mn_f_um", "tm2_br_um"]


# failures

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert result.stdout == ""


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read the layout" in result.stderr


def test_empty_top_cell(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", {}))
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_unresolved_layer_map(tmp_path):
    layers = tmp_path / "partial.lyp"
    layers.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                      "<source>1/0</source></properties></layer-properties>")
    result = run("--layers", layers, write_gds(tmp_path / "one.gds", tie(0, 0, 1, 1)))
    assert result.returncode != 0
    assert "no layer number for pSD.drawing" in result.stderr


def test_bad_file_fails_before_any_figure(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie(0, 0, 1, 1))
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
