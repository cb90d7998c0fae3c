# ========================================================================
# test_hand_checks.py: hand checks of the combinational cells
# ========================================================================

import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "hand_checks"
NETLISTS = CASES / "netlists"
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT))

import hand_checks  # noqa: E402
from hand_checks import CheckError  # noqa: E402
from char import waveform  # noqa: E402
from str_liberty import DEVICE_FF  # noqa: E402

GOOD    = CASES / "good.lib"
SWAPPED = CASES / "swapped.lib"
CELLS   = ("chw_inv_4", "chw_buf_8")
ROW, COLUMN = hand_checks.POINT


def edited(tmp_path, old, new, source=GOOD, name="edited.lib"):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def slow_copy(tmp_path, source=GOOD):
    """The fixture with the slow corner's conditions."""
    text = source.read_text().replace("nom_voltage : 1.2;", "nom_voltage : 1.08;")
    path = tmp_path / "slow.lib"
    path.write_text(text.replace("nom_temperature : 25;", "nom_temperature : 125;"))
    return path


def tables(path, cell):
    return hand_checks.delay_tables(hand_checks.read_liberty(path), cell)


def point_values(path, cell):
    """{cell_rise, cell_fall: ns} at the checked point, as made-up simulated figures."""
    return {name: table.values[ROW][COLUMN] for name, table in tables(path, cell).items()}


def hand_sum(cell):
    netlist = hand_checks.read_netlist(NETLISTS / f"{cell}.spice", cell)
    return hand_checks.hand_capacitance(netlist, "a")


def main_args(tmp_path, lib_tt=GOOD, lib_ss=None, netlists=NETLISTS, config=None):
    args = ["--lib-tt", str(lib_tt), "--lib-ss", str(lib_ss or slow_copy(tmp_path)),
            "--netlists", str(netlists), "--runs", str(tmp_path / "runs")]
    return args + (["--config", str(config)] if config else [])


# ---- Liberty reading ----
def test_good_fixture_reads():
    library = hand_checks.read_liberty(GOOD)
    hand_checks.check_corner(library, "tt")
    assert hand_checks.pin_capacitance(library, "chw_inv_4") == 0.0062
    assert point_values(GOOD, "chw_inv_4") == {"cell_rise": 0.114689, "cell_fall": 0.102403}
    assert tables(GOOD, "chw_buf_8")["cell_rise"].index_2[COLUMN] == 0.1872


def test_garbled_liberty_fails():
    with pytest.raises(CheckError, match="unparsed Liberty"):
        hand_checks.read_liberty(CASES / "garbled.lib")


def test_missing_cell_fails(tmp_path):
    library = hand_checks.read_liberty(edited(tmp_path, "cell (chw_buf_8)", "cell (chw_buf_9)"))
    with pytest.raises(CheckError, match="cell chw_buf_8 is missing"):
        hand_checks.pin_capacitance(library, "chw_buf_8")
    with pytest.raises(CheckError, match="cell chw_buf_8 is missing"):
        hand_checks.delay_tables(library, "chw_buf_8")


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (TIMING",        "fall_delay (TIMING",        "0 cell_fall tables"),
    ('"0.031, 0.114689, 0.158"', '"0.031"',                   "values are 3 rows"),
    ('index_2 ("0.001, 0.0936, 0.156");', 'index_2 ("0.001");', "values are 3 rows"),
    ('related_pin : "A";',       'related_pin : "B";',        "0 timing groups"),
    ("timing_sense : negative_unate", "timing_sense : positive_unate", "timing_sense"),
])
def test_missing_or_bad_table_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        tables(edited(tmp_path, old, new), "chw_inv_4")


def test_missing_pin_capacitance_fails(tmp_path):
    library = hand_checks.read_liberty(edited(tmp_path, "capacitance : 0.0062;", ""))
    with pytest.raises(CheckError, match="has no capacitance"):
        hand_checks.pin_capacitance(library, "chw_inv_4")


def test_wrong_corner_fails():
    with pytest.raises(CheckError, match="nom_voltage is 1.2, not 1.08"):
        hand_checks.check_corner(hand_checks.read_liberty(GOOD), "ss")


# ---- netlist and hand sum ----
def test_wire_sum_on_a_against_a_hand_count():
    netlist = hand_checks.read_netlist(NETLISTS / "chw_inv_4.spice", "chw_inv_4")

    # A-VDD 1 fF, VSS-a 0.5 fF, A-Y 0.2 fF, A-A 0.1 fF once; not VDD-Y or VSS-Y
    assert hand_checks.wire_capacitance(netlist.capacitors, "a") == pytest.approx(1.8e-15, rel=1e-12)


def test_wire_sum_takes_whole_net_names():
    capacitors = [("a", "vss", 1e-15), ("ab", "vss", 7e-15), ("y", "ba", 3e-15), ("a", "a", 2e-15)]
    assert hand_checks.wire_capacitance(capacitors, "a") == pytest.approx(3e-15, rel=1e-12)


