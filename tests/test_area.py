# ========================================================================
# test_area.py: area table and LEF reader
# ========================================================================

import os
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import area      # noqa: E402
import lefread   # noqa: E402

SITE    = 480
ROW     = 3780
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CASES   = ROOT / "tests" / "cases" / "area"


def microns(nm):
    return f"{nm / 1000:g}"


def lef_text(widths, site=True):
    """LEF of empty macros, width in nm per name."""
    lines = ["VERSION 5.7 ;", ""]
    if site:
        lines += ["SITE CoreSite", "  CLASS CORE ;", "  SYMMETRY Y ;",
                  f"  SIZE {microns(SITE)} BY {microns(ROW)} ;", "END CoreSite", ""]
    for name, width in widths.items():
        lines += [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
                  f"  SIZE {microns(width)} BY {microns(ROW)} ;", "  SYMMETRY X Y ;",
                  "  SITE CoreSite ;", f"END {name}", ""]
    return "\n".join(lines + ["END LIBRARY", ""])


@pytest.fixture
def installed_kit():
    if not KIT_LEF.exists():
        pytest.fail("kit LEF not installed")
    return KIT_LEF


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text(lef_text({"kit_inv": 6 * SITE, "kit_buf": 13 * SITE}))
    return path


def write_cells(directory, widths):
    directory.mkdir(exist_ok=True)
    for name, width in widths.items():
        (directory / f"{name}.lef").write_text(lef_text({name: width}, site=False))
    return directory


def misses(out):
    block = out.split("misses (wider than the kit cell):\n")
    return [line.split()[0] for line in block[1].splitlines()] if len(block) > 1 else []


# ========================================================================
# table
# ========================================================================

@pytest.mark.parametrize("order", [("chw_wide", "chw_equal"), ("chw_equal", "chw_wide")])
def test_one_site_over_is_a_miss_in_both_orders(tmp_path, kit, capsys, order):
    cells = write_cells(tmp_path / "lef", {"chw_wide": 7 * SITE, "chw_equal": 13 * SITE})
    kits  = {"chw_wide": "kit_inv", "chw_equal": "kit_buf"}
    pairs = [f"{cell}={kits[cell]}" for cell in order]
    code  = area.main(["--lef-dir", str(cells), "--kit-lef", str(kit), "--pairs", *pairs])
    out   = capsys.readouterr().out
    assert code == 0, out
    assert misses(out) == ["chw_wide"]
    assert "chw_wide  7 sites against kit_inv at 6 sites (+1)" in out
    rows = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith("chw_")}
    assert rows["chw_wide"] == ["chw_wide", "7", "kit_inv", "6", "+1"]
    assert rows["chw_equal"] == ["chw_equal", "13", "kit_buf", "13", "0"]


def test_narrower_cell_is_no_miss(tmp_path, kit, capsys):
    cells = write_cells(tmp_path / "lef", {"chw_small": 5 * SITE})
    code  = area.main(["--lef-dir", str(cells), "--kit-lef", str(kit), "--pairs", "chw_small=kit_inv"])
    out   = capsys.readouterr().out
    assert code == 0
    assert "misses: none" in out
    assert out.splitlines()[1].split() == ["chw_small", "5", "kit_inv", "6", "-1"]


def test_pairs_file_lists_absent_cells(tmp_path, kit, capsys):
    cells = write_cells(tmp_path / "lef", {"chw_equal": 6 * SITE})
    table = tmp_path / "pairs.txt"
    table.write_text("# chw cell  kit cell\nchw_equal  kit_inv\nchw_absent  kit_buf\n")
    code  = area.main(["--lef-dir", str(cells), "--kit-lef", str(kit), "--pairs-file", str(table)])
    out   = capsys.readouterr().out
    assert code == 0
    assert "not built: chw_absent" in out
    assert "misses: none" in out


def test_header_site_width_must_match(tmp_path, kit, capsys):
    cells  = write_cells(tmp_path / "lef", {"chw_equal": 6 * SITE})
    header = tmp_path / "template.hpp"
    header.write_text(f"constexpr int site_width = {SITE + 5};\n")
    code   = area.main(["--lef-dir", str(cells), "--kit-lef", str(kit), "--header", str(header),
                        "--pairs", "chw_equal=kit_inv"])
    assert code == 2
    assert "site_width is 485 nm" in capsys.readouterr().out


# ========================================================================
# bad inputs
# ========================================================================

@pytest.mark.parametrize("damage, message", [
    ("missing lef",   "no such LEF file"),
    ("garbled lef",   "cannot read LEF"),
    ("missing kit",   "no kit cell kit_nand"),
    ("partial site",  "not a whole number of 480 nm sites"),
])
def test_bad_input_fails(tmp_path, kit, capsys, damage, message):
    cells = write_cells(tmp_path / "lef", {"chw_cell": 6 * SITE + (5 if damage == "partial site" else 0)})
    kit_cell = "kit_nand" if damage == "missing kit" else "kit_inv"
    if damage == "missing lef":
        (cells / "chw_cell.lef").unlink()
    if damage == "garbled lef":
        (cells / "chw_cell.lef").write_bytes(random.Random(3).randbytes(2000))
    code = area.main(["--lef-dir", str(cells), "--kit-lef", str(kit), "--pairs", f"chw_cell={kit_cell}"])
    assert code == 2
    assert message in capsys.readouterr().out


