# ============================================================================
# test_split_poly.py: gaps between the two poly pieces of a split column
# ============================================================================
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from chwgen_cases import build_chwgen

ROOT   = pathlib.Path(__file__).resolve().parent.parent
BUILT  = ROOT / "build" / "cases"
CASES  = ROOT / "tests" / "cases" / "chwgen"
HEADER = ROOT / "gen" / "include" / "sg13g2_template.hpp"
PATCH  = ROOT / "tests" / "faults" / "split_gap_dropped.patch"
sys.path.insert(0, str(ROOT / "checks"))
import lefread  # noqa: E402

FIGURES, LAYERS = lefread.read_header(HEADER, ["gat_b"], ["gatpoly"])


def split_gaps(path):
    """Vertical gaps, nm, between poly pieces stacked in one gate column."""
    if not path.exists():
        pytest.fail(f"{path} is not built (make chwgen-cases)")
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    pieces = [p.bbox() for p in db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["gatpoly"]))).merged().each()]
    gaps = []
    for a in pieces:
        for b in pieces:
            if a.left < b.right and b.left < a.right and a.top <= b.bottom:
                gaps.append(round((b.bottom - a.top) * ly.dbu * 1000))
    return gaps


def write_column(tmp_path, gap_nm):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("chw_case")
    poly = ly.layer(*LAYERS["gatpoly"])
    top.shapes(poly).insert(db.Box(0, 410, 130, 1500))
    top.shapes(poly).insert(db.Box(0, 1500 + gap_nm, 130, 3360))
    path = tmp_path / "column.gds"
    ly.write(str(path))
    return path


# ---- the measurement at the rule ----
@pytest.mark.parametrize("gap_nm", [FIGURES["gat_b"], FIGURES["gat_b"] - 5])
def test_gap_is_measured(tmp_path, gap_nm):
    assert split_gaps(write_column(tmp_path, gap_nm)) == [gap_nm]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        split_gaps(tmp_path / "absent.gds")


# ---- the solved cases ----
def test_split_drivers_uses_split_poly_at_the_rule():
    gaps = split_gaps(BUILT / "gds" / "split_drivers.gds")
    assert gaps, "no split column in split_drivers"
    assert min(gaps) >= FIGURES["gat_b"]


def test_split_tight_has_no_split_column():
    assert split_gaps(BUILT / "gds" / "split_tight.gds") == []


# ---- the planted fault on a copy, as the faults check of signoff/cases.toml plants it ----

@pytest.mark.crosscheck
def test_dropped_gap_rule_gives_a_short_gap(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "gen", copy / "gen")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    build = copy / "build"
    build_chwgen(copy, build)
    solved = subprocess.run([str(build / "chwgen"), "--cell", "split_tight", "--cdl", str(CASES / "split_tight.cdl"),
                             "--limits", str(CASES / "limits.txt"), "--gds", str(tmp_path / "gds"),
                             "--lef", str(tmp_path / "lef"), "--solve", str(tmp_path / "solve")],
                            capture_output=True, text=True)
    assert solved.returncode == 0, solved.stderr
    gaps = split_gaps(tmp_path / "gds" / "split_tight.gds")
    assert gaps and min(gaps) < FIGURES["gat_b"]
