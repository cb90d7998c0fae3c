# ============================================================================
# test_fault_xor.py: the poly-contact fault changes and breaks chw_inv_4
# ============================================================================
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from chwgen_cases import build_chwgen

ROOT  = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import lefread  # noqa: E402

HEADER = ROOT / "gen" / "include" / "sg13g2_template.hpp"
PATCH = ROOT / "tests" / "faults" / "poly_cont_dropped.patch"
CLEAN = ROOT / "build" / "gds" / "chw_inv_4.gds"



def xor_area(a_path, b_path):
    layouts = []
    for path in (a_path, b_path):
        ly = db.Layout()
        ly.read(str(path))
        layouts.append(ly)
    total = 0
    keys = {(ly.get_info(i).layer, ly.get_info(i).datatype) for ly in layouts for i in ly.layer_indexes()}
    for layer, datatype in sorted(keys):
        regions = []
        for ly in layouts:
            index = ly.find_layer(layer, datatype)
            top = ly.top_cell()
            regions.append(db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region())
        total += (regions[0] ^ regions[1]).area()
    return total


# Cnt.f stand-in until the STR layouts exist
# The faults check credits the fault's new drc item only when no clean item broke off,
# and the missing STR files break off today.
def contact_gate_pairs(path):
    figures, layers = lefread.read_header(HEADER, ["cnt_f"], ["cont", "activ", "gatpoly"])
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(ly.layer(*layers[name]))) for name in layers}
    on_activ = region["cont"] & region["activ"]
    return on_activ.separation_check(region["gatpoly"], figures["cnt_f"]).count()


def test_xor_of_a_layout_with_itself_is_empty():
    if not CLEAN.exists():
        pytest.fail(f"{CLEAN} is not built (make cells)")
    assert xor_area(CLEAN, CLEAN) == 0


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[0]
    assert "deliberate test bug" in head


def test_poly_cont_fault_changes_layout(tmp_path):
    if not CLEAN.exists():
        pytest.fail(f"{CLEAN} is not built (make cells)")
    copy = tmp_path / "project"
    for part in ("gen", "cells"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)

    build = copy / "build" / "gen"
    build_chwgen(copy, build)
    solved = subprocess.run([str(build / "chwgen"), "--cell", "chw_inv_4"], cwd=copy, capture_output=True, text=True)
    assert solved.returncode == 0, solved.stderr

    faulty = copy / "build" / "gds" / "chw_inv_4.gds"
    assert xor_area(CLEAN, faulty) > 0
    assert "pitch_nm 510" not in solved.stdout
    assert contact_gate_pairs(CLEAN) == 0
    assert contact_gate_pairs(faulty) > 0


@pytest.mark.parametrize("space_nm, pairs", [(110, 0), (105, 1)])
def test_contact_gate_check_at_its_limit(tmp_path, space_nm, pairs):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("chw_case")
    _, layers = lefread.read_header(HEADER, [], ["cont", "activ", "gatpoly"])
    top.shapes(ly.layer(*layers["activ"])).insert(db.Box(0, 0, 1000, 740))
    top.shapes(ly.layer(*layers["gatpoly"])).insert(db.Box(500, -180, 630, 920))
    top.shapes(ly.layer(*layers["cont"])).insert(db.Box(500 - space_nm - 160, 290, 500 - space_nm, 450))
    path = tmp_path / "case.gds"
    ly.write(str(path))
    assert contact_gate_pairs(path) == pairs
