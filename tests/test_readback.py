# ========================================================================
# test_readback.py: cell GDS read back against its LEF
# ========================================================================

import random
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import readback  # noqa: E402


# ========================================================================
# fixture cells
# ========================================================================

FIGURES = {
    "grid":       5,
    "row_height": 3780,
    "site_width": 480,
    "rail_width": 440,
    "m2_pitch":   480,
    "m2_offset":  0,
    "v1_a":       190,
    "v1_b":       220,
    "v1_c":       10,
    "v1_c1":      50,
    "m2_a":       200,
    "m2_b":       210,
    "m2_c":       5,
    "m2_c1":      50,
}

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "psd":         (14, 0),
    "nwell":       (31, 0),
    "metal1":      (8, 0),
    "metal1_pin":  (8, 2),
    "metal1_text": (8, 25),
    "via1":        (19, 0),
    "metal2":      (10, 0),
    "metal2_pin":  (10, 2),
    "boundary":    (189, 4),
}

PIN_Y = (1520, 1900)


@dataclass
class Cell:
    name:     str   = "chw_fixture"
    sites:    int   = 4
    pins:     dict  = field(default_factory=lambda: {"A": [(375, PIN_Y[0], 1065, PIN_Y[1])]})
    metal2:   list  = field(default_factory=list)
    via1:     list  = field(default_factory=list)
    lef_pins: dict  = field(default_factory=dict)
    labels:   dict  = field(default_factory=dict)
    boundary: tuple = None
    omit:     tuple = ()
    obs:      bool  = True

    @property
    def width(self):
        return self.sites * FIGURES["site_width"]


def write_header(path, figures=FIGURES, layers=LAYERS):
    lines = ["// fixture template header", "#pragma once", "namespace sg13g2 {"]
    lines += [f"constexpr int {name} = {value};" for name, value in figures.items()]
    lines += [f"constexpr gds_layer {name} {{{layer}, {datatype}}};"
              for name, (layer, datatype) in layers.items()]
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")
    return path


def microns(value):
    return format(Decimal(value) / 1000, "f")


def rect_lines(rects, indent):
    return [f"{indent}RECT {' '.join(microns(value) for value in rect)} ;" for rect in rects]


