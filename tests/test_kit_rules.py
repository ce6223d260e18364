import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

RULE_NAMES = ["lu_b"] + [rule.name for rule in kit_rules.SPACE_RULES]
SIDES = ["right", "left", "above", "below"]


# Drawing helpers
def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    return kit_rules.measure(write_gds(tmp_path / "case.gds", shapes))


def only(name, count):
    expected = dict.fromkeys(RULE_NAMES, 0)
    expected[name] = count
    return expected


def place(box, side):
    # The pair is drawn with the neighbour to the right, then mirrored or turned
    left, bottom, right, top = box
    if side == "right":
        return box
    if side == "left":
        return (-right, bottom, -left, top)
    if side == "above":
        return (bottom, left, top, right)
    return (bottom, -right, top, -left)


def line_pair(layer, width, length, gap, run, side, neighbour_width):
    wide = (0.0, 0.0, width, length)
    neighbour = (width + gap, 0.0, width + gap + neighbour_width, run)
    return [(layer, place(wide, side)), (layer, place(neighbour, side))]


def tie(x, y):
    return [(ACTIV, (x - 0.5, y - 0.5, x + 0.5, y + 0.5)),
            (PSD, (x - 0.7, y - 0.7, x + 0.7, y + 0.7)),
            (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def nplus_at(distance, side, size=1.0):
    # An N+ box whose far edge is the given distance from the tie at the origin
    return (ACTIV, place((0.5 + distance - size, -0.5, 0.5 + distance, 0.5), side))


# LU.b
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_distance(tmp_path, side, distance, count):
    assert measure(tmp_path, tie(0, 0) + [nplus_at(distance, side)]) == only("lu_b", count)


def test_lu_b_counts_far_part_of_long_area(tmp_path):
    shapes = tie(0, 0) + [nplus_at(20.1, "right", size=15.0)]
    assert measure(tmp_path, shapes) == only("lu_b", 1)


def test_lu_b_ignores_area_in_nwell(tmp_path):
    shapes = tie(0, 0) + [nplus_at(40.0, "right"), (NWELL, (35.0, -5.0, 45.0, 6.0))]
    assert measure(tmp_path, shapes) == only("lu_b", 0)


def test_lu_b_tie_needs_contact(tmp_path):
    shapes = tie(0, 0)[:2] + [nplus_at(5.0, "right")]
    assert measure(tmp_path, shapes) == only("lu_b", 1)


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-3.0, -3.0, 4.0, 4.0)), nplus_at(10.0, "right")]
    assert measure(tmp_path, shapes) == only("lu_b", 1)


def test_lu_b_nearest_of_two_ties(tmp_path):
    shapes = tie(0, 0) + tie(55.0, 0) + [nplus_at(40.0, "right")]
    assert measure(tmp_path, shapes) == only("lu_b", 0)


# Metal1 to Metal5 wide lines
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.22, 0)])
def test_metal1_wide_space(tmp_path, side, gap, count):
    shapes = line_pair(METAL1, 0.31, 1.1, gap, 1.1, side, 0.2)
    assert measure(tmp_path, shapes) == only("metal1_wide_space", count)


