# ========================================================================
# test_str_liberty.py: STR Liberty check against second runs
# ========================================================================

import json
import sys
from multiprocessing import Pool
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "str_liberty"
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT))

import str_liberty  # noqa: E402

GOOD = CASES / "good.lib"
VDD  = str_liberty.CORNERS["tt"]["vdd"]


def good_cell(name="chw_str_1", path=GOOD):
    return str_liberty.liberty_cell(str_liberty.read_liberty(path), name)


def second_run(cell, scale=1.0):
    """Made-up second-run results that give the cell's own figures back.

    With A high a fifth of the leakage comes from the source on A; with A low
    that source takes in 5 pA at 0 V, which is no power.
    """
    leakage = {"high": {"supply_current": -0.8 * cell.leakage["A"] * 1e-12 / VDD,
                        "pin_current": -0.2 * cell.leakage["A"] * 1e-12 / VDD, "pin_volts": VDD, "state_d": 0.0},
               "low":  {"supply_current": -cell.leakage["!A"] * 1e-12 / VDD,
                        "pin_current": 5e-12, "pin_volts": 0.0, "state_d": VDD}}
    edges = {}
    for index, slew in enumerate(str_liberty.SLEWS_NS):
        edges[slew] = {edge: {"charge": table[index] * 1e-12 * scale / VDD, "p3_charge": 0.0}
                       for edge, table in (("rise", cell.rise_power), ("fall", cell.fall_power))}
    return leakage, edges


def edited(tmp_path, old, new, count=1, source=GOOD):
    text = source.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {source}"
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


# ---- Liberty reading ----
def test_good_fixture_reads():
    cell = good_cell()
    assert cell.leakage == {"A": 300.0, "!A": 400.0}
    assert cell.capacitance == 0.012
    assert cell.rise_power[0] == 0.05 and cell.fall_power[-1] == 0.076


def test_garbled_liberty_fails():
    with pytest.raises(str_liberty.CheckError, match="unparsed Liberty"):
        str_liberty.read_liberty(CASES / "garbled.lib")


@pytest.mark.parametrize("old, new, message", [
    ("pin (A)", "pin (B)", "no pin A"),
    ('when : "!A"', 'when : "A&B"', 'no leakage_power when "!A"'),
    ('when : "!A"', 'when : "A"', 'when "A" is given twice'),
    ("fall_power (passive", "fall_energy (passive", "0 fall_power tables"),
    ('"0.05, 0.051, 0.053, 0.069, 0.115, 0.19, 0.22"', '"0.05, 0.051, 0.053"', "3 values, not 7"),
    ("capacitance : 0.012;", "capacitance : much;", "is not a number"),
    ("    cell_leakage_power : 350;\n", "", "has no cell_leakage_power"),
])
def test_missing_pin_table_or_state_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(str_liberty.CheckError, match=message):
        good_cell(path=path)


def test_shifted_index_fails(tmp_path):
    path = edited(tmp_path, '"0.0186, 0.0966', '"0.02, 0.0966', count=2)
    with pytest.raises(str_liberty.CheckError, match="index_1"):
        good_cell(path=path)


# ---- command line: inputs fail before any run ----
def run_main(capsys, *argv):
    code = str_liberty.main(["--corner", "tt", "--jobs", "1", *argv])
    return code, capsys.readouterr().err


def test_cell_missing_from_liberty_fails(tmp_path, capsys):
    text = GOOD.read_text()
    start = text.index("  cell (chw_str_2)")
    path = tmp_path / "one_cell.lib"
    path.write_text(text[:start] + "}\n")
    code, err = run_main(capsys, "--lib", str(path), "--netlists", str(CASES))
    assert code == 1 and "cell chw_str_2 is missing" in err


def test_garbled_liberty_fails_the_run(capsys):
    code, err = run_main(capsys, "--lib", str(CASES / "garbled.lib"))
    assert code == 1 and "unparsed Liberty" in err


def test_missing_netlist_fails(tmp_path, capsys):
    code, err = run_main(capsys, "--lib", str(GOOD), "--netlists", str(tmp_path))
    assert code == 1 and "no extracted netlist" in err and "chw_str_1" in err


