# ========================================================================
# test_char.py: characterisation parser, energy bookkeeping and kit reader
# ========================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT))

from char import characterise, corners, kit, spice, waveform  # noqa: E402

BLOCKS = ["0.001pF", "0.0936pF"]
RAMP   = [(0.0, 0.0), (1.0, 1.0)]


def read_case(name):
    return spice.read_figures((CASES / name).read_text(), BLOCKS, spice.figure_names("chw_inv_4"))


def inverter_figures(**changes):
    """Made-up ngspice figures of one point of chw_inv_4, as ngspice signs them."""
    figures = {
        "cell_fall": 30e-12, "fall_transition": 20e-12, "cell_rise": 40e-12, "rise_transition": 25e-12,
        "supply_charge_up": -2.0e-14, "supply_current_up": -1.0e-6,
        "input_charge_up": -1.5e-14, "input_current_up": -1.0e-7, "output_up": 0.0,
        "supply_charge_down": -1.5e-13, "supply_current_down": -2.0e-6,
        "input_charge_down": 1.4e-14, "input_current_down": 1.0e-7, "output_down": 1.2,
    }
    return figures | changes


# ---- measurement parser ----

def test_good_log_is_read():
    figures = read_case("log_good.txt")
    assert figures["0.001pF"]["cell_fall"] == pytest.approx(3.136883e-11)
    assert figures["0.0936pF"]["rise_transition"] == pytest.approx(1.005518e-10)
    assert figures["0.0936pF"]["supply_charge_down"] == pytest.approx(-1.24700e-13)
    assert set(figures["0.001pF"]) == set(spice.figure_names("chw_inv_4"))


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match=r"block 0\.0936pF: no value for input_current_down"):
        read_case("log_missing.txt")


def test_failed_measure_fails():
    with pytest.raises(spice.SpiceError, match="rise_transition"):
        read_case("log_failed_meas.txt")


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="fall_transition is '7.58#2918e-11'"):
        read_case("log_garbled.txt")


def test_truncated_log_fails():
    text = (CASES / "log_good.txt").read_text().split("block 0.0936pF")[0]
    with pytest.raises(spice.SpiceError, match="ends before"):
        spice.read_figures(text, BLOCKS, spice.figure_names("chw_inv_4"))


def test_missing_block_fails():
    with pytest.raises(spice.SpiceError, match="block 0.156pF is missing"):
        spice.read_figures((CASES / "log_good.txt").read_text(), BLOCKS + ["0.156pF"], spice.figure_names("chw_inv_4"))


def fake_ngspice(tmp_path, monkeypatch, text, code):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    folder = tmp_path / "w0"
    folder.mkdir()
    return folder


