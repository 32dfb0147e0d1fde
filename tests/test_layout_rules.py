import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes, cell_name="top"):
    """shapes: (layer, x1, y1, x2, y2) in um, written in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, cell_name="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), cell_name],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def tie(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size), (PSD, x, y, x + size, y + size)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# a tied transistor 2 um from its tie, far from every metal test
TIED = tie(-100, -100) + nplus(-98, -100, -97, -99)


def layout_with_metal(tmp_path, shapes):
    return write(tmp_path / "case.gds", TIED + shapes)


# LU.b

def test_lu_b_area_25um_from_its_only_tie(tmp_path):
    code, figures, _ = run(write(tmp_path / "case.gds", tie(0, 0) + nplus(21, 0, 26, 1) + [(METAL1, 0, 5, 1, 6)]))
    assert figures["lu_b_max_distance_um"] == 25.0
    assert figures["lu_b_margin_um"] == -5.0
    assert code == 1


def test_lu_b_diagonal_distance(tmp_path):
    # farthest corner (16, 21) against the tie corner (1, 1): 15 by 20 um
    code, figures, _ = run(write(tmp_path / "case.gds", tie(0, 0) + nplus(15, 20, 16, 21) + [(METAL1, 0, 5, 1, 6)]))
    assert figures["lu_b_max_distance_um"] == pytest.approx(25.0, abs=0.002)
    assert code == 1


def test_lu_b_farthest_point_between_two_ties(tmp_path):
    # the bar's corners touch the ties, and its middle is 30 um from both
    shapes = tie(0, 0) + tie(61, 0) + nplus(1, 0, 61, 1) + [(METAL1, 0, 5, 1, 6)]
    code, figures, _ = run(write(tmp_path / "case.gds", shapes))
    assert figures["lu_b_max_distance_um"] == 30.0
    assert figures["lu_b_margin_um"] == -10.0
    assert code == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_area_in_either_order(tmp_path, order):
    near = tie(0, 0) + nplus(12, 0, 13, 0.5)
    far = tie(0, 100) + nplus(18, 100, 19, 100.5)
    code, figures, _ = run(write(tmp_path / "case.gds", (near + far if order == 1 else far + near)
                                 + [(METAL1, 0, 5, 1, 6)]))
    assert figures["lu_b_nplus_areas"] == 2
    assert figures["lu_b_max_distance_um"] == 18.0
    assert figures["lu_b_margin_um"] == 2.0
    assert code == 0


def test_lu_b_area_without_tie_fails(tmp_path):
    code, figures, _ = run(write(tmp_path / "case.gds", nplus(0, 0, 1, 1) + [(METAL1, 0, 5, 1, 6)]))
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_margin_um"] == -math.inf
    assert code == 1


def test_lu_b_layer_derivation(tmp_path):
    shapes = tie(0, 0) + nplus(9, 0, 11, 1) + [(METAL1, 0, 5, 1, 6)]
    # P+ inside NWell beside the N+ area is no tie
    shapes += tie(12, 0) + [(NWELL, 11.5, -0.5, 13.5, 1.5)]
    # Activ inside NWell, under nSD:block or under PWell:block is no N+ area to judge
    shapes += nplus(40, 0, 41, 1) + [(NWELL, 39.5, -0.5, 41.5, 1.5)]
    shapes += nplus(50, 0, 51, 1) + [(NSD_BLOCK, 49.5, -0.5, 51.5, 1.5)]
    shapes += nplus(60, 0, 61, 1) + [(PWELL_BLOCK, 59.5, -0.5, 61.5, 1.5)]
    code, figures, _ = run(write(tmp_path / "case.gds", shapes))
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_max_distance_um"] == 10.0
    assert code == 0


# Metal1, wider than 0.3 um

@pytest.mark.parametrize("space, margin, exit_code", [(0.22, 0.0, 0), (0.215, -0.005, 1)])
def test_metal1_narrow_neighbour_at_and_inside_the_bound(tmp_path, space, margin, exit_code):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.5 + space, 0, 0.66 + space, 5)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["metal1_wide_lines"] == 1
    assert figures["metal1_wide_space_um"] == space
    assert figures["metal1_wide_space_margin_um"] == margin
    assert code == exit_code


@pytest.mark.parametrize("width, wide", [(0.3, False), (0.305, True)])
def test_metal1_wide_means_wider_than_0_3um(tmp_path, width, wide):
    shapes = [(METAL1, 0, 0, width, 5), (METAL1, width + 0.2, 0, width + 0.36, 5)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["metal1_wide_lines"] == (1 if wide else 0)
    if wide:
        assert figures["metal1_wide_space_margin_um"] == pytest.approx(-0.02)
        assert code == 1
    else:
        assert "metal1_wide_space_margin_um" not in figures
        assert code == 0


@pytest.mark.parametrize("run_length, judged", [(1.0, False), (1.005, True)])
def test_metal1_run_must_exceed_1um(tmp_path, run_length, judged):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 1, 0.86, 1 + run_length)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    if judged:
        assert figures["metal1_wide_space_margin_um"] == pytest.approx(-0.02)
        assert code == 1
    else:
        assert figures["metal1_wide_neighbours"] == 0
        assert "metal1_wide_space_margin_um" not in figures
        assert code == 0


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_worst_neighbour_in_either_order(tmp_path, order):
    left = (METAL1, -0.41, 0, -0.25, 5)
    right = (METAL1, 0.73, 0, 0.89, 5)
    neighbours = [left, right][::order]
    code, figures, _ = run(layout_with_metal(tmp_path, [(METAL1, 0, 0, 0.5, 5)] + neighbours))
    assert figures["metal1_wide_space_um"] == 0.23
    assert figures["metal1_wide_space_margin_um"] == pytest.approx(0.01)
    assert code == 0


def test_metal1_notch_of_one_shape(tmp_path):
    # a wide arm and a narrow arm of one shape, 0.2 um apart
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0, 5, 0.86, 5.5), (METAL1, 0.7, 0, 0.86, 5)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["metal1_wide_space_um"] == 0.2
    assert code == 1


# Metal2 to Metal5, wider than 0.39 um

@pytest.mark.parametrize("width, wide", [(0.39, False), (0.395, True)])
def test_metal2_wide_means_wider_than_0_39um(tmp_path, width, wide):
    shapes = [(METAL2, 0, 0, width, 5), (METAL2, width + 0.22, 0, width + 0.42, 5)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["metal2_wide_lines"] == (1 if wide else 0)
    assert code == (1 if wide else 0)


@pytest.mark.parametrize("space, margin, exit_code", [(0.24, 0.0, 0), (0.235, -0.005, 1)])
def test_metal4_narrow_neighbour_at_and_inside_the_bound(tmp_path, space, margin, exit_code):
    shapes = [(METAL4, 0, 0, 0.5, 5), (METAL4, 0.5 + space, 0, 0.7 + space, 5)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["metal2_5_wide_space_margin_um"] == margin
    assert code == exit_code


@pytest.mark.parametrize("layers", [(METAL3, METAL5), (METAL5, METAL3)])
def test_metal2_5_worst_layer_in_either_order(tmp_path, layers):
    tight, loose = layers
    shapes = [(tight, 0, 0, 0.5, 5), (tight, 0.76, 0, 0.96, 5), (loose, 0, 0, 0.5, 5), (loose, 0.8, 0, 1.0, 5)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["metal2_wide_lines"] == 0
    assert figures["metal4_wide_lines"] == 0
    assert figures["metal2_5_wide_space_margin_um"] == pytest.approx(0.02)
    assert code == 0


# wider than 10 um, run above 10 um

@pytest.mark.parametrize("order", [1, -1])
def test_10um_rule_worst_layer_in_either_order(tmp_path, order):
    metal1 = [(METAL1, 0, 0, 12, 12), (METAL1, 12.5, 0, 12.7, 12)]
    metal4 = [(METAL4, 0, 0, 12, 12), (METAL4, 12.55, 0, 12.75, 12)]
    code, figures, _ = run(layout_with_metal(tmp_path, (metal1 + metal4) if order == 1 else (metal4 + metal1)))
    assert figures["metal1_10um_space_um"] == 0.5
    assert figures["metal4_10um_space_um"] == 0.55
    assert figures["metal_10um_space_margin_um"] == pytest.approx(-0.1)
    assert figures["metal1_wide_space_margin_um"] == pytest.approx(0.28)
    assert code == 1


@pytest.mark.parametrize("width, run_length, judged", [(10.0, 12, False), (12, 10.0, False), (12, 10.005, True)])
def test_10um_rule_needs_both_width_and_run(tmp_path, width, run_length, judged):
    shapes = [(METAL2, 0, 0, width, 12), (METAL2, width + 0.5, 0, width + 0.7, run_length)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert ("metal_10um_space_margin_um" in figures) == judged
    assert code == (1 if judged else 0)


# TopMetal2, wider than 5 um, run above 50 um

@pytest.mark.parametrize("space, margin, exit_code", [(5.0, 0.0, 0), (4.995, -0.005, 1)])
def test_topmetal2_at_and_inside_the_bound(tmp_path, space, margin, exit_code):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 6 + space, 0, 8 + space, 60)]
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["topmetal2_wide_space_margin_um"] == margin
    assert code == exit_code


@pytest.mark.parametrize("extra, judged", [([], True), ([(IND, -1, -1, 20, 61)], False)])
def test_topmetal2_not_judged_inside_ind(tmp_path, extra, judged):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 12, 60)] + extra
    code, figures, _ = run(layout_with_metal(tmp_path, shapes))
    assert figures["topmetal2_wide_lines"] == (1 if judged else 0)
    assert code == (1 if judged else 0)


# inputs that must fail

def test_missing_layout_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code != 0 and not figures and "no layout" in stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, figures, stderr = run(path)
    assert code != 0 and not figures and "cannot read" in stderr


def test_missing_cell_fails(tmp_path):
    code, figures, stderr = run(layout_with_metal(tmp_path, [(METAL1, 0, 0, 1, 1)]), "nocell")
    assert code != 0 and not figures and "no cell" in stderr


def test_empty_cell_fails(tmp_path):
    code, figures, _ = run(write(tmp_path / "case.gds", []))
    assert code != 0 and not figures


def test_layout_without_metal_fails(tmp_path):
    code, figures, stderr = run(write(tmp_path / "case.gds", TIED))
    assert code != 0 and not figures and "no metal" in stderr
