# ========================================================================
# test_extract_template.py: template extractor on fixtures and kit
# ========================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTOR = os.path.join(ROOT, "tech", "extract_template.py")
HEADER    = Path(ROOT, "gen", "include", "sg13g2_template.hpp")
KIT       = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")

ROW_HEIGHT = 3780
SITE_WIDTH = 480

RULES = {
    "grid": 0.005,
    "Act_a": 0.15, "Act_b": 0.21,
    "Gat_a": 0.13, "Gat_b": 0.18, "Gat_c": 0.18, "Gat_d": 0.07,
    "Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07, "Cnt_d": 0.07, "Cnt_e": 0.14, "Cnt_f": 0.11,
    "M1_a": 0.16, "M1_b": 0.18, "M1_c": 0.0, "M1_c1": 0.05, "M1_d": 0.09, "M1_e": 0.22, "M1_e_w": 0.3,
    "V1_a": 0.19, "V1_b": 0.22, "V1_c": 0.01, "V1_c1": 0.05,
    "Mn_a": 0.2, "Mn_b": 0.21, "Mn_c": 0.005, "Mn_c1": 0.05, "Mn_d": 0.144,
    "NW_c": 0.31, "NW_d": 0.31, "NW_e": 0.24,
    "pSD_c": 0.18, "pSD_d": 0.18, "pSD_i": 0.30, "pSD_j": 0.30,
    "LBE_h": "No value",
}

MAP = """\
Metal1    NET,SPNET,PIN,LEFPIN,VIA  8   0
Metal1    PIN,LEFPIN                8   2
NAME      Metal1/PIN                8   25
Via1      VIA                       19  0
Metal2    NET,SPNET,PIN,LEFPIN,VIA  10  0
Metal2    PIN,LEFPIN                10  2
NAME      Metal2/PIN                10  25
DIEAREA   ALL                       189 4
"""

LAYERS = """\
activ_drw = get_polygons(1, 0)
gatpoly_drw = get_polygons(5, 0)
cont_drw = get_polygons(6, 0)
psd_drw = get_polygons(14, 0)
nwell_drw = get_polygons(31, 0)
"""

TECH_LEF = """\
LAYER Metal1
  TYPE ROUTING ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  PITCH 0.42 ;
  WIDTH 0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE 4.48E-05 ;
END Metal3
"""

DECK = 'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")\n'


# ========================================================================
# fixture kit
# ========================================================================

def um(value):
    return f"{value / 1000:g}"


def draw_cell(layout, name, sites, psd_side=70, nmos_bottom=590, nwell=True):
    cell = layout.create_cell(name)
    width = sites * SITE_WIDTH
    boxes = {
        (189, 4): [(0, 0, width, ROW_HEIGHT)],
        (8, 0):   [(0, -220, width, 220), (0, 3560, width, 4000),
                   (330, -220, 590, 1210), (855, 610, 1085, 3175)],
        (1, 0):   [(0, -150, width, 150), (0, 3630, width, 3930),
                   (310, nmos_bottom, width - 320, 1330), (310, 2060, width - 320, 3180)],
        (5, 0):   [(650, 410, 780, 3375)],
        (14, 0):  [(-psd_side, -180, width + psd_side, 180),
                   (-psd_side, 1760, width + psd_side, 3600)],
        (31, 0):  [(-240, 1750, width + 240, 4170)] if nwell else [],
        (6, 0):   [(x - 80, y - 80, x + 80, y + 80)
                   for x in range(240, width, 480) for y in (0, ROW_HEIGHT)],
    }
    for (layer, datatype), rects in boxes.items():
        shapes = cell.shapes(layout.layer(layer, datatype))
        for rect in rects:
            shapes.insert(db.Box(*rect))


def macro(name, sites, lef_sites=None, vdd_bottom=3560):
    width = (lef_sites or sites) * SITE_WIDTH
    return f"""\
MACRO {name}
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE {um(width)} BY {um(ROW_HEIGHT)} ;
  SITE CoreSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 {um(vdd_bottom)} {um(width)} 4 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 {um(width)} 0.22 ;
        RECT 0.33 -0.22 0.59 1.21 ;
    END
  END VSS
END {name}
"""


