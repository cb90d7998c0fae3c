# ========================================================================
# test_ladder.py: Metal3 bench ladders against hand sums
# ========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ladder  # noqa: E402

WIRE_HEADER = """\
// ---- Metal3 wire at minimum width (tech LEF) ----
constexpr int    metal3_width      = 200;
constexpr double metal3_rpersq     = 0.103;
constexpr double metal3_cpersqdist = 1.20E-05;
constexpr double metal3_edgecap    = 4.48E-05;
"""


def write_header(tmp_path, text=WIRE_HEADER):
    path = tmp_path / "template.hpp"
    path.write_text(text)
    return path


def totals(text):
    resistance  = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("R"))
    capacitance = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))
    return resistance, capacitance


# ---- hand sums: 0.103 ohm/sq over 5000 squares, (1.2e-5 * 0.2 + 2 * 4.48e-5) pF/um ----
def test_one_millimetre_matches_hand_sum(tmp_path):
    wire = ladder.read_wire(write_header(tmp_path))
    resistance, capacitance = totals(ladder.ladder("m3_1mm", 1000, wire))
    assert resistance == pytest.approx(0.103 * 1000 / 0.2, rel=1e-5)
    assert capacitance == pytest.approx(92.0e-15, rel=1e-5)


def test_committed_header_gives_the_same_wire():
    wire = ladder.read_wire()
    assert wire["r_per_um"] * 1000 == pytest.approx(515.0, rel=1e-6)
    assert wire["c_per_um"] * 1e18 == pytest.approx(92.0, rel=1e-6)


@pytest.mark.parametrize("length_um, count", [(1000, 10), (1001, 11), (250, 3), (100, 1), (50, 1)])
def test_segments_per_millimetre_at_the_limit(length_um, count):
    assert ladder.segment_count(length_um) == count


def test_pi_segments_split_the_end_capacitance(tmp_path):
    wire = ladder.read_wire(write_header(tmp_path))
    text = ladder.ladder("m3_0p5mm", 500, wire)
    shunts = [float(line.split()[3]) for line in text.splitlines() if line.startswith("C")]
    assert len(shunts) == 6
    assert shunts[0] == pytest.approx(shunts[1] / 2)
    assert shunts[-1] == pytest.approx(shunts[1] / 2)
    assert re.search(r"^\.subckt m3_0p5mm a b$", text, re.M)


def test_piece_names():
    assert [ladder.piece_name(length) for length in (250, 500, 1000, 2500)] == \
        ["m3_0p25mm", "m3_0p5mm", "m3_1mm", "m3_2p5mm"]


# ========================================================================
# failures
# ========================================================================

def test_missing_figure_fails(tmp_path):
    path = write_header(tmp_path, WIRE_HEADER.replace("constexpr double metal3_edgecap    = 4.48E-05;\n", ""))
    with pytest.raises(ladder.LadderError, match="metal3_edgecap"):
        ladder.read_wire(path)


def test_garbled_figure_fails(tmp_path):
    path = write_header(tmp_path, WIRE_HEADER.replace("= 0.103;", "= 0.1.03;"))
    with pytest.raises(ladder.LadderError, match="metal3_rpersq"):
        ladder.read_wire(path)


def test_zero_width_fails(tmp_path):
    path = write_header(tmp_path, WIRE_HEADER.replace("= 200;", "= 0;"))
    with pytest.raises(ladder.LadderError, match="metal3_width"):
        ladder.read_wire(path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ladder.LadderError, match="cannot read"):
        ladder.read_wire(tmp_path / "none.hpp")


def test_non_positive_length_fails():
    with pytest.raises(ladder.LadderError):
        ladder.segment_count(0)


def test_check_matches_committed_library_and_catches_a_stale_one(tmp_path):
    script = ROOT / "benches" / "ladder.py"
    assert subprocess.run([sys.executable, str(script), "--check"], capture_output=True).returncode == 0
    stale = tmp_path / "metal3_ladder.sp"
    stale.write_text(ladder.library_text(ladder.read_wire()).replace("51.5", "51.6"))
    result = subprocess.run([sys.executable, str(script), "--check", f"--out={stale}"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "differs" in result.stderr