def test_missing_liberty_file_fails(tmp_path, capsys):
    code, err = run_main(capsys, "--lib", str(tmp_path / "none.lib"))
    assert code == 1 and "cannot read Liberty" in err


# ---- second-run comparison on made-up numbers ----
def test_matching_figures_pass(capsys):
    cell = good_cell()
    leakage, edges = second_run(cell)
    assert str_liberty.check_second_run("chw_str_1", "tt", cell, leakage, edges) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 + 2 * len(str_liberty.SLEWS_NS)
    assert all(line.endswith("ok") for line in lines)


def test_swapped_leakage_states_fail(tmp_path, capsys):
    leakage, edges = second_run(good_cell())
    path = tmp_path / "swapped.lib"
    text = GOOD.read_text()
    path.write_text(text.replace('when : "A";', "when : SWAP;", 1).replace('when : "!A";', 'when : "A";', 1)
                    .replace("when : SWAP;", 'when : "!A";', 1))
    swapped = good_cell(path=path)
    assert swapped.leakage == {"A": 400.0, "!A": 300.0}
    assert str_liberty.check_second_run("chw_str_1", "tt", swapped, leakage, edges) == 2
    out = capsys.readouterr().out
    assert 'leakage "A"' in out and out.count("MISMATCH") == 2


def test_one_doubled_energy_fails(tmp_path, capsys):
    leakage, edges = second_run(good_cell())
    doubled = good_cell(path=edited(tmp_path, '"0.068, 0.067, 0.067, 0.068', '"0.068, 0.134, 0.067, 0.068'))
    assert str_liberty.check_second_run("chw_str_1", "tt", doubled, leakage, edges) == 1
    mismatch = [line for line in capsys.readouterr().out.splitlines() if "MISMATCH" in line]
    assert len(mismatch) == 1 and "fall_power 0.0966 ns" in mismatch[0]


def test_state_not_reached_by_the_sweep_fails(capsys):
    cell = good_cell()
    leakage, edges = second_run(cell)
    leakage["high"]["state_d"] = VDD
    assert str_liberty.check_second_run("chw_str_1", "tt", cell, leakage, edges) == 1