def make_kit(folder, cells, rules=None, rules_text=None, tech_lef=TECH_LEF):
    layout = db.Layout()
    layout.dbu = 0.001
    lef = f"SITE CoreSite\n  CLASS CORE ;\n  SIZE {um(SITE_WIDTH)} BY {um(ROW_HEIGHT)} ;\nEND CoreSite\n\n"
    for cell in cells:
        lef_options = {key: cell.pop(key) for key in ("lef_sites", "vdd_bottom") if key in cell}
        draw_cell(layout, **cell)
        lef += macro(cell["name"], cell["sites"], **lef_options)

    files = {
        "gds":          folder / "cells.gds",
        "stdcell-lef":  folder / "cells.lef",
        "tech-lef":     folder / "tech.lef",
        "map":          folder / "layers.map",
        "layers":       folder / "layers_def.drc",
        "rules":        folder / "rules.json",
        "maximal-deck": folder / "maximal.drc",
    }
    layout.write(str(files["gds"]))
    files["stdcell-lef"].write_text(lef)
    files["tech-lef"].write_text(tech_lef)
    files["map"].write_text(MAP)
    files["layers"].write_text(LAYERS)
    files["rules"].write_text(rules_text if rules_text is not None else json.dumps({"drc_rules": rules or RULES}))
    files["maximal-deck"].write_text(DECK)

    options = [f"--{key}={path}" for key, path in files.items()]
    options.append("--cells=" + ",".join(cell["name"] for cell in cells))
    return options


def run(options, out):
    return subprocess.run(
        [sys.executable, EXTRACTOR, *options, f"--out={out}"],
        capture_output=True, text=True, timeout=60,
    )


