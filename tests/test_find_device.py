# ========================================================================
# test_find_device.py: STR device finder and overlap command
# ========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))

import find_device  # noqa: E402
import overlap      # noqa: E402
from bench_support import FAILED_RUNS, command_environment  # noqa: E402

# STR detectors and their decoys, as an extraction writes them: fingers apart, drains swapped
NETLIST = """\
* chw_case, extracted
.subckt chw_case A VDD VSS
X0 B A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X7 C A p4 VDD sg13_lv_pmos w=1u l=0.13u
X8 p4 D VDD VDD sg13_lv_pmos w=1u l=0.13u
X9 C DL VSS VSS sg13_lv_nmos w=1u l=0.13u
X10 C A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X1 VDD DL B VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u
X2 B DL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 B A n1 VSS sg13_lv_nmos w=0.75u l=0.13u
X4 n1 A B VSS sg13_lv_nmos w=0.75u
+ l=0.13u
X5 n1 D VSS VSS sg13_lv_nmos w=300n l=130n ng=1
X6 A B VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
Cw0 B VSS 1.2f
.ends chw_case
"""

RISING = (("P2", "pmos", "B", "VDD", ("DL", "D")),
          ("N1", "nmos", "B", "n1", ("A",)),
          ("N2", "nmos", "n1", "VSS", ("D",)))


def found(text=NETLIST):
    return find_device.instances(text, "chw_case")


def names(device):
    return sorted(instance.name for instance in device.instances)


# ========================================================================
# picking devices
# ========================================================================

def test_picks_p2_n1_n2_by_terminal_nets():
    p2, n1, n2 = (find_device.find(found(), *spec) for spec in RISING)
    assert names(p2) == ["X1", "X2"]
    assert names(n1) == ["X3", "X4"]
    assert names(n2) == ["X5"]


def test_sums_fingers():
    p2, n1, n2 = (find_device.find(found(), *spec) for spec in RISING)
    assert p2.w == pytest.approx(0.6e-6)
    assert p2.fingers == 2
    assert n1.w == pytest.approx(1.5e-6)
    assert n2.w == pytest.approx(0.3e-6)
    driver = find_device.find(found(), "P3", "pmos", "A", "VDD", ("B",))
    assert driver.fingers == 4


def test_multiplier_counts_as_fingers():
    text = NETLIST.replace("X5 n1 D VSS VSS sg13_lv_nmos w=300n l=130n ng=1",
                           "X5 n1 D VSS VSS sg13_lv_nmos w=300n l=130n ng=2 m=2")
    n2 = find_device.find(found(text), *RISING[2])
    assert n2.fingers == 4
    assert n2.w == pytest.approx(0.6e-6)


def test_schematic_names_and_resistive_pieces():
    text = NETLIST.replace("X5 n1 D VSS", "XMN2 n1__2 D__1 VSS").replace("chw_case", "CHW_CASE")
    assert names(find_device.find(found(text), *RISING[2])) == ["XMN2"]


def test_finds_both_trios():
    devices = overlap.trio_devices(NETLIST, "chw_case")
    assert [names(device) for device in devices["overlap_dn_ua"]] == [["X8"], ["X7"], ["X9"]]


def test_weak_hold_is_not_taken_for_p2():
    p2 = find_device.find(found(), *RISING[0])
    assert "X0" not in names(p2)


# ========================================================================
# failures
# ========================================================================

def test_missing_device_fails():
    text = NETLIST.replace("X5 n1 D VSS VSS", "X5 n1 DL VSS VSS")
    with pytest.raises(find_device.FindError, match="N2: no nmos"):
        find_device.find(found(text), *RISING[2])