@pytest.mark.parametrize("side", SIDES)
def test_metal1_narrow_line(tmp_path, side):
    shapes = line_pair(METAL1, 0.29, 1.1, 0.21, 1.1, side, 0.2)
    assert measure(tmp_path, shapes) == only("metal1_wide_space", 0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("run, count", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, side, run, count):
    shapes = line_pair(METAL1, 0.31, 3.0, 0.21, run, side, 0.2)
    assert measure(tmp_path, shapes) == only("metal1_wide_space", count)


def test_metal1_two_wide_lines_count_once(tmp_path):
    shapes = line_pair(METAL1, 0.31, 1.1, 0.21, 1.1, "right", 0.31)
    assert measure(tmp_path, shapes) == only("metal1_wide_space", 1)


def test_metal1_wide_part_of_line_sets_run(tmp_path):
    # Only 0.6 um of the left line is wide, so the run beside the wide part is short
    shapes = [(METAL1, (0.0, 0.0, 0.31, 0.6)), (METAL1, (0.0, 0.6, 0.2, 3.0)),
              (METAL1, (0.52, 0.0, 0.72, 3.0))]
    assert measure(tmp_path, shapes) == only("metal1_wide_space", 0)


@pytest.mark.parametrize("name, layer", [("metal2_wide_space", METAL2),
                                         ("metal3_wide_space", METAL3),
                                         ("metal4_wide_space", METAL4),
                                         ("metal5_wide_space", METAL5)])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, length, gap, run, count", [
    (0.40, 1.1, 0.23, 1.1, 1),
    (0.40, 1.1, 0.24, 1.1, 0),
    (0.38, 1.1, 0.23, 1.1, 0),
    (0.40, 3.0, 0.23, 0.9, 0),
])
def test_metaln_wide_space(tmp_path, name, layer, side, width, length, gap, run, count):
    shapes = line_pair(layer, width, length, gap, run, side, 0.2)
    assert measure(tmp_path, shapes) == only(name, count)


# Lines past 10 um
@pytest.mark.parametrize("layer", [METAL1, METAL3, METAL5])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.6, 0)])
def test_metal_10um_space(tmp_path, layer, side, gap, count):
    shapes = line_pair(layer, 10.1, 10.1, gap, 10.1, side, 0.2)
    assert measure(tmp_path, shapes) == only("metal_10um_space", count)


@pytest.mark.parametrize("layer", [METAL1, METAL4])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, length, run", [(10.1, 20.0, 9.9), (9.9, 20.0, 10.1)])
def test_metal_10um_needs_width_and_run(tmp_path, layer, side, width, length, run):
    shapes = line_pair(layer, width, length, 0.59, run, side, 0.2)
    assert measure(tmp_path, shapes) == only("metal_10um_space", 0)


def test_metal_10um_gap_below_both_limits(tmp_path):
    shapes = line_pair(METAL2, 10.1, 10.1, 0.23, 10.1, "right", 0.2)
    expected = only("metal_10um_space", 1)
    expected["metal2_wide_space"] = 1
    assert measure(tmp_path, shapes) == expected


# TopMetal2
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, length, gap, run, count", [
    (5.1, 50.1, 4.9, 50.1, 1),
    (5.1, 50.1, 5.0, 50.1, 0),
    (4.9, 50.1, 4.9, 50.1, 0),
    (5.1, 80.0, 4.9, 49.9, 0),
])
def test_topmetal2_wide_space(tmp_path, side, width, length, gap, run, count):
    shapes = line_pair(TOPMETAL2, width, length, gap, run, side, 2.0)
    assert measure(tmp_path, shapes) == only("topmetal2_wide_space", count)


# Inputs that cannot be checked
def test_missing_gds(tmp_path):
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.measure(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.measure(path)


def test_gds_without_cells(tmp_path):
    path = tmp_path / "nocells.gds"
    db.Layout().write(str(path))
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.measure(path)


def test_gds_with_empty_cell(tmp_path):
    with pytest.raises(kit_rules.LayoutError):
        measure(tmp_path, [])


def test_unknown_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", line_pair(METAL1, 0.31, 1.1, 0.22, 1.1, "right", 0.2))
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.measure(path, "nokit")


# Command line
def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", line_pair(METAL1, 0.31, 1.1, 0.22, 1.1, "right", 0.2))
    result = run_script(clean)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines == [f"{name} = 0" for name in RULE_NAMES] + ["total = 0"]

    failing = write_gds(tmp_path / "failing.gds", line_pair(METAL1, 0.31, 1.1, 0.21, 1.1, "left", 0.2))
    result = run_script(failing, "TOP")
    assert result.returncode == 1
    assert "metal1_wide_space = 1" in result.stdout.splitlines()
    assert "total = 1" in result.stdout.splitlines()

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(11).randbytes(2048))
    for arguments in [(tmp_path / "absent.gds",), (garbled,), ()]:
        result = run_script(*arguments)
        assert result.returncode not in (0, 1), arguments
        assert "total = 0" not in result.stdout
