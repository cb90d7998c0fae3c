# ============================================================================
# test_pass_tracks.py: stage-group nets reach the group's sides on their tracks
# ============================================================================
import pathlib
import sys
import tomllib

import klayout.db as db
import pytest

from chwgen_cases import BUILT, ROOT, case_cdl  # noqa: E402

HEADER = ROOT / "gen" / "include" / "sg13g2_template.hpp"
sys.path.insert(0, str(ROOT / "checks"))
import lefread  # noqa: E402

FIGURES, LAYERS = lefread.read_header(HEADER, ["m1_b"], ["metal1"])
EDGE_GAP = (FIGURES["m1_b"] + 1) // 2

with open(ROOT / "signoff" / "cases.toml", "rb") as f:
    NAMES = tomllib.load(f)["library"]["cells"]


def pass_entries(cell):
    """(net, track nm, sides) of each *.PASS entry of a case."""
    entries = []
    for line in case_cdl(cell).read_text().splitlines():
        if line.startswith("*.PASS"):
            for word in line.split()[1:]:
                fields = word.split(":")
                sides = {"L": "L", "R": "R"}.get(fields[2], "") if len(fields) == 3 else "LR"
                entries.append((fields[0], round(float(fields[1]) * 1000), sides))
    return entries


GROUPS = [cell for cell in NAMES if pass_entries(cell)]
MISSES = {line.split()[0].split(":")[2] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
          if line.startswith("cases:drc:")}


def metal1_at(gds, x, y):
    """Metal1 of any net covers the point (nm)."""
    ly = db.Layout()
    ly.read(str(gds))
    region = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*LAYERS["metal1"])))
    scale = 0.001 / ly.dbu
    point = db.Box(round(x * scale), round(y * scale), round(x * scale) + 1, round(y * scale) + 1)
    return (db.Region(point) - region).is_empty()


def sides_reached(cell, net, y):
    lef, gds = BUILT / "lef" / f"{cell}.lef", BUILT / "gds" / f"{cell}.gds"
    if not lef.exists() or not gds.exists():
        pytest.fail(f"{cell} is not built (make chwgen-cases)")
    macro = lefread.read_lef(lef).macros[cell]
    width = macro.size[0]
    rects = [r for r in macro.pins[net].rects.get("Metal1", []) if r[1] <= y <= r[3]]
    left = any(r[0] <= EDGE_GAP for r in rects) and metal1_at(gds, EDGE_GAP, y)
    right = any(r[2] >= width - EDGE_GAP for r in rects) and metal1_at(gds, width - EDGE_GAP - 1, y)
    return ("L" if left else "") + ("R" if right else "")


def test_the_groups_are_there():
    assert {"str1_chain_b", "str1_rise", "str1_keeper_late", "str1_fall", "str1_chain_c",
            "str2_chain_b", "str2_rise", "str2_keeper", "str2_late", "str2_fall", "str2_chain_c"} <= set(GROUPS)


@pytest.mark.parametrize("cell", GROUPS)
def test_pass_nets_reach_their_sides(cell):
    if cell in MISSES:
        pytest.xfail(f"listed miss cases:drc:{cell} in signoff/pending")
    for net, y, sides in pass_entries(cell):
        reached = sides_reached(cell, net, y)
        for side in sides:
            assert side in reached, f"{cell}: {net} at {y} nm does not reach side {side}"
