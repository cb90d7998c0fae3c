# ========================================================================
# test_sta_path.py: the OpenSTA against ngspice path bench
# ========================================================================

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "path"))

import sta_path                          # noqa: E402
from bench_support import FAILED_RUNS    # noqa: E402
from command_bench import BenchError     # noqa: E402
from sta_path import PathError           # noqa: E402

PORTS = {"sg13g2_buf_2": ["X", "A", "VDD", "VSS"], "sg13g2_inv_4": ["Y", "A", "VDD", "VSS"],
         "sg13g2_buf_8": ["X", "A", "VDD", "VSS"], "chw_inv_4": ["A", "Y", "VDD", "VSS"],
         "chw_buf_8":    ["A", "X", "VDD", "VSS"]}

REPORT = """\
arrival c0
 r 0.103118:0.103186 f 0.105146:0.105161
arrival c6
 r 0.503373:0.522518 f 0.511314:0.530839
"""


def two_paths():
    """A chain of two inverters and the same chain's last stage, both judged."""
    instances = [("drv", "sg13g2_buf_2", "a", "n0"), ("i1", "chw_inv_4", "n0", "n1"),
                 ("i2", "chw_inv_4", "n1", "n2")]
    return instances, [("both", "n0", "n2", True), ("last", "n1", "n2", True), ("kit", "n0", "n1", False)]


def stand_in(tmp_path, monkeypatch, name, script):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    (tools / name).write_text("#!/bin/sh\n" + script)
    (tools / name).chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


# ---- circuit ----

def test_every_net_has_one_driver_and_every_path_a_chain():
    instances, loads, paths = sta_path.circuit()
    driven = sta_path.drivers(instances)
    assert set(loads) <= set(driven)
    for _, first, last, _ in paths:
        sta_path.inverted(instances, first, last)
    assert {cell for _, cell, _, _ in instances} == set(sta_path.PINS)


def test_senses_of_the_paths():
    instances, _, paths = sta_path.circuit()
    senses = {name: sta_path.inverted(instances, first, last) for name, first, last, _ in paths}
    assert senses == {"chain": False, "buf_inv": True, "inv_stage": True,
                      "kit_chain": False, "kit_buf_inv": True, "kit_inv_stage": True}


def test_path_against_its_drivers_fails():
    instances, _ = two_paths()
    with pytest.raises(PathError, match="no chain of drivers from n2 to n0"):
        sta_path.inverted(instances, "n2", "n0")


def test_two_drivers_fail():
    with pytest.raises(PathError, match="net n1 has two drivers"):
        sta_path.drivers([("a", "chw_inv_4", "n0", "n1"), ("b", "chw_inv_4", "n0", "n1")])


def test_judged_and_reference_paths():
    _, _, paths = sta_path.circuit()
    judged = {name for name, _, _, flag in paths if flag}
    assert judged == {"chain", "buf_inv", "inv_stage"}


# ---- ngspice deck ----

def test_instances_take_each_cells_port_order():
    lines = sta_path.instance_lines([("d", "sg13g2_buf_2", "a", "n0"), ("i", "chw_inv_4", "n0", "n1")], PORTS)
    assert lines == ["xd n0 a vdd vss sg13g2_buf_2", "xi n0 n1 vdd vss chw_inv_4"]


def test_ports_are_read_from_the_netlists():
    text = ".subckt chw_inv_4 A Y VDD VSS\n.ends\n.SUBCKT other B C\n.ends\n"
    assert sta_path.subckt_ports(text, {"chw_inv_4"}) == {"chw_inv_4": ["A", "Y", "VDD", "VSS"]}


@pytest.mark.parametrize("ports, message", [
    ({"chw_inv_4": ["A", "Z", "VDD", "VSS"]}, "has ports A Z VDD VSS"),
    ({},                                        "no netlist has a .subckt chw_inv_4"),
])
def test_wrong_ports_fail(ports, message):
    with pytest.raises(PathError, match=message):
        sta_path.instance_lines([("i", "chw_inv_4", "n0", "n1")], ports)