@pytest.mark.parametrize("liberty, ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_tolerance_boundary(liberty, ok, capsys):
    assert str_liberty.compare("made-up", liberty, 1.0, 0.02, "pW") is ok


@pytest.mark.parametrize("liberty, ok", [(0.7001, True), (0.6999, False), (1.3999, True), (1.4001, False)])
def test_band_boundary(liberty, ok, capsys):
    assert str_liberty.in_band("made-up", liberty, 1.0, (0.7, 1.4), "fF", "none") is ok


def test_pin_source_counts_only_with_a_high():
    """Made-up currents: the source on A gives 50 pA in both states, and only at VDD is that power."""
    leakage = {"high": {"supply_current": -200e-12, "pin_current": -50e-12, "pin_volts": VDD},
               "low":  {"supply_current": -300e-12, "pin_current": -50e-12, "pin_volts": 0.0}}
    assert str_liberty.leakage_watts(leakage, VDD) == {"A": pytest.approx(250e-12 * VDD),
                                                       "!A": pytest.approx(300e-12 * VDD)}
    assert str_liberty.supply_watts(leakage, VDD) == {"A": pytest.approx(200e-12 * VDD),
                                                      "!A": pytest.approx(300e-12 * VDD)}


@pytest.mark.parametrize("level, pin_ohms", [("low", None), ("high", 2e9)])
def test_leakage_of_known_resistors_in_ngspice(tmp_path, monkeypatch, level, pin_ohms):
    """1 Gohm across the supply, and 2 Gohm from A to VSS that only the source holding A high feeds."""
    monkeypatch.setattr(str_liberty, "RUN_ROOT", tmp_path)
    job, values = str_liberty.run_job(("fake_str", "tt", "leakage", level, CASES / "fake_str.spice"))
    assert not isinstance(values, str), values
    when   = "A" if level == "high" else "!A"
    both   = {"low": values, "high": values}
    supply = VDD ** 2 / 1e9
    pin    = VDD ** 2 / pin_ohms if pin_ohms else 0.0
    assert values["state_d"] == pytest.approx(0.0 if level == "high" else VDD, abs=1e-6)
    assert str_liberty.supply_watts(both, VDD)[when] == pytest.approx(supply, rel=1e-3)
    assert str_liberty.leakage_watts(both, VDD)[when] == pytest.approx(supply + pin, rel=1e-3)


def test_leakage_is_subtracted_over_the_window():
    leak_w = {"A": 1e-6, "!A": 3e-6}
    times  = str_liberty.edge_times(0.6)
    edges  = {"rise": {"charge": 1e-13}, "fall": {"charge": 1e-13}}
    energy = str_liberty.second_energy(edges, leak_w, 0.6, 1.0)
    start, stop = times["windows"]["rise"]
    middle = times["rise"] + 0.5
    expected = 1e-13 - (3e-6 * (middle - start) + 1e-6 * (stop - middle)) * 1e-9
    assert energy["rise"] == pytest.approx(expected, rel=1e-12)


# ---- waveform and netlist arithmetic ----
def test_integral_of_a_ramp_with_cut_window():
    times  = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert str_liberty.integral(times, values, 0.5, 2.5) == pytest.approx((2.5 ** 2 - 0.5 ** 2) / 2)


def test_integral_outside_the_run_fails():
    with pytest.raises(str_liberty.CheckError, match="not inside the run"):
        str_liberty.integral([0.0, 1.0], [0.0, 1.0], 0.0, 2.0)


def test_hand_sums_of_a_small_netlist():
    devices, capacitors = str_liberty.read_netlist(CASES / "hand.spice")
    parts = str_liberty.net_capacitance(devices, capacitors, str_liberty.gate_held)
    p, n = str_liberty.DEVICE_FF["pmos"], str_liberty.DEVICE_FF["nmos"]
    assert parts["wire"]["a"] == pytest.approx(6e-15)
    assert parts["gate"]["a"] == pytest.approx(n["gate_off"] * 0.5 * 1e-15)
    assert parts["junction"]["a"] == pytest.approx((p["edge"] * 1 + p["area"] * 0.2 + p["perimeter"] * 1.5) * 1e-15)
    assert str_liberty.p3_fingers(devices) == ["x0"]


def hand_lines(capsys, cell, p3_charge=0.0):
    pushed = {key: p3_charge for key in str_liberty.HAND_POINTS}
    fails = str_liberty.check_hand("hand", "tt", cell, CASES / "hand.spice", pushed)
    return fails, capsys.readouterr().out.splitlines()


def test_hand_check_catches_a_factor_of_two(capsys):
    devices, capacitors = str_liberty.read_netlist(CASES / "hand.spice")
    held  = str_liberty.net_capacitance(devices, capacitors, str_liberty.gate_held)
    swing = str_liberty.net_capacitance(devices, capacitors, str_liberty.gate_swing)
    pin   = sum(held[part]["a"] for part in held)
    rise  = sum(swing[part][net] for part in swing for net in str_liberty.SWITCHED["rise"]) * VDD ** 2
    fall  = sum(swing[part][net] for part in swing for net in str_liberty.SWITCHED["fall"]) * VDD ** 2

    def cell(cap_scale, energy_scale):
        return str_liberty.LibertyCell("hand", pin * 1e12 * cap_scale, 0, 0, [rise * 1e12 * energy_scale] * 7,
                                       [fall * 1e12 * energy_scale] * 7, {}, 0)

    assert hand_lines(capsys, cell(1.0, 1.0))[0] == 0
    for scale in (2.0, 0.5):
        fails, lines = hand_lines(capsys, cell(scale, 1.0))
        assert fails == 1 and "MISMATCH" in lines[0]
        fails, lines = hand_lines(capsys, cell(1.0, scale))
        assert fails == 3 and all("MISMATCH" in line for line in lines[1:])


def test_unparsed_netlist_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad A VDD VSS\nL1 A VSS 1n\n.ends\n")
    with pytest.raises(str_liberty.CheckError, match="unparsed line"):
        str_liberty.read_netlist(path)


# ---- real runs ----
def liberty_text(views):
    """A sighold-shaped Liberty of str_views JSON views."""
    index = ", ".join(f"{slew:g}" for slew in str_liberty.SLEWS_NS)
    lines = ["library (str_crosscheck) {",
             "  power_lut_template (passive_POWER_7x1ds1) {",
             "    variable_1 : input_transition_time;",
             f'    index_1 ("{index}");',
             "  }"]
    for view in views:
        lines += [f"  cell ({view['cell']}) {{",
                  f"    cell_leakage_power : {view['cell_leakage_power']:g};"]
        for state in view["leakage"]:
            lines += ["    leakage_power () {", f"      value : {state['value']:g};",
                      f'      when : "{state["when"]}";', "    }"]
        lines += ["    pin (A) {", '      direction : "inout";',
                  f"      capacitance : {view['capacitance']:g};",
                  f"      rise_capacitance : {view['rise_capacitance']:g};",
                  f"      fall_capacitance : {view['fall_capacitance']:g};",
                  "      internal_power () {"]
        for kind in ("rise_power", "fall_power"):
            values = ", ".join(f"{value:g}" for value in view[kind])
            lines += [f"        {kind} (passive_POWER_7x1ds1) {{", f'          index_1 ("{index}");',
                      f'          values ("{values}");', "        }"]
        lines += ["      }", "    }", "  }"]
    return "\n".join(lines + ["}"]) + "\n"


@pytest.mark.characterisation
def test_device_figures_match_ngspice(tmp_path):
    figures = str_liberty.device_figures("tt", tmp_path)
    for kind, row in figures.items():
        for name, value in row.items():
            assert value == pytest.approx(str_liberty.DEVICE_FF[kind][name], rel=0.01), f"{kind} {name}"


@pytest.mark.characterisation
def test_views_pass_and_damaged_copies_fail(tmp_path, monkeypatch, capsys):
    from char import str_views

    cell, corner = "chw_str_1", "tt"
    netlist = str_liberty.EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run signoff extract signoff/central.toml chw_str_1 chw_str_2")
    monkeypatch.setattr(str_views, "RUN_ROOT", tmp_path / "views")
    monkeypatch.setattr(str_liberty, "RUN_ROOT", tmp_path / "check")

    # views and second run
    view_jobs  = str_views.jobs_for([cell], [corner])
    check_jobs = [(cell, corner, "leakage", level, netlist) for level in ("low", "high")] + \
                 [(cell, corner, "edges", slew, netlist) for slew in str_liberty.SLEWS_NS]
    with Pool(2) as pool:
        views  = pool.map(str_views.run_job, view_jobs, chunksize=1)
        second = pool.map(str_liberty.run_job, check_jobs, chunksize=1)
    errors = [values for _, values in views + second if isinstance(values, str)]
    assert not errors, errors
    view = str_views.cell_view(cell, corner, {(kind, point): values for (_, _, kind, point), values in views})
    results = {(kind, point): values for (_, _, kind, point, _), values in second}
    leakage = {level: results[("leakage", level)] for level in ("low", "high")}
    edges   = {slew: results[("edges", slew)] for slew in str_liberty.SLEWS_NS}
    pushed  = {(edge, index): edges[str_liberty.SLEWS_NS[index]][edge]["p3_charge"]
               for edge, index in str_liberty.HAND_POINTS}

    def fails(damage):
        damaged = json.loads(json.dumps(view))
        damage(damaged)
        path = tmp_path / "damaged.lib"
        path.write_text(liberty_text([damaged]))
        lib_cell = good_cell(cell, path)
        return (str_liberty.check_second_run(cell, corner, lib_cell, leakage, edges) +
                str_liberty.check_hand(cell, corner, lib_cell, netlist, pushed))

    def swap(view):
        view["leakage"][0]["value"], view["leakage"][1]["value"] = \
            view["leakage"][1]["value"], view["leakage"][0]["value"]

    def double(view):
        view["rise_power"][3] *= 2

    assert fails(lambda view: None) == 0
    assert fails(swap) == 2
    assert fails(double) == 1
    capsys.readouterr()