@pytest.mark.parametrize("line", [
    "X7 B D VDD VDD sg13_lv_pmos w=0.3u l=0.13u",     # gated by D beside DL
    "X7 VDD DL B VDD sg13_lv_pmos w=0.3u l=0.5u",     # another length
    "X7 VDD DL B VDD sg13_hv_pmos w=0.3u l=0.45u",    # another model
])
def test_two_candidates_that_cannot_be_told_apart_fail(line):
    text = NETLIST.replace(".ends", line + "\n.ends")
    with pytest.raises(find_device.FindError, match="cannot be told apart"):
        find_device.find(found(text), *RISING[0])


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends chw_case\n", ""), "no .ends"),
    (NETLIST.replace("chw_case A VDD VSS", "other A VDD VSS"), "no subcircuit"),
    (NETLIST.replace("X5 n1 D VSS VSS", "X5 n1 D VSS"), "terminals"),
    (NETLIST.replace("w=300n", "w=wide"), "not a number"),
    (NETLIST.replace("w=300n l=130n", "w=300n"), "no l"),
    (NETLIST.replace("ng=1", "ng=1.5"), "whole number"),
    (NETLIST + NETLIST, "defined twice"),
    (NETLIST.replace("Cw0", ".subckt inner a\n.ends inner\nCw0"), "nested"),
    ("", "no subcircuit"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(find_device.FindError, match=message):
        found(text)


# ========================================================================
# overlap figures
# ========================================================================

TIMES = [0.0, 1e-9, 2e-9, 3e-9]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_overlap_is_greatest_least_current(order):
    currents = [[1e-3, 5e-6, 1e-12, 0.0],
                [1e-12, 2e-6, 3e-6, 1e-3],
                [1e-3, 4e-6, 1e-3, 1e-3]]
    current, time = overlap.worst_overlap(TIMES, [currents[i] for i in order])
    assert current == pytest.approx(2e-6)
    assert time == 1e-9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_overlap_takes_the_later_peak_too(order):
    currents = [[0.0, 1e-9, 0.0, 1.01e-6],
                [1e-3, 1e-3, 1e-3, 1e-3]]
    current, time = overlap.worst_overlap(TIMES, [currents[i] for i in order])
    assert current == pytest.approx(1.01e-6)
    assert time == 3e-9


def test_worst_overlap_reads_either_sign():
    current, _ = overlap.worst_overlap(TIMES, [[0, -2e-6, 0, 0], [0, 3e-6, 0, 0]])
    assert current == pytest.approx(2e-6)


def test_worst_overlap_needs_whole_currents():
    with pytest.raises(overlap.OverlapError):
        overlap.worst_overlap(TIMES, [[0, 1, 2, 3], [0, 1]])
    with pytest.raises(overlap.OverlapError):
        overlap.worst_overlap(TIMES, [[0, 1, 2, 3]])


def test_fingers_add_in_device_current():
    waves = {"time": TIMES, "a": [1e-6, 0, 0, 0], "b": [0.5e-6, 0, 0, 2e-6]}
    assert overlap.device_current(waves, ["A", "B"]) == pytest.approx([1.5e-6, 0, 0, 2e-6])
    with pytest.raises(overlap.OverlapError, match="no c"):
        overlap.device_current(waves, ["c"])


def test_figure_lines_print_microamperes():
    device = find_device.Device("P2")
    probes = {("overlap_up_ua", "chw_case", "0p5"): [(device, ["p"]), (device, ["n"])]}
    waves = {"time": TIMES, "p": [0, 1.01e-6, 0, 0], "n": [0, 5e-6, 0, 0]}
    assert overlap.figure_lines(waves, probes) == ["overlap_up_ua = 1.01 chw_case 0.5mm at 1.000 ns"]


def test_deck_probes_every_finger():
    cells = {"chw_case": {figure: [find_device.find(found(), *spec) for spec in RISING]
                          for figure in ("overlap_up_ua",)}}
    deck, probes = overlap.deck_text("header.spice", "cells.spice", cells)
    vectors = probes[("overlap_up_ua", "chw_case", "2")][0][1]
    assert sorted(vectors) == ["@n.xstr_1_2.x1.nsg13_lv_pmos[ids]", "@n.xstr_1_2.x2.nsg13_lv_pmos[ids]"]
    assert "xstr_1_5 mid_1_5 VDD VSS chw_case" in deck
    assert ".tran 5p 21n" in deck


# ========================================================================
# command exit status
# ========================================================================


def test_command_fails_on_missing_device(tmp_path, monkeypatch, capsys):
    command_environment(tmp_path, monkeypatch, NETLIST.replace("X5 n1 D", "X5 n1 DL"), "exit 0\n")
    assert overlap.main(["chw_case"]) == 1
    assert "N2: no nmos" in capsys.readouterr().err


@pytest.mark.parametrize("ngspice", FAILED_RUNS)
def test_command_fails_on_failed_simulation(tmp_path, monkeypatch, capsys, ngspice):
    command_environment(tmp_path, monkeypatch, NETLIST, ngspice)
    assert overlap.main(["chw_case"]) == 1
    assert "overlap:" in capsys.readouterr().err
