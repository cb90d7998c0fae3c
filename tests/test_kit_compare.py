# ========================================================================
# test_kit_compare.py: Liberty figures against the kit cells
# ========================================================================

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import kit_compare   # noqa: E402
import libread       # noqa: E402

CASES   = ROOT / "tests" / "cases" / "kit_compare"
KIT_TYP = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def run(capsys, *extra, tt="ours_tt.lib", ss="ours_ss.lib", kit_tt="kit.lib", kit_ss="kit.lib",
        pairs="pairs.txt"):
    """Exit code and output of kit_compare on case files."""
    def path(name):
        return str(name) if isinstance(name, Path) else str(CASES / name)

    code = kit_compare.main(["--lib-tt", path(tt), "--lib-ss", path(ss), "--kit-tt", path(kit_tt),
                             "--kit-ss", path(kit_ss), "--pairs", path(pairs), *extra])
    return code, capsys.readouterr().out


def row(out, corner, cell, figure):
    """Worst, point, least and mean of one figure line of a corner table."""
    section = out.split(f"\ncorner {corner}: ours")[1].split("\n\n")[0]
    for line in section.splitlines():
        fields = re.split(r"\s{2,}", line.strip())
        if fields[0] == cell and fields[2] == figure:
            return fields[3:]
    raise AssertionError(f"no line for {cell} {figure} at {corner}:\n{out}")


def slower_lines(out):
    block = out.split("no-slower: slower than the kit:\n")
    return [line.strip() for line in block[1].splitlines()] if len(block) > 1 else []