def write_cell(directory, cell):
    """GDS and LEF of a small cell with rails, signal pins and one inner strap."""
    width  = cell.width
    height = FIGURES["row_height"]
    rail   = FIGURES["rail_width"] // 2
    strap  = (width - 320, 600, width - 160, 1200)
    rails  = {"VDD": [(0, height - rail, width, height + rail)],
              "VSS": [(0, -rail, width, rail)]}
    pins   = {**cell.pins, **rails}

    # layout
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)

    def draw(key, *boxes):
        if key not in cell.omit:
            shapes = top.shapes(layout.layer(*LAYERS[key]))
            for box in boxes:
                shapes.insert(db.Box(*box))

    draw("boundary", cell.boundary or (0, 0, width, height))
    draw("nwell", (-240, 1750, width + 240, 4170))
    draw("psd", (-70, 1760, width + 70, 3600))
    draw("activ", (145, 590, width - 145, 1330), (145, 2060, width - 145, 3180))
    draw("gatpoly", (585, 410, 715, 3360))
    draw("cont", (300, 700, 460, 860))
    draw("metal1", strap)
    draw("metal2", *cell.metal2)
    draw("via1", *cell.via1)
    for name, rects in pins.items():
        draw("metal1", *rects)
        draw("metal1_pin", *rects)
        left, bottom, right, top_edge = rects[0]
        points = cell.labels.get(name, [((left + right) // 2, (bottom + top_edge) // 2)])
        if "metal1_text" not in cell.omit:
            for x, y in points:
                top.shapes(layout.layer(*LAYERS["metal1_text"])).insert(db.Text(name, db.Trans(db.Point(x, y))))
    gds = directory / f"{cell.name}.gds"
    layout.write(str(gds))

    # abstract
    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {microns(width)} BY {microns(height)} ;",
             "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]
    for name, rects in pins.items():
        if name in rails:
            use = "POWER" if name == "VDD" else "GROUND"
            lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"  PIN {name}", "    DIRECTION INPUT ;", "    USE SIGNAL ;",
                      "    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(cell.lef_pins.get(name, rects), "        ")
        lines += ["    END", f"  END {name}"]
    if cell.obs:
        lines += ["  OBS", "    LAYER Metal1 ;", *rect_lines([strap], "      "), "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY"]
    lef = directory / f"{cell.name}.lef"
    lef.write_text("\n".join(lines) + "\n")
    return gds, lef


def garble(path):
    path.write_bytes(random.Random(7).randbytes(2000))


# ========================================================================
# read-back cases
# ========================================================================

def run(tmp_path, cell, capsys):
    header   = write_header(tmp_path / "template.hpp")
    gds, lef = write_cell(tmp_path, cell)
    code     = readback.main(["--header", str(header), "--gds", str(gds), "--lef", str(lef)])
    return code, capsys.readouterr().out


def test_clean_cell_passes(tmp_path, capsys):
    code, out = run(tmp_path, Cell(), capsys)
    assert code == 0, out
    assert "readback: PASS" in out


def test_pin_rect_one_step_off_fails(tmp_path, capsys):
    cell = Cell(lef_pins={"A": [(375, PIN_Y[0], 1065 + FIGURES["grid"], PIN_Y[1])]})
    code, out = run(tmp_path, cell, capsys)
    assert code == 1
    assert "pin A: LEF PORT and GDS pin shape differ at (1065,1520;1070,1900)" in out


def test_missing_label_fails(tmp_path, capsys):
    code, out = run(tmp_path, Cell(labels={"A": []}), capsys)
    assert code == 1
    assert "pin A: 0 labels, expected 1" in out


def test_label_off_pin_fails(tmp_path, capsys):
    code, out = run(tmp_path, Cell(labels={"A": [(1200, 1700)]}), capsys)
    assert code == 1
    assert "pin A: label at (1200,1700) nm is not on its pin shapes" in out


def test_wrong_boundary_fails(tmp_path, capsys):
    cell = Cell(boundary=(0, 0, 4 * FIGURES["site_width"], FIGURES["row_height"] - FIGURES["grid"]))
    code, out = run(tmp_path, cell, capsys)
    assert code == 1
    assert "boundary is (0,0;1920,3775) nm, LEF SIZE gives (0,0;1920,3780) nm" in out


def test_missing_layer_fails(tmp_path, capsys):
    code, out = run(tmp_path, Cell(omit=("cont",)), capsys)
    assert code == 1
    assert "layer cont 6/0 is missing" in out


def test_metal1_outside_obs_fails(tmp_path, capsys):
    code, out = run(tmp_path, Cell(obs=False), capsys)
    assert code == 1
    assert "Metal1 at (1600,600;1760,1200) nm is under no pin and no OBS" in out


@pytest.mark.parametrize("damage", ["missing gds", "garbled gds", "missing lef", "garbled lef"])
def test_bad_input_fails(tmp_path, capsys, damage):
    header   = write_header(tmp_path / "template.hpp")
    gds, lef = write_cell(tmp_path, Cell())
    target   = gds if damage.endswith("gds") else lef
    if damage.startswith("missing"):
        target.unlink()
    else:
        garble(target)
    code = readback.main(["--header", str(header), "--gds", str(gds), "--lef", str(lef)])
    assert code == 2
    assert f"readback: error: {target}" in capsys.readouterr().out


# ========================================================================
# built cells
# ========================================================================

CENTRAL = ["chw_inv_4", "chw_buf_8"]


@pytest.mark.parametrize("cell", CENTRAL)
def test_built_cell(cell, capsys):
    gds    = ROOT / "build" / "gds" / f"{cell}.gds"
    lef    = ROOT / "build" / "lef" / f"{cell}.lef"
    header = ROOT / "gen" / "include" / "sg13g2_template.hpp"
    if not gds.exists():
        pytest.fail(f"{gds} is not built (make cells)")
    code   = readback.main(["--header", str(header), "--gds", str(gds), "--lef", str(lef)])
    assert code == 0, capsys.readouterr().out