def header_values(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("constexpr int ") and "[" not in line:
            name, value = line[len("constexpr int "):].split(";")[0].split("=")
            values[name.strip()] = int(value)
    return values


def two_cells():
    return [
        {"name": "cell_a", "sites": 3, "psd_side": 70},
        {"name": "cell_b", "sites": 4, "psd_side": 240, "nmos_bottom": 570},
    ]


def assert_fails(result, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message


# ========================================================================
# spread of figures
# ========================================================================

def test_differing_cells_give_median_and_spread(tmp_path):
    out = tmp_path / "template.hpp"
    result = run(make_kit(tmp_path, two_cells()), out)
    assert result.returncode == 0, result.stderr

    text = out.read_text()
    values = header_values(out)
    assert text.splitlines()[0] == "// generated by tech/extract_template.py; do not edit"
    assert values["psd_side"] == 70
    assert values["psd_side_min"] == 70
    assert values["psd_side_max"] == 240
    assert values["nmos_active_bottom"] == 570
    assert "cells span 570 to 590" in text
    assert values["rail_width"] == 440
    assert values["nwell_top"] == 4170
    assert values["tap_cont_pitch"] == 480
    assert values["tap_cont_offset"] == 240
    assert values["m1_d"] == 90000
    assert "usable_tracks[usable_track_count] = {840, 1260, 1680, 2100, 2520, 2940};" in text


def test_same_names_as_committed_header(tmp_path):
    out = tmp_path / "template.hpp"
    assert run(make_kit(tmp_path, two_cells()), out).returncode == 0
    assert header_values(out).keys() == header_values(HEADER).keys()


# ---- track next to the rail: at, and just past, the M1.e limit ----
@pytest.mark.parametrize("m1_e, first", [(0.54, 840), (0.545, 1260)])
def test_rail_clearance_limit(tmp_path, m1_e, first):
    out = tmp_path / "template.hpp"
    result = run(make_kit(tmp_path, two_cells(), rules={**RULES, "M1_e": m1_e}), out)
    assert result.returncode == 0, result.stderr
    tracks = [line for line in out.read_text().splitlines() if "usable_tracks[" in line][0]
    assert tracks.split("{")[1].startswith(f"{first},")


# ========================================================================
# failures
# ========================================================================

def test_missing_nwell_fails(tmp_path):
    cells = [{"name": "cell_a", "sites": 3, "nwell": False}]
    assert_fails(run(make_kit(tmp_path, cells), tmp_path / "out.hpp"), "cell_a", "NWell")


def test_invalid_json_fails(tmp_path):
    options = make_kit(tmp_path, two_cells(), rules_text='{"drc_rules": {"grid": 0.005,')
    assert_fails(run(options, tmp_path / "out.hpp"), "not valid JSON")


def test_non_numeric_rule_fails(tmp_path):
    options = make_kit(tmp_path, two_cells(), rules={**RULES, "Gat_a": "0.13um"})
    assert_fails(run(options, tmp_path / "out.hpp"), "Gat_a", "not a number")


def test_off_grid_rule_fails(tmp_path):
    options = make_kit(tmp_path, two_cells(), rules={**RULES, "Cnt_a": 0.162})
    assert_fails(run(options, tmp_path / "out.hpp"), "Cnt_a", "grid")


def test_missing_rule_key_fails(tmp_path):
    rules = {key: value for key, value in RULES.items() if key != "Cnt_f"}
    assert_fails(run(make_kit(tmp_path, two_cells(), rules=rules), tmp_path / "out.hpp"), "Cnt_f")


def test_mn_c1_from_deck_then_missing(tmp_path):
    rules = {key: value for key, value in RULES.items() if key != "Mn_c1"}
    options = make_kit(tmp_path, two_cells(), rules=rules)
    out = tmp_path / "out.hpp"
    result = run(options, out)
    assert result.returncode == 0, result.stderr
    assert header_values(out)["m2_c1"] == 50

    (tmp_path / "maximal.drc").write_text("# no metal rules\n")
    assert_fails(run(options, out), "Mn_c1")


def test_lef_size_disagreeing_with_gds_fails(tmp_path):
    cells = two_cells()
    cells[1]["lef_sites"] = 5
    assert_fails(run(make_kit(tmp_path, cells), tmp_path / "out.hpp"), "cell_b", "SIZE")


def test_lef_rail_disagreeing_with_gds_fails(tmp_path):
    cells = two_cells()
    cells[0]["vdd_bottom"] = 3570
    assert_fails(run(make_kit(tmp_path, cells), tmp_path / "out.hpp"), "cell_a", "VDD rail")


def test_missing_cell_and_file_fail(tmp_path):
    options = make_kit(tmp_path, two_cells())
    assert_fails(run([*options, "--cells=cell_a,cell_c"], tmp_path / "out.hpp"), "cell_c")
    (tmp_path / "tech.lef").unlink()
    assert_fails(run(options, tmp_path / "out.hpp"), "tech LEF")


# ---- Metal3 wire figures, spacing table widths aside ----
def test_metal3_wire_figures(tmp_path):
    out = tmp_path / "template.hpp"
    assert run(make_kit(tmp_path, two_cells()), out).returncode == 0
    text = out.read_text()
    assert header_values(out)["metal3_width"] == 200
    assert "metal3_rpersq     = 0.103;" in text
    assert "metal3_cpersqdist = 1.20E-05;" in text
    assert "metal3_edgecap    = 4.48E-05;" in text


def test_missing_metal3_resistance_fails(tmp_path):
    lef = TECH_LEF.replace("  RESISTANCE RPERSQ 0.103 ;\n", "")
    assert_fails(run(make_kit(tmp_path, two_cells(), tech_lef=lef), tmp_path / "out.hpp"), "Metal3", "RPERSQ")


def test_garbled_metal3_capacitance_fails(tmp_path):
    lef = TECH_LEF.replace("CPERSQDIST 1.20E-05", "CPERSQDIST 1.20E-05 2.0")
    assert_fails(run(make_kit(tmp_path, two_cells(), tech_lef=lef), tmp_path / "out.hpp"), "CPERSQDIST", "one number")
    lef = TECH_LEF.replace("EDGECAPACITANCE 4.48E-05", "EDGECAPACITANCE 4.48pF")
    assert_fails(run(make_kit(tmp_path, two_cells(), tech_lef=lef), tmp_path / "out.hpp"), "EDGECAPACITANCE", "not a number")


def test_check_reports_stale_header(tmp_path):
    options = make_kit(tmp_path, two_cells())
    out = tmp_path / "out.hpp"
    assert run(options, out).returncode == 0
    assert run([*options, "--check"], out).returncode == 0
    out.write_text(out.read_text().replace("= 440;", "= 450;"))
    assert_fails(run([*options, "--check"], out), "differs")


# ========================================================================
# kit
# ========================================================================

def test_kit_reproduces_committed_header():
    if not os.path.isdir(KIT):
        pytest.fail("kit not installed under PDK_ROOT")
    result = run(["--check"], HEADER)
    assert result.returncode == 0, result.stderr