def copy_case(tmp_path, name, old, new):
    """Case file with one text replaced, in tmp_path."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def cell_table(library, cell, pin, kind):
    """Table of kind in the first timing group of a cell pin."""
    pins   = [group for group in library.cells[cell].children("pin") if group.name == pin]
    timing = pins[0].children("timing")[0]
    return library.table(timing.children(kind)[0])


# ========================================================================
# worst and least
# ========================================================================

ORDERS = {
    # ours slower at the first cell_rise point and the last cell_fall point
    "ours slower": dict(files=dict(), cell="chw_inv",
                        rise=["1.200", "(0.1, 0.01)", "0.900"], fall=["1.100", "(0.4, 0.04)", "0.800"]),

    # the same files swapped, so the kit is slower there
    "kit slower": dict(files=dict(tt="kit.lib", ss="kit.lib", kit_tt="ours_tt.lib", kit_ss="ours_tt.lib",
                                  pairs="pairs_swapped.txt"), cell="kit_inv",
                       rise=["1.111", "(0.4, 0.04)", "0.833"], fall=["1.250", "(0.1, 0.01)", "0.909"]),
}


@pytest.mark.parametrize("order", ORDERS)
def test_worst_and_least_in_both_orders(capsys, order):
    case      = ORDERS[order]
    code, out = run(capsys, **case["files"])
    assert code == 0, out
    for corner in kit_compare.CORNERS:
        assert row(out, corner, case["cell"], "A->Y cell_rise")[:3] == case["rise"]
        assert row(out, corner, case["cell"], "A->Y cell_fall")[:3] == case["fall"]


def test_scalar_figures_and_mapped_output(capsys):
    code, out = run(capsys)
    assert code == 0, out
    energy = row(out, "tt", "chw_inv", "A->Y energy")
    assert [energy[0], *energy[2:]]                      == ["1.500", "1.500", "1.500"]
    assert row(out, "tt", "chw_inv", "A capacitance")    == ["1.100", "1.100"]
    assert row(out, "tt", "chw_inv", "leakage")          == ["1.100", "1.100"]
    assert row(out, "tt", "chw_inv", "leakage A&!Y")     == ["1.100", "1.100"]
    assert row(out, "tt", "chw_inv", "leakage !A&Y")     == ["1.000", "1.000"]
    assert row(out, "tt", "chw_buf", "leakage A&X")      == ["1.000", "1.000"]
    assert row(out, "ss", "chw_buf", "A->Z (kit A->X) cell_fall")[:3] == ["1.033", "(0.4, 0.01)", "1.000"]


def test_markdown_table(capsys):
    code, out = run(capsys, "--markdown")
    assert code == 0, out
    assert "| chw_inv | kit_inv | tt | 1.200 | 1.100 | 1.000 | 1.100 | 1.500 | 1.100 |" in out
    assert "| chw_buf | kit_buf | ss | 1.000 | 1.033 | 1.000 | 1.000 | 1.000 | 1.000 |" in out
    assert "STR cells have no timing arcs and are not compared: chw_str_1." in out
    assert "Not characterised: chw_absent." in out


# ========================================================================
# interpolation
# ========================================================================

def test_bilinear_against_hand_calculation(capsys):
    # ours_grid's cell_rise is 2x + 10y + 40xy on (0..0.5, 0..0.05)
    table = cell_table(libread.Library(CASES / "ours_grid.lib"), "chw_inv", "Y", "cell_rise")
    assert kit_compare.lookup(table, 0.1,  0.01) == pytest.approx(0.34)
    assert kit_compare.lookup(table, 0.2,  0.02) == pytest.approx(0.76)
    assert kit_compare.lookup(table, 0.4,  0.04) == pytest.approx(1.84)
    assert kit_compare.lookup(table, 0.25, 0.0)  == pytest.approx(0.5)
    assert kit_compare.lookup(table, 0.5,  0.05) == 2.5

    code, out = run(capsys, "--points", tt="ours_grid.lib", ss="ours_grid.lib", pairs="pairs_inv.txt")
    assert code == 0, out
    assert row(out, "tt", "chw_inv", "A->Y cell_rise")[:3] == ["3.400", "(0.1, 0.01)", "1.900"]
    assert "0.2  2.900  2.533  2.240" in out


def test_kit_point_just_inside_is_interpolated(capsys):
    # at load 0.0399, 0.995 of the way from 0.02 to 0.04: 0.005 * 0.30 + 0.995 * 0.50
    table = cell_table(libread.Library(CASES / "ours_tt.lib"), "chw_inv", "Y", "cell_rise")
    assert kit_compare.lookup(table, 0.2, 0.0399) == pytest.approx(0.499)

    code, out = run(capsys, "--points", kit_tt="kit_inside.lib", kit_ss="kit_inside.lib", pairs="pairs_inv.txt")
    assert code == 0, out
    assert row(out, "tt", "chw_inv", "A->Y cell_rise")[:3] == ["1.000", "(0.1, 0.01)", "1.000"]
    assert "(0.4, 0.0399)" in row(out, "tt", "chw_inv", "A->Y cell_fall")


def test_kit_point_just_past_fails(capsys):
    code, out = run(capsys, kit_tt="kit_past.lib", kit_ss="kit_past.lib", pairs="pairs_inv.txt")
    assert code == 1, out
    assert f"kit_compare: error: {CASES / 'ours_tt.lib'}:" in out
    assert "do not reach the kit points (0.1, 0.0401), (0.2, 0.0401), (0.4, 0.0401)" in out


# ========================================================================
# no-slower gate
# ========================================================================

def test_no_slower_names_the_one_slower_point(capsys):
    code, out = run(capsys, "--no-slower", "chw_buf")
    assert code == 1, out
    assert slower_lines(out) == ["chw_buf ss A->Z (kit A->X) cell_fall at (0.4, 0.01): 0.31 against 0.3 (1.033)"]


def test_no_slower_passes_equal_delays(capsys):
    code, out = run(capsys, "--no-slower", "chw_buf", ss="ours_tt.lib")
    assert code == 0, out
    assert row(out, "tt", "chw_buf", "A->Z (kit A->X) cell_rise")[:3] == ["1.000", "(0.1, 0.01)", "1.000"]
    assert "no-slower: chw_buf at no kit point slower than the kit" in out


def test_without_gate_slower_cells_only_print(capsys):
    code, out = run(capsys)
    assert code == 0, out
    assert "no-slower" not in out


def test_no_slower_on_an_uncompared_cell_fails(capsys):
    for cell in ("chw_absent", "chw_str_1", "chw_none"):
        code, out = run(capsys, "--no-slower", cell)
        assert code == 1, out
        assert f"--no-slower {cell}: no compared cell" in out


# ========================================================================
# pairs
# ========================================================================

def test_missing_kit_cell_fails(capsys):
    code, out = run(capsys, pairs="pairs_missing_kit.txt")
    assert code == 1, out
    assert "no kit cell kit_none (paired with chw_inv)" in out


def test_absent_chw_cell_is_listed(capsys):
    code, out = run(capsys)
    assert code == 0, out
    assert "\nnot characterised: chw_absent\n" in out


def test_str_cell_is_listed_not_compared(capsys):
    code, out = run(capsys)
    assert code == 0, out
    for corner in kit_compare.CORNERS:
        assert row(out, corner, "chw_str_1", "no arcs, not compared") == []


def test_cell_in_one_corner_only_fails(capsys, tmp_path):
    ss = copy_case(tmp_path, "ours_ss.lib", 'cell ("chw_inv")', 'cell ("chw_other")')
    code, out = run(capsys, ss=ss)
    assert code == 1, out
    assert f"{ss}: no cell chw_inv, which the tt Liberty holds" in out


# ========================================================================
# read failures
# ========================================================================

def test_garbled_liberty_fails_with_file_and_line(capsys):
    code, out = run(capsys, tt="garbled.lib")
    assert code == 1, out
    assert f"kit_compare: error: {CASES / 'garbled.lib'}:10: expected ',' or ')', found '0.4'" in out


def test_missing_file_fails(capsys, tmp_path):
    code, out = run(capsys, ss=tmp_path / "absent.lib")
    assert code == 1, out
    assert f"{tmp_path / 'absent.lib'}: cannot read Liberty" in out

    code, out = run(capsys, pairs=tmp_path / "absent.txt")
    assert code == 1, out
    assert "cannot read pairs" in out


def test_table_shape_against_indices_fails(capsys, tmp_path):
    tt = copy_case(tmp_path, "ours_tt.lib", '"0.20, 0.30, 0.50", \\\n            "0.40, 0.50, 0.72"',
                   '"0.20, 0.30, 0.50"')
    code, out = run(capsys, tt=tt)
    assert code == 1, out
    assert re.search(rf"{re.escape(str(tt))}:\d+: cell_rise values are 2 rows of \[3, 3\], its indices 3 by 3", out)


def test_missing_table_fails(capsys, tmp_path):
    tt = copy_case(tmp_path, "ours_tt.lib", "cell_fall (delay)", "cell_fell (delay)")
    code, out = run(capsys, tt=tt)
    assert code == 1, out
    assert "timing () has 0 cell_fall groups, not one" in out


def test_missing_index_fails(capsys, tmp_path):
    tt = copy_case(tmp_path, "ours_grid.lib", 'index_2 ("0.0, 0.05");', "")
    code, out = run(capsys, tt=tt, pairs="pairs_inv.txt")
    assert code == 1, out
    assert "cell_rise has no index_2" in out


def test_different_units_fail(capsys, tmp_path):
    tt = copy_case(tmp_path, "ours_tt.lib", 'time_unit : "1ns";', 'time_unit : "1ps";')
    code, out = run(capsys, tt=tt)
    assert code == 1, out
    assert "time_unit is 1ps, the kit's 1ns" in out


# ========================================================================
# kit Liberty
# ========================================================================

def test_reader_on_the_kit_liberty():
    if not KIT_TYP.exists():
        pytest.fail(f"kit Liberty not installed: {KIT_TYP}")
    table = cell_table(libread.Library(KIT_TYP), "sg13g2_inv_4", "Y", "cell_rise")
    assert table.values[0][0] == 0.01671
    assert table.index_2[-1]  == 1.2
