import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from layers import LAYERS  # noqa: E402


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    return python


def write(path, shapes, tops=1):
    """A GDS with one top cell holding shapes [(layer name, x0, y0, x1, y1)], um."""
    library = gdstk.Library()
    for index in range(tops):
        cell = library.new_cell(f"top{index}")
        for name, x0, y0, x1, y1 in shapes:
            layer, datatype = LAYERS[name]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def run(path):
    result = subprocess.run([klayout_python(), str(ROOT / "layout" / "rules.py"), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


def measure(tmp_path, shapes):
    code, figures = run(write(tmp_path / "case.gds", shapes + [("Metal1", -50, -50, -49, -49)]))
    assert code == 0
    return figures


# substrate ties

def n_plus(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size)]


def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.03, y - 0.03, x + size + 0.03, y + size + 0.03)]


@pytest.mark.parametrize("gap, distance", [(18.9, 19.9), (19.1, 20.1)])
def test_tie_distance_near_the_limit(tmp_path, gap, distance):
    # the far edge of a 1 um N+ area is 1 um beyond the gap
    figures = measure(tmp_path, n_plus(0, 0) + tie(1 + gap, 0))
    assert figures["largest_tie_distance_um"] == pytest.approx(distance, abs=0.01)
    assert (figures["largest_tie_distance_um"] <= 20.0) == (distance < 20.0)


@pytest.mark.parametrize("order", [(5.0, 15.0), (15.0, 5.0)])
def test_tie_distance_takes_the_worst_area(tmp_path, order):
    shapes = []
    for index, gap in enumerate(order):
        x = 100.0 * index
        shapes += n_plus(x, 0) + tie(x + 1 + gap, 0)
    figures = measure(tmp_path, shapes)
    assert figures["largest_tie_distance_um"] == pytest.approx(16.0, abs=0.01)
    assert figures["n_plus_areas"] == 2


def test_tie_distance_is_euclidean(tmp_path):
    # the N+ corner is 12 um across and 16 um up from the tie's corner
    figures = measure(tmp_path, n_plus(-1, -1) + tie(12, 16))
    assert figures["largest_tie_distance_um"] == pytest.approx(math.hypot(13, 17), abs=0.01)


def test_n_plus_in_a_well_is_not_measured(tmp_path):
    shapes = n_plus(0, 0) + tie(3, 0) + n_plus(60, 0) + [("NWell", 58, -2, 63, 3)]
    figures = measure(tmp_path, shapes)
    assert figures["largest_tie_distance_um"] == pytest.approx(3.0, abs=0.01)
    assert figures["n_plus_areas"] == 1


def test_n_plus_without_any_tie_fails(tmp_path):
    code, _ = run(write(tmp_path / "case.gds", n_plus(0, 0) + [("Metal1", 5, 5, 6, 6)]))
    assert code != 0


# wide-metal spacing

def pair(metal, width, space, run, length=None):
    """A wide line and a narrow one beside it; the narrow line's length is the run."""
    length = length or run + 4.0
    narrow = 2.0 if metal == "TopMetal2" else 0.2
    return [(metal, 0.0, 0.0, width, length),
            (metal, width + space, 2.0, width + space + narrow, 2.0 + run)]


@pytest.mark.parametrize("width, space, run, violations", [
    (0.31, 0.215, 1.05, 1),
    (0.31, 0.225, 1.05, 0),
    (0.31, 0.215, 0.95, 0),
    (0.30, 0.215, 1.05, 0),
])
def test_metal1_wide_space(tmp_path, width, space, run, violations):
    figures = measure(tmp_path, pair("Metal1", width, space, run))
    assert figures["metal1_wide_violations"] == violations
    assert figures["spacing_violations"] == violations


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, violations", [
    (0.40, 0.235, 1.05, 1),
    (0.40, 0.245, 1.05, 0),
    (0.40, 0.235, 0.95, 0),
    (0.39, 0.235, 1.05, 0),
])
def test_upper_metal_wide_space(tmp_path, metal, width, space, run, violations):
    figures = measure(tmp_path, pair(metal, width, space, run))
    assert figures["metal2_5_wide_violations"] == violations
    assert figures["spacing_violations"] == violations


@pytest.mark.parametrize("metal", ["Metal1", "Metal4"])
@pytest.mark.parametrize("width, space, run, violations", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.61, 10.1, 0),
    (10.1, 0.59, 9.9, 0),
    (10.0, 0.59, 10.1, 0),
])
def test_very_wide_space(tmp_path, metal, width, space, run, violations):
    figures = measure(tmp_path, pair(metal, width, space, run))
    assert figures["metal1_5_very_wide_violations"] == violations


@pytest.mark.parametrize("width, space, run, violations", [
    (5.1, 4.9, 50.5, 1),
    (5.1, 5.1, 50.5, 0),
    (5.1, 4.9, 49.5, 0),
    (5.0, 4.9, 50.5, 0),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, violations):
    figures = measure(tmp_path, pair("TopMetal2", width, space, run))
    assert figures["topmetal2_wide_violations"] == violations
    assert figures["spacing_violations"] == violations


def test_violations_add_up_over_rules(tmp_path):
    shapes = pair("Metal1", 0.31, 0.215, 1.05)
    shapes += [(name, x + 20.0, y0, x1 + 20.0, y1) for name, x, y0, x1, y1 in pair("Metal3", 0.40, 0.235, 1.05)]
    figures = measure(tmp_path, shapes)
    assert figures["spacing_violations"] == 2


# inputs it cannot read

def test_missing_layout_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    code, figures = run(path)
    assert code != 0 and not figures


def test_two_top_cells_fail(tmp_path):
    code, figures = run(write(tmp_path / "case.gds", [("Metal1", 0, 0, 1, 1)], tops=2))
    assert code != 0 and not figures


def test_layout_without_metal1_fails(tmp_path):
    code, figures = run(write(tmp_path / "case.gds", [("Metal2", 0, 0, 1, 1)]))
    assert code != 0 and not figures


def test_netlist_of_another_cell_fails(tmp_path):
    layout = write(tmp_path / "case.gds", [("Metal1", 0, 0, 1, 1)])
    ours, theirs = tmp_path / "ours.spice", tmp_path / "theirs.spice"
    ours.write_text(".subckt top0 a b\n.ends top0\n")
    theirs.write_text(".subckt top1 a b\n.ends top1\n")
    for netlist, expected in ((ours, 0), (theirs, 2)):
        result = subprocess.run([klayout_python(), str(ROOT / "layout" / "rules.py"), str(layout),
                                 "--netlist", str(netlist)], capture_output=True, text=True)
        assert result.returncode == expected