def test_garbled_pair_table_fails(tmp_path, kit, capsys):
    cells = write_cells(tmp_path / "lef", {"chw_cell": 6 * SITE})
    table = tmp_path / "pairs.txt"
    table.write_text("chw_cell  kit_inv  kit_buf\n")
    code  = area.main(["--lef-dir", str(cells), "--kit-lef", str(kit), "--pairs-file", str(table)])
    assert code == 2
    assert "pairs.txt:1: expected 'chw_cell kit_cell'" in capsys.readouterr().out


# ========================================================================
# kit LEF and pair table
# ========================================================================

def test_pair_table_against_kit(tmp_path, installed_kit, capsys):
    cells = write_cells(tmp_path / "lef", {"chw_inv_4": 6 * SITE, "chw_buf_8": 14 * SITE})
    code  = area.main(["--lef-dir", str(cells), "--kit-lef", str(installed_kit)])
    out   = capsys.readouterr().out
    assert code == 0, out
    assert misses(out) == ["chw_buf_8"]
    assert "not built: chw_inv_2, chw_inv_8" in out
    assert "chw_clkbuf_8, chw_str_1, chw_str_2\n" in out


def test_kit_lef_reads(installed_kit):
    library = lefread.read_lef(installed_kit)
    inverter = library.macros["sg13g2_inv_4"]
    assert library.sites["CoreSite"].size == (480, 3780)
    assert inverter.size == (2880, 3780)
    assert inverter.pins["A"].rects["Metal1"] == [(480, 1520, 2000, 1900)]
    assert inverter.pins["VDD"].use == "POWER"
    assert inverter.pins["VDD"].shape == "ABUTMENT"


# ========================================================================
# STR cases in tests/cases/area
# ========================================================================

def test_str_cases_against_pair_table(installed_kit, capsys):
    code = area.main(["--lef-dir", str(CASES), "--kit-lef", str(installed_kit)])
    out  = capsys.readouterr().out
    assert code == 0, out
    rows = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith("chw_")}
    assert rows["chw_str_1"] == ["chw_str_1", "6", "sg13g2_buf_2", "5", "+1"]
    assert rows["chw_str_2"] == ["chw_str_2", "8", "sg13g2_buf_4", "8", "0"]
    assert misses(out) == ["chw_str_1"]
    assert "  chw_str_1  6 sites against sg13g2_buf_2 at 5 sites (+1)\n" in out


# a garbled LEF in the pair table fails; only an absent one is listed as not built
@pytest.mark.parametrize("pairs, message", [
    ([],                         "chw_str_1.lef:8: file ends inside MACRO chw_str_1 of line 4"),
    (["chw_str_1=sg13g2_buf_2"], "chw_str_1.lef:8: file ends inside MACRO chw_str_1 of line 4"),
    (["chw_str_2=sg13g2_buf_4"], "chw_str_2.lef: no such LEF file"),
])
def test_bad_str_case_fails(installed_kit, capsys, pairs, message):
    arguments = ["--lef-dir", str(CASES / "garbled"), "--kit-lef", str(installed_kit)]
    code = area.main(arguments + (["--pairs", *pairs] if pairs else []))
    out  = capsys.readouterr().out
    assert code == 2
    assert message in out


# ========================================================================
# LEF reader errors
# ========================================================================

GOOD_MACRO = """MACRO cell
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.5 0.5 1.9 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.6 0.6 0.76 1.2 ;
  END
END cell
"""


def test_reader_keeps_pins_and_obs(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(GOOD_MACRO)
    macro = lefread.read_lef(path).macros["cell"]
    assert macro.pins["A"].rects == {"Metal1": [(100, 1500, 500, 1900)]}
    assert macro.pins["A"].antenna["ANTENNAGATEAREA"][0][1] == "Metal1"
    assert macro.obs == {"Metal1": [(600, 600, 760, 1200)]}


@pytest.mark.parametrize("old, new, line, message", [
    ("    USE SIGNAL ;", "    USAGE SIGNAL ;", 5, "unknown statement 'USAGE' in PIN A"),
    ("  END A\n", "", 11, "unknown statement 'OBS' in PIN A"),
    ("END cell\n", "", 15, "file ends inside MACRO cell of line 1"),
    ("RECT 0.1 1.5", "RECT 0.1 l.5", 9, "'l.5' is not a number"),
    ("RECT 0.1 1.5 0.5 1.9", "RECT 0.1 1.5 0.5", 9, "RECT takes 4 values, found 3"),
])
def test_reader_errors_name_file_and_line(tmp_path, old, new, line, message):
    path = tmp_path / "cell.lef"
    path.write_text(GOOD_MACRO.replace(old, new))
    with pytest.raises(lefread.ReadError) as caught:
        lefread.read_lef(path)
    assert str(caught.value) == f"{path}:{line}: {message}"
