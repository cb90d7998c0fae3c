# ========================================================================
# test_str_standin.py: STR stand-in writer and its agreement
# ========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str_sizing"))

import resize   # noqa: E402
import standin  # noqa: E402

SCHEMATIC = """\
.SUBCKT cell A VDD VSS
MP1 B  A  VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=2
MN1 B  A  VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP2 A  B  VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
.ENDS
"""

EXTRACTED = """\
* cell, extracted
.subckt cell A VDD VSS
X0 b A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 VDD A b VDD sg13_lv_pmos ad=0.3p pd=3u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X2 VSS A b VSS sg13_lv_nmos ad=0.2p pd=2u as=0.15p ps=1.5u w=0.5u l=0.13u pre_layout=0
X3 A b VDD VDD sg13_lv_pmos ad=0.4p pd=4u as=0.4p ps=4u w=2u l=0.13u pre_layout=0
Cw0 A VSS 2f
Cw1 A b 1.5f
Cw2 b VDD 0.5f
Cw3 b gone 0.25f
.ends cell
"""


# ========================================================================
# wire capacitance
# ========================================================================

def test_wire_caps_count_a_coupling_for_both_nets():
    caps = standin.wire_caps(EXTRACTED, "cell")
    assert caps["a"] == pytest.approx(3.5e-15)
    assert caps["b"] == pytest.approx(2.25e-15)
    assert caps["gone"] == pytest.approx(0.25e-15)
    assert "vdd" not in caps and "vss" not in caps


@pytest.mark.parametrize("line, message", [
    ("Cw9 A", "is not 'C n1 n2 value'"),
    ("Cw9 A b lots", "is not a number"),
    ("Cw9 A b -1f", "is negative"),
])
def test_garbled_capacitor_line_fails(line, message):
    text = EXTRACTED.replace(".ends cell", f"{line}\n.ends cell")
    with pytest.raises(standin.StandinError, match=message):
        standin.wire_caps(text, "cell")


def test_netlist_without_wiring_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(standin.StandinError, match="no wire capacitance"):
        standin.wire_caps(text, "cell")


def test_netlist_without_the_cell_fails():
    with pytest.raises(standin.StandinError, match="no subcircuit"):
        standin.wire_caps(EXTRACTED, "other")


# ========================================================================
# stand-in text
# ========================================================================

def test_lumped_standin_sums_each_net_to_vss():
    text = standin.standin_text(SCHEMATIC, EXTRACTED, "cell", mode="lumped")
    assert "XMP1 B A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=2" in text
    assert "Cwire_B B VSS 2.2500f" in text
    assert "pre_layout" not in text


def test_drawn_standin_keeps_couplings_and_splits_fingers():
    text = standin.standin_text(SCHEMATIC, EXTRACTED, "cell")
    lines = text.splitlines()
    assert "Cwire1 A B 1.5f" in lines
    assert "Cwire2 B VDD 0.5f" in lines
    assert not any("gone" in line for line in lines), "a wire to a net the schematic lacks must go"
    fingers = [line for line in lines if line.startswith("XMP1_")]
    assert len(fingers) == 2
    # drawn P1: 1.0 um, B side 0.1 + 0.1 pF, VDD side 0.2 + 0.3 pF, halved on each 0.5 um finger
    assert "w=0.5u" in fingers[0] and "ng=1 pre_layout=0" in fingers[0]
    assert "ad=0.1p as=0.25p pd=1u ps=2.5u" in fingers[0]
    assert all("pre_layout=0" in line for line in lines if line.startswith("X"))


def test_drawn_diffusion_scales_with_a_new_width():
    wider = SCHEMATIC.replace("MN1 B  A  VSS VSS sg13_lv_nmos w=0.50u", "MN1 B  A  VSS VSS sg13_lv_nmos w=1.00u")
    text = standin.standin_text(wider, EXTRACTED, "cell")
    finger = next(line for line in text.splitlines() if line.startswith("XMN1_1"))
    assert "ad=0.3p as=0.4p pd=3u ps=4u" in finger


def test_device_the_layout_lacks_keeps_model_diffusion():
    text = standin.standin_text(SCHEMATIC + "", EXTRACTED.replace("X2 VSS A b", "X2 VSS b b"), "cell")
    assert "no drawn fingers for MN1" in text
    finger = next(line for line in text.splitlines() if line.startswith("XMN1_1"))
    assert "ad=" not in finger


