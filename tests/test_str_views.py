# ========================================================================
# test_str_views.py: STR capacitance, leakage and energy figures
# ========================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "str_liberty"
sys.path.insert(0, str(ROOT))

from char import str_views  # noqa: E402

VDD = 1.2


def held_values(level, current_imag=None, supply_a=300e-12, pin_a=0.0):
    """Made-up run values of a held state, 10 fF at every frequency."""
    values = {"supply_current": supply_a, "pin_current": pin_a, "held_b": VDD, "held_c": 0.0,
              "held_d": VDD if level == "low" else 0.0}
    for frequency in str_views.FREQUENCIES:
        imag = current_imag(frequency) if current_imag else -2 * math.pi * frequency * 10e-15
        values[f"current_imag_{str_views.frequency_name(frequency)}"] = imag
    return values


def edge_values(edge, charge=-50e-15):
    return {"supply_charge": charge, "tail_charge": charge * 1e-3,
            "pulse_b_min": 0.0 if edge == "rise" else VDD, "pulse_c_max": VDD if edge == "fall" else 0.0,
            "end_b": VDD, "end_c": 0.0, "end_d": 0.0 if edge == "rise" else VDD}


# ---- capacitance arithmetic ----
def test_capacitance_of_a_known_current():
    assert str_views.capacitance(-2 * math.pi * 1e6 * 10e-15, 1e6) == pytest.approx(10e-15, rel=1e-12)


@pytest.mark.parametrize("level, pin_ohms", [("low", None), ("high", 2e9)])
def test_known_capacitor_and_resistors_in_ngspice(tmp_path, monkeypatch, level, pin_ohms):
    """1 Gohm across the supply, and 2 Gohm from A to VSS that only the source holding A high feeds."""
    monkeypatch.setattr(str_views, "EXTRACTED", CASES)
    monkeypatch.setattr(str_views, "RUN_ROOT", tmp_path)
    job, values = str_views.run_job(("fake_str", "tt", "held", level))
    assert not isinstance(values, str), values
    figures = str_views.held_figures("fake_str", "tt", level, values)
    supply  = VDD ** 2 / 1e9 * 1e12
    assert figures["capacitance_pf"] == pytest.approx(0.010, rel=1e-3)
    assert figures["supply_leakage_pw"] == pytest.approx(supply, rel=1e-3)
    assert figures["leakage_pw"] == pytest.approx(supply + (VDD ** 2 / pin_ohms * 1e12 if pin_ohms else 0.0),
                                                  rel=1e-3)
    assert figures["spread"] < 1e-3


def test_failed_run_names_cell_corner_and_figure(tmp_path, monkeypatch):
    (tmp_path / "chw_str_1.spice").write_text("* not a subcircuit\nthis is not spice\n")
    monkeypatch.setattr(str_views, "EXTRACTED", tmp_path)
    monkeypatch.setattr(str_views, "RUN_ROOT", tmp_path / "runs")
    job, values = str_views.run_job(("chw_str_1", "tt", "edge", ("rise", 0.0186)))
    assert isinstance(values, str)
    assert values.startswith("chw_str_1 tt rise_power at 0.0186 ns: ")


# ---- held states ----
def test_capacitance_about_each_level():
    high = held_values("high", current_imag=lambda f: -2 * math.pi * f * 14e-15)
    assert str_views.held_figures("x", "tt", "low", held_values("low"))["capacitance_pf"] == pytest.approx(0.010)
    assert str_views.held_figures("x", "tt", "high", high)["capacitance_pf"] == pytest.approx(0.014)


def test_wrong_held_state_fails():
    values = held_values("low")
    values["held_d"] = 0.0
    with pytest.raises(str_views.ViewError, match="d is at 0.000 V, not held at 1.2 V"):
        str_views.held_figures("chw_str_1", "tt", "low", values)


def test_capacitance_not_flat_fails():
    values = held_values("low", current_imag=lambda f: -2 * math.pi * f * (10e-15 if f < 5e6 else 11e-15))
    with pytest.raises(str_views.ViewError, match="varies by 10.0 %"):
        str_views.held_figures("chw_str_1", "tt", "low", values)


def test_pin_source_counts_only_with_a_high():
    """Made-up currents: the source on A gives 50 pA in both states, and only at VDD is that power."""
    low  = str_views.held_figures("x", "tt", "low", held_values("low", supply_a=300e-12, pin_a=50e-12))
    high = str_views.held_figures("x", "tt", "high", held_values("high", supply_a=200e-12, pin_a=50e-12))
    assert low["leakage_pw"] == pytest.approx(300 * VDD)
    assert low["supply_leakage_pw"] == pytest.approx(300 * VDD)
    assert high["leakage_pw"] == pytest.approx((200 + 50) * VDD)
    assert high["supply_leakage_pw"] == pytest.approx(200 * VDD)