def test_deck_measures_both_edges_of_each_path():
    instances, loads, paths = sta_path.circuit()
    deck = sta_path.deck_text("h.spice", "c.spice", PORTS, instances, loads, paths, 1.2).splitlines()
    meas = {line.split()[2]: line for line in deck if line.startswith(".meas")}
    assert set(meas) == {f"{name}_{edge}" for name, _, _, _ in paths for edge in ("rise", "fall")}
    assert meas["chain_rise"].endswith("targ v(c6) val=0.6 rise=1")
    assert meas["buf_inv_rise"].endswith("targ v(s2) val=0.6 fall=1")
    assert meas["inv_stage_fall"].startswith(".meas tran inv_stage_fall trig v(s1) val=0.6 fall=1")
    assert "cwire_c3 c3 0 40f" in deck and "cwire_s1 s1 0 150f" in deck
    assert f'.include "{sta_path.KIT_SPICE}"' in deck


@pytest.mark.parametrize("log, message", [
    ("both_rise = 1e-10\n", "printed no both_fall"),
    ("both_rise = 1e-10\nboth_fall = failed\n", "both_fall = failed, no number"),
    ("both_rise = 1e-10\nboth_fall = -2e-11\n", "both_fall = -2e-11, no delay"),
])
def test_unparsed_ngspice_output_fails(log, message):
    with pytest.raises(PathError, match=message):
        sta_path.spice_delays(log, [("both", "n0", "n2", True)])


def test_ngspice_delays_in_ps():
    log = "both_rise           =  1.234000e-10 targ= 1e-9\nBOTH_FALL = 2e-10\n"
    assert sta_path.spice_delays(log, [("both", "n0", "n2", True)]) == {
        ("both", "rise"): pytest.approx(123.4), ("both", "fall"): pytest.approx(200.0)}


@pytest.mark.parametrize("script", FAILED_RUNS)
def test_failed_ngspice_run_is_refused(tmp_path, monkeypatch, script):
    stand_in(tmp_path, monkeypatch, "ngspice", script)
    with pytest.raises((BenchError, PathError), match="ngspice failed|printed no both_rise"):
        sta_path.spice_delays(sta_path.run_spice(tmp_path, "* deck\n.end\n"), [("both", "n0", "n2", True)])


# ---- OpenSTA ----

def test_verilog_and_script_name_the_same_instances():
    instances, loads, paths = sta_path.circuit()
    verilog = sta_path.verilog_text(instances)
    script  = sta_path.sta_script("kit.lib", "chw.lib", instances, loads, paths)
    for name, cell, net_in, net_out in instances:
        pin_in, pin_out = sta_path.PINS[cell]
        assert f"  {cell} {name} (.{pin_in}({net_in}), .{pin_out}({net_out}));" in verilog
    assert "set_load 0.15 [get_nets s1]" in script
    assert "report_arrival -digits 6 c_rep6/Y" in script and "report_arrival -digits 6 s_buf/X" in script
    assert f"set_input_transition {sta_path.SLEW_NS} [get_ports a]" in script


def test_arrivals_are_the_late_ones():
    found = sta_path.arrivals(REPORT, ["c0", "c6"])
    assert found == {"c0": {"rise": 0.103186, "fall": 0.105161}, "c6": {"rise": 0.522518, "fall": 0.530839}}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("arrival c6\n", ""),                   "printed no arrival line for c0|no arrival for c6"),
    (REPORT + "arrival c6\n",                              "printed no arrival line for c6"),
    (REPORT.replace("0.522518", "0.52x518"),               "arrival of c6 is garbled"),
    (REPORT + "arrival c0\n r 1:1 f 1:1\n",                "reported c0 twice"),
    ("",                                                   "no arrival for c0, c6"),
])
def test_unparsed_sta_report_fails(text, message):
    with pytest.raises(PathError, match=message):
        sta_path.arrivals(text, ["c0", "c6"])


