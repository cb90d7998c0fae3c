# ========================================================================
# test_pin_access.py: Via1 landing points on fixture pins
# ========================================================================

import math
import subprocess
import sys

import pytest

from test_readback import FIGURES, PIN_Y, ROOT, Cell, garble, write_cell, write_header

import pin_access  # noqa: E402

GRID     = FIGURES["grid"]
PITCH    = FIGURES["m2_pitch"]
VIA_HALF = FIGURES["v1_a"] // 2
SIDE     = VIA_HALF + FIGURES["v1_c"]
END      = VIA_HALF + FIGURES["v1_c1"]
FIRST    = PITCH
SECOND   = 2 * PITCH
GOOD_PIN = (FIRST - SIDE, PIN_Y[0], SECOND + SIDE, PIN_Y[1])


def run(tmp_path, capsys, cell, *options, header=None):
    header   = header or write_header(tmp_path / "template.hpp")
    gds, lef = write_cell(tmp_path, cell)
    code     = pin_access.main(["--header", str(header), "--gds", str(gds), "--lef", str(lef), *options])
    return code, capsys.readouterr().out


def pin_line(out, name):
    return next(line for line in out.splitlines() if line.split()[2:3] == [name])


# ========================================================================
# landing counts
# ========================================================================

def test_two_landing_points_pass(tmp_path, capsys):
    code, out = run(tmp_path, capsys, Cell(pins={"A": [GOOD_PIN]}))
    assert code == 0, out
    assert " 2 tracks at block phase   0 nm  least  1 at phase   5 nm  ok" in pin_line(out, "A")
    assert out.splitlines()[-1] == "pin_access: PASS"


def test_pin_one_step_short_fails(tmp_path, capsys):
    left, bottom, right, top = GOOD_PIN
    code, out = run(tmp_path, capsys, Cell(pins={"A": [(left, bottom, right - GRID, top)]}))
    assert code == 1
    assert " 1 tracks at block phase   0 nm" in pin_line(out, "A")
    assert out.splitlines()[-1] == "pin_access: FAIL (1 pins)"


def test_phase_without_landing_fails(tmp_path, capsys):
    # two via pads joined by a bar too thin for any via
    bar  = 2 * SIDE - GRID
    pads = [(FIRST - SIDE, PIN_Y[0], FIRST + SIDE, PIN_Y[1]),
            (SECOND - SIDE, PIN_Y[0], SECOND + SIDE, PIN_Y[1]),
            (FIRST + SIDE, PIN_Y[0], SECOND - SIDE, PIN_Y[0] + bar)]
    code, out = run(tmp_path, capsys, Cell(pins={"A": pads}))
    assert code == 1
    assert " 2 tracks at block phase   0 nm  least  0 at phase   5 nm  FAIL" in pin_line(out, "A")


@pytest.mark.parametrize("shift, worst", [(0, PITCH - GRID), (GRID, 0)])
def test_worst_phase_in_both_orders(tmp_path, capsys, shift, worst):
    # legal centres span one step less than a pitch, so exactly one phase has none
    pin = (FIRST - SIDE + shift, PIN_Y[0], SECOND - 2 * GRID + SIDE + shift, PIN_Y[1])
    code, out = run(tmp_path, capsys, Cell(pins={"A": [pin]}))
    assert code == 1
    assert f"least  0 at phase {worst:3d} nm" in pin_line(out, "A")