def test_net_the_extraction_lacks_fails():
    extra = SCHEMATIC.replace(".ENDS", "MN9 Z  A  VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1\n.ENDS")
    with pytest.raises(standin.StandinError, match="has no net Z"):
        standin.standin_text(extra, EXTRACTED, "cell")


def test_missing_extracted_netlist_fails(tmp_path):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(SCHEMATIC)
    with pytest.raises(standin.StandinError, match="cannot read extracted netlist"):
        standin.write_standin("cell", cdl, tmp_path / "none.spice", tmp_path / "out.spice")


def test_unknown_mode_fails():
    with pytest.raises(standin.StandinError, match="unknown stand-in mode"):
        standin.standin_text(SCHEMATIC, EXTRACTED, "cell", mode="guess")


# ========================================================================
# figures and agreement
# ========================================================================

def test_error_is_signed_against_the_extracted_width():
    assert standin.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert standin.error_pct(95.0, 100.0) == pytest.approx(-5.0)
    with pytest.raises(standin.StandinError):
        standin.error_pct(100.0, 0.0)


@pytest.mark.parametrize("standin_ps, good", [(105.0, True), (105.01, False), (94.99, False), (95.0, True)])
def test_agreement_limit(standin_ps, good):
    assert (abs(standin.error_pct(standin_ps, 100.0)) <= 5.0) == good


def test_figures_pass_remarks_and_refuse_other_lines():
    found = standin.figures(["pulse_width_ps = 450.5 chw_str_1 2mm rise B",
                             "chw_str_1: two or more D edges from +0.1 to +0.2 mA"])
    assert found == [("pulse_width_ps", 450.5, "chw_str_1 2mm rise B")]
    with pytest.raises(standin.StandinError, match="unparsed"):
        standin.figures(["pulse width 450"])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_isolated_pulses_on_one_line_in_either_order(order):
    lines = [("pulse_width_ps", 450.0, "chw_str_1 2mm rise B"),
             ("pulse_width_ps", 430.0, "chw_str_1 2mm fall C"),
             ("pulse_width_ps", 470.0, "chw_str_1 2mm rise at 13.00 ns B")]
    found = resize.isolated([lines[i] for i in order])
    assert found == {"B": 450.0, "C": 430.0}


def test_isolated_pulses_need_both_nodes():
    with pytest.raises(standin.StandinError, match="not B and C"):
        resize.isolated([("pulse_width_ps", 450.0, "chw_str_1 2mm rise B")])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_greatest_and_least_width(order):
    lines = [("pulse_width_ps", 300.0, "chw_str_1 0.5mm rise B"), ("pulse_width_ps", 500.0, "chw_str_1 5mm fall C"),
             ("edge_time_ratio", 1.2, "x"), ("pulses_per_edge", 1, "x")]
    picked = [lines[i] for i in order] + lines[2:]
    assert resize.summary(picked) == (500.0, 300.0, 1.2, True)


def test_cdl_of_the_landed_sizes_matches_the_cells():
    for cell in resize.CELLS:
        written = resize.cdl_text(cell, resize.landed(cell))
        committed = (ROOT / "cells" / f"{cell}.cdl").read_text()
        assert sorted(standin.schematic_devices(written, cell)[0]) == \
            sorted(standin.schematic_devices(committed, cell)[0]), f"{cell} differs from the landed sizes"


def test_landed_sizes_differ_from_the_chosen_point_in_p1_and_n4_alone():
    for cell in resize.CELLS:
        chosen, landed = resize.points(cell)["chosen"], resize.landed(cell)
        assert {key for key in landed if landed[key] != chosen.get(key)} == {"p1", "n4"}
        assert landed["p1"] > chosen["p1"] and landed["n4"] > chosen["n4"]


# ========================================================================
# the drawn cells against their stand-ins
# ========================================================================

@pytest.mark.characterisation
@pytest.mark.parametrize("cell", ["chw_str_1", "chw_str_2"])
def test_standin_agrees_with_the_extracted_cell(tmp_path, cell):
    extracted = ROOT / "build" / "extracted"
    for name in (cell, standin.OTHER[cell]) + standin.KIT:
        if not (extracted / f"{name}.spice").exists():
            pytest.fail(f"{extracted / name}.spice is missing (make extract)")
    found = standin.compare(cell, int(cell[-1]), "ss", folder=tmp_path)
    for node, (standin_ps, extracted_ps) in found.items():
        error = standin.error_pct(standin_ps, extracted_ps)
        assert abs(error) <= 5.0, f"{cell} {node}: stand-in {standin_ps} ps, extracted {extracted_ps} ps"