def test_sta_delays_follow_each_paths_sense():
    instances, paths = two_paths()
    found = {"n0": {"rise": 0.1, "fall": 0.2}, "n1": {"rise": 0.25, "fall": 0.3},
             "n2": {"rise": 0.45, "fall": 0.5}}
    delays = sta_path.sta_delays(found, instances, paths)
    assert delays[("both", "rise")] == pytest.approx(350.0)
    assert delays[("both", "fall")] == pytest.approx(300.0)
    assert delays[("last", "rise")] == pytest.approx(250.0)
    assert delays[("last", "fall")] == pytest.approx(150.0)
    assert delays[("kit", "rise")] == pytest.approx(200.0)


@pytest.mark.parametrize("script, message", [
    ("exit 1\n",                                     "OpenSTA failed or warned"),
    ("echo 'Warning: paths.v line 3, module x'\n",    "OpenSTA failed or warned"),
    ("echo 'Error: cannot read'\n",                  "OpenSTA failed or warned"),
])
def test_failed_sta_run_is_refused(tmp_path, monkeypatch, script, message):
    stand_in(tmp_path, monkeypatch, "sta", script)
    with pytest.raises(PathError, match=message):
        sta_path.run_sta(tmp_path, "exit\n", "module x; endmodule\n")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="OpenSTA did not start"):
        sta_path.run_sta(tmp_path, "exit\n", "module x; endmodule\n")


# ---- figures ----

def test_error_is_sta_over_ngspice():
    table = sta_path.errors({("both", "rise"): 100.0}, {("both", "rise"): 95.0})
    assert table[("both", "rise")] == (pytest.approx(-5.0), 95.0, 100.0)


def test_shortest_path_limit():
    sta_path.errors({("both", "rise"): 40.0}, {("both", "rise"): 40.0})
    with pytest.raises(PathError, match="under 40 ps"):
        sta_path.errors({("both", "rise"): 39.99}, {("both", "rise"): 40.0})


def test_missing_sta_delay_fails():
    with pytest.raises(PathError, match="OpenSTA gave no delay for both fall"):
        sta_path.errors({("both", "fall"): 100.0}, {("both", "rise"): 100.0})


@pytest.mark.parametrize("first, second", [(-4.0, 3.0), (3.0, -4.0)])
def test_worst_is_the_greatest_in_size_in_either_order(first, second):
    table = {("a", "rise"): (first, 0, 0), ("b", "rise"): (second, 0, 0)}
    worst = sta_path.worst(table, list(table))
    assert table[worst][0] == -4.0


def test_worst_of_equal_sizes_is_the_first():
    table = {("a", "rise"): (3.0, 0, 0), ("b", "fall"): (-3.0, 0, 0)}
    assert sta_path.worst(table, list(table)) == ("a", "rise")
    assert sta_path.worst(table, list(reversed(table))) == ("b", "fall")


def test_nothing_to_judge_fails():
    with pytest.raises(PathError, match="no path to judge"):
        sta_path.worst({}, [])


def test_reference_paths_stay_out_of_the_judged_figure():
    _, paths = two_paths()
    table = {("both", "rise"): (1.0, 101.0, 100.0), ("last", "fall"): (-2.0, 98.0, 100.0),
             ("kit", "rise"): (9.0, 109.0, 100.0)}
    lines = sta_path.figure_lines(table, paths)
    assert "path_error_pct = -2.000 at last fall, OpenSTA 98.00 ps, ngspice 100.00 ps" in lines
    assert "kit_path_error_pct = 9.000 at kit rise, OpenSTA 109.00 ps, ngspice 100.00 ps" in lines
    assert "both_rise_error_pct = 1.000 OpenSTA 101.00 ps, ngspice 100.00 ps" in lines


# ---- command line ----

def test_main_without_signoffs_variables_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert sta_path.main([]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert sta_path.main([]) == 1
    assert "corner 'ff' has no Liberty here" in capsys.readouterr().err