def test_block_phase_option(tmp_path, capsys):
    code, out = run(tmp_path, capsys, Cell(pins={"A": [GOOD_PIN]}), "--phase-nm", str(PITCH // 2))
    assert code == 1
    assert f" 1 tracks at block phase {PITCH // 2:3d} nm" in pin_line(out, "A")


def test_block_phase_off_grid_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, Cell(pins={"A": [GOOD_PIN]}), "--phase-nm", str(GRID + 2))
    assert code == 2
    assert "off the 5 nm grid" in out


# ========================================================================
# Metal2 and Via1 neighbours
# ========================================================================

PAD_NARROW = max(FIGURES["v1_a"] + 2 * FIGURES["m2_c"], FIGURES["m2_a"])
PAD_LONG   = max(FIGURES["v1_a"] + 2 * FIGURES["m2_c1"], FIGURES["m2_a"])


@pytest.mark.parametrize("step, passed", [(-1, False), (0, True)])
def test_metal2_beside_pad(tmp_path, capsys, step, passed):
    left   = SECOND + PAD_NARROW // 2 + FIGURES["m2_b"] + step * GRID
    metal2 = [(left, 0, left + FIGURES["m2_a"], FIGURES["row_height"])]
    code, out = run(tmp_path, capsys, Cell(pins={"A": [GOOD_PIN]}, metal2=metal2))
    assert code == (0 if passed else 1), out
    assert f" {2 if passed else 1} tracks at block phase" in pin_line(out, "A")


@pytest.mark.parametrize("step, passed", [(-1, False), (0, True)])
def test_via1_beside_via(tmp_path, capsys, step, passed):
    left = SECOND + VIA_HALF + FIGURES["v1_b"] + step * GRID
    via1 = [(left, PIN_Y[0], left + FIGURES["v1_a"], PIN_Y[0] + FIGURES["v1_a"])]
    code, out = run(tmp_path, capsys, Cell(pins={"A": [GOOD_PIN]}, via1=via1))
    assert code == (0 if passed else 1), out


@pytest.mark.parametrize("gap_x", [120, 125])
def test_metal2_diagonal_uses_true_distance(tmp_path, capsys, gap_x):
    # The pin leaves one via centre per track, so the pad corner faces
    # the Metal2 square diagonally in both orientations.
    gap_y  = 150
    pin    = (FIRST - SIDE, PIN_Y[0], SECOND + SIDE, PIN_Y[0] + 2 * END)
    centre = (SECOND, PIN_Y[0] + END)
    corner = (centre[0] + PAD_NARROW // 2 + gap_x, centre[1] + PAD_LONG // 2 + gap_y)
    metal2 = [(*corner, corner[0] + FIGURES["m2_a"], corner[1] + FIGURES["m2_a"])]
    kept   = any(math.hypot(corner[0] - centre[0] - half_x, corner[1] - centre[1] - half_y) >= FIGURES["m2_b"]
                 for half_x, half_y in ((PAD_NARROW / 2, PAD_LONG / 2), (PAD_LONG / 2, PAD_NARROW / 2)))
    code, out = run(tmp_path, capsys, Cell(pins={"A": [pin]}, metal2=metal2))
    assert code == (0 if kept else 1), out
    assert f" {2 if kept else 1} tracks at block phase" in pin_line(out, "A")


# ========================================================================
# bad inputs
# ========================================================================

@pytest.mark.parametrize("damage", ["missing gds", "garbled gds", "missing lef", "garbled lef"])
def test_bad_input_fails(tmp_path, capsys, damage):
    header   = write_header(tmp_path / "template.hpp")
    gds, lef = write_cell(tmp_path, Cell(pins={"A": [GOOD_PIN]}))
    target   = gds if damage.endswith("gds") else lef
    if damage.startswith("missing"):
        target.unlink()
    else:
        garble(target)
    code = pin_access.main(["--header", str(header), "--gds", str(gds), "--lef", str(lef)])
    assert code == 2
    assert f"pin_access: error: {target}" in capsys.readouterr().out


def test_lef_pin_without_gds_shape_fails(tmp_path, capsys):
    header   = write_header(tmp_path / "template.hpp")
    gds, lef = write_cell(tmp_path, Cell(pins={"A": [GOOD_PIN]}))
    extra    = ["  PIN B", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
                "        RECT 0.375 2.3 1.065 2.68 ;", "    END", "  END B", "END chw_fixture"]
    lef.write_text(lef.read_text().replace("END chw_fixture", "\n".join(extra)))
    code = pin_access.main(["--header", str(header), "--gds", str(gds), "--lef", str(lef)])
    assert code == 2
    assert "pin B: no Metal1 pin shape in the GDS" in capsys.readouterr().out


def test_lef_port_differing_from_gds_fails(tmp_path, capsys):
    left, bottom, right, top = GOOD_PIN
    cell = Cell(pins={"A": [GOOD_PIN]}, lef_pins={"A": [(left, bottom, right, top + GRID)]})
    code, out = run(tmp_path, capsys, cell)
    assert code == 2
    assert "pin A: LEF PORT and GDS pin shape differ" in out


def test_missing_header_figure_fails(tmp_path, capsys):
    figures = {name: value for name, value in FIGURES.items() if name != "m2_c1"}
    header  = write_header(tmp_path / "short.hpp", figures)
    code, out = run(tmp_path, capsys, Cell(pins={"A": [GOOD_PIN]}), header=header)
    assert code == 2
    assert "header has no m2_c1" in out


def test_command_line(tmp_path):
    header   = write_header(tmp_path / "template.hpp")
    gds, lef = write_cell(tmp_path, Cell(pins={"A": [GOOD_PIN]}))
    command  = [sys.executable, str(ROOT / "checks" / "pin_access.py"),
                "--header", str(header), "--gds", str(gds), "--lef", str(lef), "--phase-nm", "0"]
    result   = subprocess.run(command, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "pin_access: PASS"