def test_failed_ngspice_exit_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "characterisation done", 1)
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.simulate("* deck\n.end\n", folder)


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "block 0.001pF\ncell_fall = banana", 0)
    log = spice.simulate("* deck\n.end\n", folder)
    with pytest.raises(spice.SpiceError, match="banana"):
        spice.read_figures(log, BLOCKS, spice.figure_names("chw_inv_4"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="did not start"):
        spice.simulate("* deck\n.end\n", tmp_path)


def test_settled_limit():
    limit = spice.SETTLED_SHARE * 1.2
    spice.settled(1.2 - 0.99 * limit, 1.2, 1.2)
    with pytest.raises(spice.SpiceError, match="end of its window"):
        spice.settled(1.2 - 1.01 * limit, 1.2, 1.2)
    with pytest.raises(spice.SpiceError, match="end of its window"):
        spice.timing_point("chw_inv_4", "tt", inverter_figures(output_up=1.01 * limit), 0.0966, 0.1, (0.1, 0.1),
                           RAMP)


# ---- energy bookkeeping ----

def test_energy_hand_sum():
    # 1.2 V * (150 fC - 2 uA * 1 ns) = 0.1776 pJ, less 0.1 pF * 1.44 V2 = 0.144 pJ
    assert spice.internal_energy(1.5e-13, 2e-6, 1e-9, 1.2, 0.1, True) == pytest.approx(0.0336)
    # 1.2 V * (20 fC - 1 uA * 1 ns) = 0.0228 pJ; nothing charged
    assert spice.internal_energy(2e-14, 1e-6, 1e-9, 1.2, 0.1, False) == pytest.approx(0.0228)


def test_energy_on_the_right_edges():
    """Inverter: the falling input makes Y rise, where VDD charges the load; buffer the other way."""
    window = spice.window_ns(0.0966, (0.1, 0.1), RAMP) * 1e-9
    rise = 1.2 * (1.5e-13 - 2e-6 * window) * 1e12 - 0.1 * 1.2 ** 2
    fall = 1.2 * (2e-14 - 1e-6 * window) * 1e12
    point = spice.timing_point("chw_inv_4", "tt", inverter_figures(), 0.0966, 0.1, (0.1, 0.1), RAMP)
    assert point["rise_power"] == pytest.approx(rise)
    assert point["fall_power"] == pytest.approx(fall)
    assert point["cell_rise"] == pytest.approx(0.040)
    assert point["fall_transition"] == pytest.approx(0.020)
    assert point["rise_capacitance"] == pytest.approx((1.5e-14 - 1e-7 * window) / 1.2 * 1e12)
    assert point["fall_capacitance"] == pytest.approx((1.4e-14 - 1e-7 * window) / 1.2 * 1e12)
    buffer = inverter_figures(output_up=1.2, output_down=0.0)
    buffer = {name.replace("cell_fall", "cell_x").replace("cell_rise", "cell_fall").replace("cell_x", "cell_rise")
              .replace("fall_transition", "x_transition").replace("rise_transition", "fall_transition")
              .replace("x_transition", "rise_transition"): value for name, value in buffer.items()}
    point = spice.timing_point("chw_buf_8", "tt", buffer, 0.0966, 0.1, (0.1, 0.1), RAMP)
    assert point["rise_power"] == pytest.approx(1.2 * (2e-14 - 1e-6 * window) * 1e12 - 0.1 * 1.2 ** 2)
    assert point["fall_power"] == pytest.approx(1.2 * (1.5e-13 - 2e-6 * window) * 1e12)


# ---- decks and inputs ----

def test_timing_deck():
    netlist = CASES / "netlists" / "chw_inv_4.spice"
    deck = spice.timing_deck("chw_inv_4", "tt", netlist, 0.0966, [0.001, 0.0936], [(0.03, 0.02), (0.1, 0.1)], RAMP)
    lines = deck.splitlines()
    assert lines[0].startswith("* chw_inv_4 tt slew 0.0966 ns: delay, transition")
    assert f".lib {corners.MODELS} mos_tt" in lines
    assert "xdut a y vdd vss chw_inv_4" in lines
    named = {line.split()[2] for line in lines if line.startswith("meas tran")}
    assert named == set(spice.figure_names("chw_inv_4"))
    assert 'echo "block 0.0936pF"' in lines


def test_ramp_is_slew_over_share():
    found = [value for point in spice.points(0.3, 2.0, 1.2, RAMP) for value in point]
    assert found == pytest.approx([0, 0, 0.05, 0, 0.55, 1.2, 2.05, 1.2, 2.55, 0, 4.05, 0])


def test_shaped_edges_in_the_deck():
    """A falling edge mirrors the rising one, and both lie inside their windows."""
    shape = waveform.read(CASES / "waveform_good.toml")
    found = spice.points(0.3, 2.0, 1.2, shape)
    rising, falling = found[1:1 + len(shape)], found[1 + len(shape):1 + 2 * len(shape)]
    assert [volts for _, volts in rising] == pytest.approx([1.2 * share for _, share in shape])
    assert [volts for _, volts in falling] == pytest.approx([1.2 * (1 - share) for _, share in shape])
    assert rising[0][0] == spice.LEAD_NS and falling[0][0] == pytest.approx(spice.LEAD_NS + 2.0)
    times = [time for time, _ in found]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_window_holds_the_whole_edge():
    shape = waveform.read(CASES / "waveform_good.toml")
    assert spice.window_ns(0.3, (0.1, 0.02), shape) == pytest.approx(
        waveform.duration_ns(shape, 0.3) + 1.5 * (0.1 + 5 * 0.02) + 0.05)


def test_missing_waveform_stops_the_run(tmp_path, capsys):
    (tmp_path / "none.toml").write_text("[models]\n")
    assert characterise.main(["--cells", "chw_inv_4", "--config", str(tmp_path / "none.toml"),
                              "--out", str(tmp_path / "out")]) == 1
    assert "no [models] waveform" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_wrong_ports_fail():
    with pytest.raises(spice.SpiceError, match="ports A Z VDD VSS"):
        spice.ports(CASES / "netlists" / "chw_buf_8.spice", "chw_buf_8")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharError, match="chw_inv_4: the netlist .* is missing"):
        characterise.plan(["chw_inv_4"], ["tt"], tmp_path, RAMP)


def test_area_from_lef():
    assert characterise.area_um2(ROOT / "lef" / "chw_inv_4.lef", "chw_inv_4") == pytest.approx(2.88 * 3.78)


# ---- kit Liberty ----