@pytest.mark.parametrize("level, supply_a, pin_a", [("low", -1e-12, 0.0), ("high", 100e-12, -200e-12)])
def test_negative_leakage_fails(level, supply_a, pin_a):
    with pytest.raises(str_views.ViewError, match=f"leakage with A {level}: .* not both positive"):
        str_views.held_figures("chw_str_1", "tt", level, held_values(level, supply_a=supply_a, pin_a=pin_a))


# ---- energy ----
def test_energy_less_leakage_over_the_window():
    leakage = {"A": 100.0, "!A": 300.0}
    slew = 0.6
    energy = str_views.edge_energy("x", "tt", "rise", slew, edge_values("rise"), leakage)
    start, stop = str_views.window_ns(slew)
    middle = str_views.HOLD_NS + 0.5
    leak_pj = (300.0 * (middle - start) + 100.0 * (stop - middle)) * 1e-12 * 1e-9 * 1e12
    assert energy == pytest.approx(50e-15 * VDD * 1e12 - leak_pj, rel=1e-12)


def test_energy_takes_off_the_vdd_share_of_leakage_only():
    """1 uW from the source on A with A high: in the Liberty leakage, not in the energies."""
    runs = {("held", "low"): held_values("low", supply_a=300e-12),
            ("held", "high"): held_values("high", supply_a=100e-12, pin_a=1e-6 / VDD)}
    runs.update({("edge", (edge, slew)): edge_values(edge) for edge in ("rise", "fall") for slew in str_views.SLEWS_NS})
    view = str_views.cell_view("chw_str_1", "tt", runs)
    supply = {"A": 100e-12 * VDD * 1e12, "!A": 300e-12 * VDD * 1e12}
    assert view["leakage"][0] == {"when": "A", "value": pytest.approx(1e6 + 100 * VDD, rel=1e-6)}
    for edge in ("rise", "fall"):
        for slew, value in zip(str_views.SLEWS_NS, view[f"{edge}_power"]):
            expected = str_views.edge_energy("x", "tt", edge, slew, edge_values(edge), supply)
            assert value == pytest.approx(expected, rel=1e-5)
            assert value == pytest.approx(50e-15 * VDD * 1e12, rel=1e-3)


@pytest.mark.parametrize("edge, change, message", [
    ("rise", {"pulse_b_min": 0.9}, "no pulse fired"),
    ("fall", {"pulse_c_max": 0.3}, "no pulse fired"),
    ("rise", {"end_b": 0.5}, "b is at 0.500 V at the window's end"),
    ("rise", {"end_d": VDD}, "d is at 1.200 V at the window's end"),
    ("fall", {"tail_charge": -5e-15}, "still draws 10.0 %"),
    ("rise", {"supply_charge": 1e-15, "tail_charge": 0.0}, "drew no charge"),
])
def test_bad_pulse_fails(edge, change, message):
    values = dict(edge_values(edge), **change)
    with pytest.raises(str_views.ViewError, match=message):
        str_views.edge_energy("chw_str_1", "tt", edge, 0.0186, values, {"A": 100.0, "!A": 300.0})


# ---- run output ----
def test_values_are_read_by_name():
    text = "held_b = 1.2\nsupply_charge       =  -4.2e-14 from=  2e-10 to= 3e-09\ncurrent_imag_1e6 = -7.6e-08,\n"
    assert str_views.parse_values(text, ["held_b", "supply_charge", "current_imag_1e6"], "here") == {
        "held_b": 1.2, "supply_charge": -4.2e-14, "current_imag_1e6": -7.6e-08}


@pytest.mark.parametrize("text, message", [
    ("held_b = 1.2\n", "no held_c"),
    ("held_b = 1.2\nheld_b = 1.2\nheld_c = 0\n", "printed twice"),
    ("held_b = failed\nheld_c = 0\n", "not a number"),
    ("held_b = nan\nheld_c = 0\n", "not finite"),
])
def test_unparsed_output_fails(text, message):
    with pytest.raises(str_views.ViewError, match=message):
        str_views.parse_values(text, ["held_b", "held_c"], "here")


# ---- outline and inputs ----
def test_area_from_the_lef():
    # a small LEF written here, so the test does not follow the cell's width
    assert str_views.cell_area("chw_str_1", ROOT / "tests" / "cases" / "area") == pytest.approx(2.88 * 3.78)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "chw_str_1.lef").write_text("MACRO chw_str_1\n  CLASS CORE ;\nEND chw_str_1\n")
    with pytest.raises(str_views.ViewError, match="no SIZE"):
        str_views.cell_area("chw_str_1", tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(str_views, "EXTRACTED", tmp_path)
    assert str_views.main(["--cells", "chw_str_1", "--corners", "tt", "--jobs", "1"]) == 1
    err = capsys.readouterr().err
    assert "chw_str_1: no extracted netlist" in err


def test_every_slew_and_state_is_a_job():
    jobs = str_views.jobs_for(["chw_str_1"], ["tt", "ss"])
    assert len(jobs) == 2 * (2 + 2 * len(str_views.SLEWS_NS))
    assert ("chw_str_1", "ss", "edge", ("fall", 2.5074)) in jobs