def test_gate_sum_on_a_against_a_hand_count():
    parts    = hand_sum("chw_inv_4")
    nmos, pmos = DEVICE_FF["nmos"], DEVICE_FF["pmos"]
    expected = (1.0 * (nmos["gate_off"] + nmos["gate_on"]) / 2 + 2.0 * (pmos["gate_off"] + pmos["gate_on"]) / 2)
    assert parts["gate"] == pytest.approx(expected * 1e-15, rel=1e-12)
    assert parts["junction"] == 0.0
    assert hand_sum("chw_buf_8")["gate"] == pytest.approx(parts["gate"], rel=1e-12)


def test_junction_on_a_counts_drain_and_source(tmp_path):
    text = (NETLISTS / "chw_inv_4.spice").read_text().replace("X0 Y A VSS VSS", "X0 A Y VSS VSS")
    path = tmp_path / "chw_inv_4.spice"
    path.write_text(text)
    parts = hand_checks.hand_capacitance(hand_checks.read_netlist(path, "chw_inv_4"), "a")
    nmos  = DEVICE_FF["nmos"]
    assert parts["junction"] == pytest.approx((nmos["edge"] * 1.0 + nmos["area"] * 0.19 +
                                               nmos["perimeter"] * 2.38) * 1e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("l=0.13u pre_layout=0\nX1", "l=0.26u pre_layout=0\nX1", "figures hold for 0.13 um"),
    ("sg13_lv_pmos",             "sg13_hv_pmos",             "no device figures"),
    ("Cw4 VDD Y 3f",             "Cw4 VDD Y 3f 4f",          "unparsed line"),
    ("Cw4 VDD Y 3f",             "Cw4 VDD Y three",          "not a number"),
    ("w=2u",                     "w=2u m=2",                 "the sum counts one"),
    (".subckt chw_inv_4 A Y VDD VSS", ".subckt chw_inv_4 A Z VDD VSS", "has ports"),
    (".ends chw_inv_4",          "",                         "no complete .subckt"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "chw_inv_4.spice"
    path.write_text((NETLISTS / "chw_inv_4.spice").read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        hand_checks.read_netlist(path, "chw_inv_4")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read netlist"):
        hand_checks.read_netlist(tmp_path / "chw_inv_4.spice", "chw_inv_4")


# ---- pin capacitance ----
@pytest.mark.parametrize("cell", CELLS)
def test_fixture_capacitance_is_in_band(cell):
    library = hand_checks.read_liberty(GOOD)
    assert hand_checks.compare_capacitance(cell, hand_checks.pin_capacitance(library, cell), hand_sum(cell))


@pytest.mark.parametrize("old, new", [("0.0062;", "0.0124;"), ("0.0062;", "0.0031;")])
def test_doubled_and_halved_capacitance_fail(tmp_path, old, new, capsys):
    library = hand_checks.read_liberty(edited(tmp_path, f"capacitance : {old}", f"capacitance : {new}"))
    assert not hand_checks.compare_capacitance("chw_inv_4", hand_checks.pin_capacitance(library, "chw_inv_4"),
                                               hand_sum("chw_inv_4"))
    assert "MISMATCH" in capsys.readouterr().out


@pytest.mark.parametrize("ratio, ok", [
    (hand_checks.CAP_BAND[0] * 1.001, True),  (hand_checks.CAP_BAND[0] * 0.999, False),
    (hand_checks.CAP_BAND[1] * 0.999, True),  (hand_checks.CAP_BAND[1] * 1.001, False),
])
def test_capacitance_band_edges(ratio, ok):
    parts = hand_sum("chw_inv_4")
    hand  = sum(parts.values()) * 1e12
    assert hand_checks.compare_capacitance("chw_inv_4", hand * ratio, parts) == ok


def test_band_holds_one_and_no_factor_of_two():
    low, high = hand_checks.CAP_BAND
    assert low < 1 < high and 2 > high and 0.5 < low


# ---- delays ----
@pytest.mark.parametrize("cell", CELLS)
def test_good_delays_match(cell):
    assert hand_checks.check_delays(cell, tables(GOOD, cell), point_values(GOOD, cell)) == 0


@pytest.mark.parametrize("cell", CELLS)
def test_swapped_edges_fail(cell, capsys):
    assert hand_checks.check_delays(cell, tables(SWAPPED, cell), point_values(GOOD, cell)) == 2
    assert capsys.readouterr().out.count("MISMATCH") == 2


@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_delay_factor_of_two_fails(factor):
    simulated = {name: value * factor for name, value in point_values(GOOD, "chw_inv_4").items()}
    assert hand_checks.check_delays("chw_inv_4", tables(GOOD, "chw_inv_4"), simulated) == 2


@pytest.mark.parametrize("share, ok", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", (1, -1))
def test_delay_tolerance_edges(share, ok, sign):
    ratio = 1 + sign * hand_checks.DELAY_TOLERANCE * share
    assert hand_checks.compare_delay("chw_inv_4", 0.1 * ratio, 0.1) == ok


# ---- ngspice output ----
GOOD_LOG = """
cell_fall           =  1.024376e-10 targ=  2.829376e-10 trig=  1.805000e-10
cell_rise           =  1.147133e-10 targ=  1.495213e-09 trig=  1.380500e-09
output_end_up       =  1.2e-05
"""


def test_measured_reads_the_meas_lines():
    found = hand_checks.measured(GOOD_LOG, ("cell_rise", "cell_fall", "output_end_up"), "log")
    assert found == {"cell_fall": 1.024376e-10, "cell_rise": 1.147133e-10, "output_end_up": 1.2e-05}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("cell_rise           =  1.147133e-10", "cell_rise = nan"), "no finite cell_rise"),
    (GOOD_LOG.replace("cell_rise           =  1.147133e-10", "cell_rise = fast"), "not a number"),
    (GOOD_LOG.replace("cell_rise", "cell_other"), "no finite cell_rise"),
    (GOOD_LOG + "Error: measure  cell_fall  trig(TARG) : out of interval\n", "ngspice reported"),
    (GOOD_LOG + " .meas tran cell_fall ... failed!\n", "ngspice reported"),
    (GOOD_LOG + "cell_fall = 1e-10\n", "printed twice"),
])
def test_unparsed_ngspice_output_fails(log, message):
    with pytest.raises(CheckError, match=message):
        hand_checks.measured(log, ("cell_rise", "cell_fall"), "log")


def test_input_source_follows_the_waveform():
    shape = waveform.read(ROOT / "tests" / "cases" / "char" / "waveform_good.toml")
    deck  = hand_checks.delay_deck("chw_inv_4", NETLISTS / "chw_inv_4.spice", ["A", "Y", "VDD", "VSS"],
                                   0.25, 0.1, shape)
    source = next(line for line in deck.splitlines() if line.startswith("VIN"))
    words  = source.split("PWL(")[1].rstrip(")").split()
    volts  = [float(word) for word in words[1::2]]
    times  = [float(word.rstrip("n")) for word in words[0::2]]
    up     = [share * 1.2 for _, share in shape]
    assert volts == pytest.approx([0.0] + up + [1.2 - level for level in up])
    assert times[2] - times[1] == pytest.approx(0.1)
    assert times[len(shape)] - times[1] == pytest.approx(0.7)


def test_step_is_a_quarter_of_the_characterisers():
    from char import characterise, kit, spice
    library = kit.open_corner(hand_checks.DELAY_CORNER)
    for cell in CELLS:
        twin     = characterise.cells.TIMED[cell]["kit"]
        estimate = characterise.estimates(library, twin, ROW)[COLUMN]
        step_ps  = spice.window_ns(library.slews[ROW], estimate, waveform.read()) / spice.STEPS * 1e3
        assert hand_checks.MAX_STEP_PS <= step_ps / 4


def test_one_tiny_run(tmp_path):
    path    = NETLISTS / "chw_inv_4.spice"
    netlist = hand_checks.read_netlist(path, "chw_inv_4")
    found   = hand_checks.second_run("chw_inv_4", path, netlist.ports, tables(GOOD, "chw_inv_4"), tmp_path,
                                     waveform.read())
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\nosdi ")
    assert set(found) == {"cell_rise", "cell_fall"}
    assert all(0.01 < value < 1.0 for value in found.values())


# ---- command line ----
@pytest.mark.parametrize("change, message", [
    (lambda tmp: {"netlists": tmp},                                          "no extracted netlist"),
    (lambda tmp: {"lib_tt": tmp / "absent.lib"},                             "no Liberty file"),
    (lambda tmp: {"lib_tt": CASES / "garbled.lib"},                          "unparsed Liberty"),
    (lambda tmp: {"lib_tt": edited(tmp, "cell (chw_inv_4)", "cell (chw_inv_5)")}, "cell chw_inv_4 is missing"),
    (lambda tmp: {"lib_tt": edited(tmp, "cell_rise (TIMING", "rise_delay (TIMING")}, "0 cell_rise tables"),
    (lambda tmp: {"lib_ss": GOOD},                                           "nom_voltage is 1.2"),
    (lambda tmp: {"config": tmp / "absent.toml"},                            "cannot read"),
])
def test_main_fails_before_any_run(tmp_path, capsys, change, message):
    assert hand_checks.main(main_args(tmp_path, **change(tmp_path))) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_main_fails_on_a_missing_buffer_netlist(tmp_path, capsys):
    (tmp_path / "chw_inv_4.spice").write_text((NETLISTS / "chw_inv_4.spice").read_text())
    assert hand_checks.main(main_args(tmp_path, netlists=tmp_path)) == 1
    assert "chw_buf_8: no extracted netlist" in capsys.readouterr().err