def test_kit_small_is_read():
    library = kit.KitLibrary(CASES / "kit_small.lib", 1.2, 25)
    assert library.slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert library.loads("sg13g2_inv_4") == [0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2]
    assert library.header.raw["time_unit"] == '"1ns"'


@pytest.mark.parametrize("case, message", [
    ("kit_garbled.lib", "garbled text"),
    ("kit_no_template.lib", "passive_POWER_7x1ds1"),
    ("kit_missing.lib", "cannot read"),
])
def test_kit_broken_fails(case, message):
    with pytest.raises(kit.LibertyError, match=message):
        kit.KitLibrary(CASES / case, 1.2, 25)


def test_kit_garbled_index_fails():
    library = kit.KitLibrary(CASES / "kit_bad_index.lib", 1.2, 25)
    with pytest.raises(kit.LibertyError, match="'0.09x36' is no number"):
        library.loads("sg13g2_inv_4")


def test_kit_other_corner_fails():
    with pytest.raises(kit.LibertyError, match="voltage is 1.2, and the corner has 1.08"):
        kit.KitLibrary(CASES / "kit_small.lib", 1.08, 25)


def test_kit_missing_cell_fails():
    library = kit.KitLibrary(CASES / "kit_small.lib", 1.2, 25)
    with pytest.raises(kit.LibertyError, match="0 cell groups named sg13g2_buf_8"):
        library.loads("sg13g2_buf_8")


def test_kit_loads_of_both_corners():
    for corner in ("tt", "ss"):
        library = kit.open_corner(corner)
        assert library.loads("sg13g2_inv_4")[-1] == 1.2
        assert library.loads("sg13g2_buf_8")[-1] == 2.4


def test_kit_other_units_fail(tmp_path):
    text = (CASES / "kit_small.lib").read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    (tmp_path / "kit.lib").write_text(text)
    with pytest.raises(kit.LibertyError, match="are not ns, V, pW and pF"):
        kit.KitLibrary(tmp_path / "kit.lib", 1.2, 25)


def test_kit_other_thresholds_fail(tmp_path):
    text = (CASES / "kit_small.lib").read_text().replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;")
    (tmp_path / "kit.lib").write_text(text)
    spice.check_thresholds(kit.KitLibrary(CASES / "kit_small.lib", 1.2, 25).header)
    with pytest.raises(spice.SpiceError, match="slew_lower_threshold_pct_rise is 10, and the decks measure at 20"):
        spice.check_thresholds(kit.KitLibrary(tmp_path / "kit.lib", 1.2, 25).header)


def test_record_rows_are_slews():
    """Each point's figures carry its (slew, load) so that a transposed table shows."""
    names = characterise.TABLES + ("rise_capacitance", "fall_capacitance")
    done = [{"cell": "chw_inv_4", "corner": "tt", "kind": "leakage",
             "leakage": [{"when": "!A&Y", "value": 100.0}, {"when": "A&!Y", "value": 300.0}]}]
    done += [{"cell": "chw_inv_4", "corner": "tt", "kind": "timing", "slew_index": slew,
              "points": [{name: slew + load / 10 for name in names} for load in range(7)]} for slew in range(7)]
    facts = {"slews": [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
             "loads": [0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2], "area": 10.8864}
    record = characterise.assemble("chw_inv_4", "tt", facts, done)
    assert record["arc"]["cell_rise"][2][5] == 2.5
    assert record["arc"]["fall_power"][6][0] == 6.0
    assert record["arc"]["index_1"] == facts["slews"] and record["arc"]["index_2"] == facts["loads"]
    assert record["pins"]["Y"] == {"direction": "output", "function": "!(A)", "max_capacitance": 1.2}
    assert record["pins"]["A"]["rise_capacitance_range"] == [0.0, 6.6]
    assert record["pins"]["A"]["capacitance"] == pytest.approx(3.3)
    assert record["cell_leakage_power"] == 200.0
    assert record["leakage"][1]["when"] == "A&!Y"


# ---- leakage: every source counts, the input's only while it is high ----
def test_leakage_adds_the_input_source_while_the_input_is_high():
    figures = {"low":  {"supply_current": -100e-12, "input_current": -7e-12, "output": 1.2},
               "high": {"supply_current": -200e-12, "input_current": -50e-12, "output": 0.0}}
    states = {state["when"]: state["value"] for state in spice.leakage_states("chw_inv_4", "tt", figures)}
    assert states["!A&Y"] == pytest.approx(100e-12 * 1.2 * 1e12)
    assert states["A&!Y"] == pytest.approx((200e-12 + 50e-12) * 1.2 * 1e12)
