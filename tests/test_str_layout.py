# ============================================================================
# test_str_layout.py: STR labels, pins, extracted devices and the node-B cut
# ============================================================================
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from chwgen_cases import ROOT, build_chwgen

sys.path.insert(0, str(ROOT / "benches" / "str"))
sys.path.insert(0, str(ROOT / "checks"))
import find_device  # noqa: E402
import lefread      # noqa: E402
import overlap      # noqa: E402

HEADER = ROOT / "gen" / "include" / "sg13g2_template.hpp"
PATCH  = ROOT / "tests" / "faults" / "str_node_b_cut.patch"
PROBES = ("B", "C", "D", "DL", "n1", "p4")
CELLS  = ("chw_str_1", "chw_str_2")

_, LAYERS = lefread.read_header(HEADER, [], ["metal1", "metal1_text"])


def built(cell, kind):
    path = ROOT / "build" / kind / f"{cell}.{kind}"
    if not path.exists():
        pytest.fail(f"{path} is not built (make cells)")
    return path


# ---- labels and pins ----
@pytest.mark.parametrize("cell", CELLS)
def test_probe_nets_are_labelled_on_their_metal1(cell):
    ly = db.Layout()
    ly.read(str(built(cell, "gds")))
    top = ly.top_cell()
    metal = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["metal1"])))
    texts = {}
    for shape in top.shapes(ly.layer(*LAYERS["metal1_text"])).each():
        if shape.is_text():
            texts.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    for net in PROBES:
        assert len(texts.get(net, [])) == 1, f"{cell}: {net} has {len(texts.get(net, []))} labels"
        at = texts[net][0]
        assert not (metal & db.Region(db.Box(at.x, at.y, at.x + 1, at.y + 1))).is_empty(), f"{cell}: {net} is off Metal1"


@pytest.mark.parametrize("cell", CELLS)
def test_only_a_and_the_supplies_are_lef_pins(cell):
    macro = lefread.read_lef(built(cell, "lef")).macros[cell]
    assert sorted(macro.pins) == ["A", "VDD", "VSS"]
    text = built(cell, "lef").read_text()
    assert re.search(r"PIN A\n\s+DIRECTION INOUT ;", text)


# ---- extracted netlist ----
def extract(project, cell, folder):
    """signoff's extraction of one cell of a project, as CELL.spice in folder."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    r = subprocess.run(["signoff", "extract", "signoff/central.toml", cell, "--to", str(folder),
                        "--out", str(folder / "out")], cwd=project, capture_output=True, text=True, timeout=600)
    return r, folder / f"{cell}.spice"


@pytest.fixture(scope="module")
def str_1_netlist(tmp_path_factory):
    built("chw_str_1", "gds")
    r, path = extract(ROOT, "chw_str_1", tmp_path_factory.mktemp("extracted"))
    assert r.returncode == 0 and path.exists(), r.stdout + r.stderr
    return path.read_text()


def test_finder_takes_every_overlap_device_from_the_extracted_netlist(str_1_netlist):
    found = find_device.instances(str_1_netlist, "chw_str_1")
    names = [find_device.find(found, *spec).label for trio in overlap.TRIOS.values() for spec in trio]
    assert names == ["P2", "N1", "N2", "P5", "P4", "N5"]


def test_finder_fails_when_the_gate_net_of_p2_is_renamed(str_1_netlist):
    renamed = re.sub(r"\bdl\b", "dl_renamed", str_1_netlist, flags=re.IGNORECASE)
    assert renamed != str_1_netlist
    found = find_device.instances(renamed, "chw_str_1")
    with pytest.raises(find_device.FindError, match="P2: no pmos from vdd to b gated by dl or d"):
        find_device.find(found, *overlap.TRIOS["overlap_up_ua"][0])


# ---- node-B cut on a copy ----
# The cut leaves P3's gates on a net of their own. A schematic that names that net BP3 matches the cut
# layout and not the clean one, and its extracted netlist shows both pieces of B.
def project_copy(target):
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, tracked.stdout.split("\0")):
        if (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
    for part in ("build/solve/chw_str_1", "build/gds", "build/lef"):
        if not (ROOT / part).exists():
            pytest.fail(f"{ROOT / part} is missing (make cells)")
        shutil.copytree(ROOT / part, target / part)
    return target


def split_schematic(project):
    schematic = project / "cells" / "chw_str_1.cdl"
    text = schematic.read_text()
    assert "MP3  A   B   VDD" in text
    schematic.write_text(text.replace("MP3  A   B   VDD", "MP3  A   BP3 VDD"))


@pytest.mark.crosscheck
def test_node_b_cut_splits_b_in_the_extracted_netlist(tmp_path):
    clean = project_copy(tmp_path / "clean")
    split_schematic(clean)
    r, _ = extract(clean, "chw_str_1", tmp_path / "clean_extracted")
    assert r.returncode != 0, "the clean layout matches a schematic with P3's gate cut off B"

    cut = project_copy(tmp_path / "cut")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=cut, check=True, capture_output=True)
    build = cut / "build" / "fault-gen"
    build_chwgen(cut, build)
    written = subprocess.run([str(build / "chwgen"), "--from-model", "build/solve/chw_str_1"], cwd=cut,
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stderr

    split_schematic(cut)
    r, path = extract(cut, "chw_str_1", tmp_path / "cut_extracted")
    assert r.returncode == 0 and path.exists(), r.stdout + r.stderr
    found = find_device.instances(path.read_text(), "chw_str_1")
    n1 = find_device.find(found, "N1", "nmos", "B", "n1", ("A",))
    p3 = find_device.find(found, "P3", "pmos", "A", "VDD", ("BP3",))
    assert n1.instances and p3.instances
    assert not [i for i in found if i.polarity == "pmos" and i.gate == "b" and {i.drain, i.source} == {"a", "vdd"}]
    assert {i.gate for i in found} >= {"b", "bp3"}
