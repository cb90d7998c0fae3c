# ========================================================================
# test_str_sizing.py: STR sweep measures and selection
# ========================================================================

import itertools
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str_sizing"))

import sweep  # noqa: E402
from sweep import SweepError  # noqa: E402

VDD  = 1.2
STEP = 1e-12
STOP = 4e-9

DEVICES = ("xmp2.nsg13_lv_pmos", "xmn1.nsg13_lv_nmos", "xmn2.nsg13_lv_nmos",
           "xmp5.nsg13_lv_pmos", "xmp4.nsg13_lv_pmos", "xmn5.nsg13_lv_nmos")


# ========================================================================
# synthetic waveforms
# ========================================================================

def times():
    return [i * STEP for i in range(round(STOP / STEP) + 1)]


def wave(t, start, edges, slope=10e-12):
    """Rail-to-rail wave that toggles at each edge time (VDD/2 crossing)."""
    out = []
    for x in t:
        level = start
        value = None
        for edge in edges:
            if x >= edge + slope / 2:
                level = 1 - level
            elif x > edge - slope / 2:
                frac = (x - (edge - slope / 2)) / slope
                value = (level + (1 - 2 * level) * frac) * VDD
                break
        out.append(value if value is not None else level * VDD)
    return out


def line_waves(b_pulses=((2.40e-9, 2.70e-9),), c_pulses=((0.40e-9, 0.70e-9),),
               d_edges=(0.75e-9, 2.75e-9), overlap=0.0, current=-1e-4):
    """One STR line: input rise at 0.2 ns and fall at 2.2 ns."""
    t = times()
    waves = {"time": t}
    waves["v(in)"]  = wave(t, 0, (0.2e-9, 2.2e-9))
    waves["v(out)"] = wave(t, 0, (0.5e-9, 2.5e-9))
    waves["v(far)"] = wave(t, 1, (0.45e-9, 2.45e-9))
    waves["v(a1)"]  = wave(t, 1, (0.35e-9, 2.35e-9), slope=200e-12)
    waves["v(xs1.b)"] = wave(t, 1, [x for pulse in b_pulses for x in pulse])
    waves["v(xs1.c)"] = wave(t, 0, [x for pulse in c_pulses for x in pulse])
    waves["v(xs1.d)"] = wave(t, 0, d_edges)
    waves["i(vs1)"] = [current] * len(t)
    for device in DEVICES:
        values = [0.0] * len(t)
        values[len(t) // 2] = overlap
        waves[f"@n.xs1.{device}[ids]"] = values
    return waves


CASE = {"length_um": 2000, "driver": "sg13g2_inv_4", "kind": "str", "count": 1}


def measure(**kwargs):
    return sweep.measure_line(line_waves(**kwargs), CASE, [1], VDD)


# ========================================================================
# limits
# ========================================================================

@pytest.mark.parametrize("width, good", [(39, False), (40, True), (600, True), (601, False)])
def test_width_limit(width, good):
    assert sweep.width_ok(width) is good


@pytest.mark.parametrize("width_ps, good", [(39, False), (40, True), (600, True), (601, False)])
def test_width_limit_through_measure(width_ps, good):
    start = 2.40e-9
    result = measure(b_pulses=((start, start + width_ps * 1e-12),))
    assert result["width_min_ps"] == pytest.approx(min(width_ps, 300), abs=1e-3)
    assert (not sweep.line_faults(result)) is good


@pytest.mark.parametrize("current, good", [(1.0e-6, True), (1.01e-6, False)])
def test_overlap_limit(current, good):
    assert sweep.overlap_ok(current) is good
    result = measure(overlap=current)
    assert result["overlap_a"] == pytest.approx(current)
    assert (not sweep.line_faults(result)) is good


@pytest.mark.parametrize("count, good", [(0, False), (1, True), (2, False)])
def test_pulse_count_limit(count, good):
    assert sweep.pulse_count_ok(count) is good


def test_second_b_pulse_fails():
    result = measure(b_pulses=((2.40e-9, 2.70e-9), (3.0e-9, 3.2e-9)))
    faults = sweep.line_faults(result)
    assert faults and faults[0].startswith("pulses")


def test_b_pulse_on_wrong_edge_fails():
    result = measure(b_pulses=((0.40e-9, 0.50e-9), (2.40e-9, 2.70e-9)))
    assert sweep.line_faults(result)


def test_extra_d_edge_fails():
    result = measure(d_edges=(0.75e-9, 1.0e-9, 1.2e-9, 2.75e-9))
    assert sweep.line_faults(result)


def test_clean_line_figures():
    result = measure()
    assert sweep.line_faults(result) == []
    assert result["rise_ps"] == pytest.approx(300, abs=1)
    assert result["fall_ps"] == pytest.approx(300, abs=1)
    assert result["far_rise_ps"] == pytest.approx(250, abs=1)
    assert result["width_min_ps"] == pytest.approx(300, abs=0.01)

    # trip points on the 200 ps ramps of A
    assert result["trip_dn_v"] == pytest.approx(VDD * (1 - (0.40 - 0.25) / 0.2), abs=0.01)
    assert result["trip_up_v"] == pytest.approx(VDD * (2.40 - 2.25) / 0.2, abs=0.01)

    # 0.1 mA from 0.2 ns to 4 ns, two edges
    assert result["energy_j"] == pytest.approx(1e-4 * 3.8e-9 * VDD / 2, rel=1e-3)


# ========================================================================
# best, worst and least
# ========================================================================

def test_worst_overlap_both_orders():
    currents = [[1.0, 5.0, 0.5], [3.0, 2.0, 9.0], [4.0, 4.0, 9.0]]
    assert sweep.worst_overlap(currents) == 2.0
    assert sweep.worst_overlap(currents[::-1]) == 2.0
    assert sweep.worst_overlap([c[::-1] for c in currents]) == 2.0


def test_worst_overlap_uses_magnitude():
    assert sweep.worst_overlap([[-3e-6], [2e-6], [-4e-6]]) == 2e-6


def test_worst_overlap_rejects_ragged_or_empty():
    with pytest.raises(SweepError):
        sweep.worst_overlap([[1.0, 2.0], [1.0]])
    with pytest.raises(SweepError):
        sweep.worst_overlap([])
    with pytest.raises(SweepError):
        sweep.worst_overlap([[], []])


def test_least_both_orders():
    items = [("a", 3.0), ("b", 1.0), ("c", 2.0)]
    assert sweep.least(items, key=lambda x: x[1])[0] == "b"
    assert sweep.least(items[::-1], key=lambda x: x[1])[0] == "b"
    assert sweep.least([("a", 1.0), ("b", 1.0)], key=lambda x: x[1])[0] == "a"
    with pytest.raises(SweepError):
        sweep.least([], key=lambda x: x)


def point(tag, score, faults=()):
    return {"tag": tag, "tt": {"score": score, "faults": list(faults)}}


def test_rank_both_orders_and_drops_faulty():
    points = [point("a", 1.02), point("b", 0.98), point("c", 0.90, ["pulses"])]
    assert [p["tag"] for p in sweep.rank(points)] == ["b", "a"]
    assert [p["tag"] for p in sweep.rank(points[::-1])] == ["b", "a"]


# ========================================================================
# final selection
# ========================================================================

def candidate(tag, score, stages, passes=True):
    return {"tag": tag, "stage": "s2", "sizes": {"chain_stages": stages},
            "tt": {"score": score, "faults": []}, "rejected": None, "passes": passes}


def test_window_edges():
    best = 0.80
    assert sweep.in_window(best, best)
    assert sweep.in_window(best * 1.0049, best)
    assert not sweep.in_window(best * 1.0051, best)
    assert sweep.in_window(best * 1.0099, best, window=0.01)


@pytest.mark.parametrize("score, winner", [(0.80 * 1.0049, "three"), (0.80 * 1.0051, "five")])
def test_select_window_edge_both_orders(score, winner):
    passing = [candidate("five", 0.80, 5), candidate("three", score, 3)]
    assert sweep.select(passing)["tag"] == winner
    assert sweep.select(passing[::-1])["tag"] == winner


def test_select_fewer_stages_win_inside_the_window():
    passing = [candidate("five", 0.8000, 5), candidate("three", 0.8030, 3), candidate("one", 0.8039, 1)]
    for order in itertools.permutations(passing):
        assert sweep.select(list(order))["tag"] == "one"


def test_select_score_wins_outside_the_window():
    passing = [candidate("five", 0.8000, 5), candidate("three", 0.8100, 3), candidate("one", 0.8500, 1)]
    for order in itertools.permutations(passing):
        assert sweep.select(list(order))["tag"] == "five"


def test_select_score_breaks_equal_stages():
    passing = [candidate("five", 0.8000, 5), candidate("late", 0.8020, 3), candidate("early", 0.8010, 3),
               candidate("outside", 0.8050, 1)]
    for order in itertools.permutations(passing):
        assert sweep.select(list(order))["tag"] == "early"


def test_select_needs_a_point():
    with pytest.raises(SweepError):
        sweep.select([])


def fake_sweep(points, monkeypatch):
    """Sweep whose slow check passes or fails each point as its entry says."""
    run = sweep.Sweep(runner=None, log=lambda text: None)
    run.points = points
    calls = []

    def check(point):
        calls.append(point["tag"])
        run.checked.append(point)
        if not point["passes"]:
            point["rejected"] = "ss width"
        return point["passes"]

    monkeypatch.setattr(run, "check", check)
    return run, calls


def test_choose_checks_the_window_in_rule_order(monkeypatch):
    points = [candidate("fast", 0.7990, 5, passes=False), candidate("best", 0.8000, 5),
              candidate("three_bad", 0.8030, 3, passes=False), candidate("three_good", 0.8035, 3),
              candidate("three_late", 0.8038, 3), candidate("outside", 0.8100, 1)]
    for order in (points, points[::-1]):
        fresh = [dict(p, rejected=None) for p in order]
        run, calls = fake_sweep(fresh, monkeypatch)
        chosen = run.choose()
        assert chosen["tag"] == "three_good" and chosen["meets"]
        assert calls == ["fast", "best", "three_bad", "three_good"]
        assert run.selection["best"]["tag"] == "best"
        assert sorted(p["tag"] for p in run.selection["window"]) == \
            ["best", "fast", "three_bad", "three_good", "three_late"]


def test_choose_keeps_the_best_when_fewer_stages_fail(monkeypatch):
    points = [candidate("best", 0.8000, 5), candidate("three", 0.8010, 3, passes=False)]
    run, calls = fake_sweep(points, monkeypatch)
    assert run.choose()["tag"] == "best"
    assert calls == ["best", "three"]


def test_choose_reports_when_nothing_passes(monkeypatch):
    points = [candidate(f"p{i}", 0.80 + i * 0.01, 3, passes=False) for i in range(sweep.CHECK_LIMIT + 2)]
    run, calls = fake_sweep(points, monkeypatch)
    chosen = run.choose()
    assert chosen["tag"] == "p0" and chosen["meets"] is False
    assert len(calls) == sweep.CHECK_LIMIT
    assert run.selection is None


def line_job(length, delay, corner="tt"):
    return {"corner": corner, "case": {"length_um": length},
            "result": {"delay_ps": delay, "rise_ps": delay, "fall_ps": delay}}


def test_best_repeater_both_orders():
    jobs = [line_job(2000, 250), line_job(2000, 240), line_job(5000, 100), line_job(2000, 200, "ss")]
    assert sweep.best_repeater(jobs, "tt", 2000)["result"]["delay_ps"] == 240
    assert sweep.best_repeater(jobs[::-1], "tt", 2000)["result"]["delay_ps"] == 240
    with pytest.raises(SweepError):
        sweep.best_repeater(jobs, "ss", 5000)


def clean_result(delay):
    return {"delay_ps": delay, "pulse_faults": "", "width_min_ps": 100, "width_max_ps": 200,
            "overlap_a": 0.0}


def test_summarise_best_and_score_both_orders():
    lines = [{"case": dict(CASE, length_um=2000, count=1), "result": clean_result(250)},
             {"case": dict(CASE, length_um=2000, count=2), "result": clean_result(230)},
             {"case": dict(CASE, length_um=5000, count=1), "result": clean_result(700)},
             {"case": dict(CASE, length_um=5000, count=2), "result": clean_result(720)}]
    bare = {2000: 230.0, 5000: 700.0}
    for order in (lines, lines[::-1]):
        summary = sweep.summarise(order, bare)
        assert summary["best"][2000]["case"]["count"] == 2
        assert summary["best"][5000]["case"]["count"] == 1
        assert summary["score"] == pytest.approx(1.0)
        assert summary["faults"] == []


def test_summarise_keeps_faults():
    lines = [{"case": dict(CASE, length_um=length), "result": dict(clean_result(100), width_min_ps=39)}
             for length in (2000, 5000)]
    assert len(sweep.summarise(lines, {2000: 1.0, 5000: 1.0})["faults"]) == 2


def test_ratio_sentence_both_orders():
    assert "1:5 reading reaches the lower" in sweep.ratio_sentence({0.2: 0.80, 1.5: 0.82})
    assert "1.5 reading reaches the lower" in sweep.ratio_sentence({0.2: 0.82, 1.5: 0.80})
    assert "Only the 1.5" in sweep.ratio_sentence({0.2: None, 1.5: 0.9})
    assert "does not tell" in sweep.ratio_sentence({0.2: 0.8, 1.5: 0.8})


def test_bare_score_takes_the_better_driver_both_orders():
    class Fake:
        pass
    fake = Fake()
    for fast, slow in (("sg13g2_inv_8", "sg13g2_inv_4"), ("sg13g2_inv_4", "sg13g2_inv_8")):
        fake.bare = {}
        for length in sweep.LENGTHS_UM:
            fake.bare[("tt", length, fast)] = {"delay_ps": 100.0}
            fake.bare[("tt", length, slow)] = {"delay_ps": 200.0}
        expected = 0.5 if fast == "sg13g2_inv_8" else 1.0
        assert sweep.bare_score(fake) == pytest.approx(expected)


def test_unstable_band():
    assert sweep.unstable_band(0.50, 0.60) == (0.50, 0.60)
    assert sweep.unstable_band(0.60, 0.50) is None
    assert sweep.unstable_band(0.55, 0.55) is None


def test_hold_verdict_both_orders():
    rows = [{"d_edges": 0, "a_v": 0.00}, {"d_edges": 0, "a_v": 0.02},
            {"d_edges": 3, "a_v": 0.50}, {"d_edges": 1, "a_v": 0.90}, {"d_edges": 0, "a_v": 0.91}]
    assert sweep.hold_verdict(rows) == (3, pytest.approx(0.02))
    assert sweep.hold_verdict(rows[::-1]) == (3, pytest.approx(0.02))
    with pytest.raises(SweepError):
        sweep.hold_verdict([])


def test_weakest_holder_picks_first_that_holds():
    def jobs(edges):
        return [{"result": {"d_edges": e}} for e in edges]
    cell = {"hold": {"sg13g2_inv_1": jobs([0, 4]), "sg13g2_inv_2": jobs([1, 0]), "sg13g2_inv_4": jobs([0, 0])}}
    assert sweep.weakest_holder(cell) == "sg13g2_inv_2"
    cell["hold"]["sg13g2_inv_2"] = jobs([2, 0])
    assert sweep.weakest_holder(cell) == "sg13g2_inv_4"
    cell["hold"]["sg13g2_inv_4"] = jobs([0, 2])
    assert sweep.weakest_holder(cell) is None


# ========================================================================
# hold steps
# ========================================================================

def test_hold_levels_limit_the_step_of_a():
    currents = [i * 1e-6 for i in range(1001)]
    volts = [c * 400 if c < 0.5e-3 else 0.2 + (c - 0.5e-3) * 3000 for c in currents]
    levels = sweep.hold_levels(currents, volts)
    assert levels[0] == 0 and levels[-1] == pytest.approx(1e-3)
    by_current = dict(zip(currents, volts))
    steps = [abs(by_current[b] - by_current[a]) for a, b in zip(levels, levels[1:])]
    assert max(steps) <= 0.02 + 1e-12
    assert max(b - a for a, b in zip(levels, levels[1:])) <= 20e-6 + 1e-12


def test_hold_levels_reject_bad_sweep():
    with pytest.raises(SweepError):
        sweep.hold_levels([0.0], [0.0])
    with pytest.raises(SweepError):
        sweep.hold_levels([0.0, 1e-6, 1e-6], [0.0, 0.1, 0.2])


# ========================================================================
# crossings and delays
# ========================================================================

def test_crossings_direction():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert sweep.crossings(t, v, 0.5, "rise") == [0.5, 2.5]
    assert sweep.crossings(t, v, 0.5, "fall") == [1.5]
    with pytest.raises(SweepError):
        sweep.crossings(t, v, 0.5, "up")


def test_edge_delays_need_an_output_edge():
    t = times()
    vin = wave(t, 0, (0.2e-9, 2.2e-9))
    with pytest.raises(SweepError):
        sweep.edge_delays(t, vin, wave(t, 0, (0.5e-9,)), VDD)
    delays = sweep.edge_delays(t, vin, wave(t, 1, (0.4e-9, 2.6e-9)), VDD)
    assert delays["rise"] == pytest.approx(200e-12, abs=1e-13)
    assert delays["fall"] == pytest.approx(400e-12, abs=1e-13)


def test_thresholds_need_one_crossing():
    a = [i * 0.01 for i in range(121)]
    good = {"time": a, "v(xs1.b)": [VDD if x < 0.55 else 0.0 for x in a],
            "v(xs2.c)": [VDD if x < 0.60 else 0.0 for x in a]}
    trip_b, trip_c = sweep.thresholds(good, VDD)
    assert 0.54 <= trip_b <= 0.55 and 0.59 <= trip_c <= 0.60
    flat = dict(good, **{"v(xs2.c)": [VDD] * len(a)})
    with pytest.raises(SweepError):
        sweep.thresholds(flat, VDD)


# ========================================================================
# ngspice output
# ========================================================================

def write(path, text):
    path.write_text(text, encoding="utf-8")
    return path


def test_read_waves_good(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 1.5 2.5\n")
    waves = sweep.read_waves(path, ["v(a)", "v(b)"])
    assert waves["v(b)"] == [2.0, 2.5]


@pytest.mark.parametrize("text", [
    "",
    " time v(a) v(b)\n 0 1 2\n",
    " time v(a)\n 0 1\n 1e-12 2\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1.5\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1.5 x2\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 nan 2\n",
    " time v(a) v(b)\n 1e-12 1 2\n 0 1.5 2.5\n",
])
def test_read_waves_garbled(tmp_path, text):
    path = write(tmp_path / "wave.txt", text)
    with pytest.raises(SweepError):
        sweep.read_waves(path, ["v(a)", "v(b)"])


def test_read_waves_missing(tmp_path):
    with pytest.raises(SweepError):
        sweep.read_waves(tmp_path / "none.txt", ["v(a)"])


def test_measure_line_missing_vector():
    waves = line_waves()
    del waves["@n.xs1.xmn2.nsg13_lv_nmos[ids]"]
    with pytest.raises(SweepError):
        sweep.measure_line(waves, CASE, [1], VDD)


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body, encoding="utf-8")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body", [
    "exit 0\n",
    "exit 1\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n",
    "printf ' time v(a)\\n 0 1\\n' > wave.txt\nexit 0\n",
])
def test_simulate_fails_on_bad_run(tmp_path, monkeypatch, body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SweepError):
        sweep.simulate("* deck\n.end\n", ["v(a)"], folder=str(tmp_path))


def test_simulate_reads_a_good_run(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, "printf ' time v(a)\\n 0 1\\n 1e-12 0\\n' > wave.txt\nexit 0\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert sweep.simulate("* deck\n.end\n", ["v(a)"], folder=str(tmp_path))["v(a)"] == [1.0, 0.0]


# ========================================================================
# netlists
# ========================================================================

def test_subckt_topology():
    text = sweep.str_subckt("dut", sweep.DRAFT)
    assert text.splitlines()[0] == ".subckt dut A VDD VSS"
    devices = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}
    assert devices["XMN1"] == ["B", "A", "n1", "VSS", "sg13_lv_nmos", "w=1.50u", "l=0.13u", "ng=2"]
    assert devices["XMN3"][:4] == ["D", "BQ", "VSS", "VSS"]
    assert devices["XMP6"][:4] == ["D", "CQ", "VDD", "VDD"]
    assert devices["XMP2"][:4] == ["B", "DL", "VDD", "VDD"]
    assert devices["XMN5"][:4] == ["C", "DL", "VSS", "VSS"]
    assert devices["XMPB3"][:2] == ["BQ", "B2"] and devices["XMNC3"][:2] == ["CQ", "C2"]
    assert sum(1 for name in devices if name.startswith("XMPB")) == 3


def test_subckt_rejects_even_chain_and_missing_size():
    with pytest.raises(SweepError):
        sweep.str_subckt("dut", dict(sweep.DRAFT, chain_stages=2))
    sizes = dict(sweep.DRAFT)
    del sizes["p6"]
    with pytest.raises(SweepError):
        sweep.str_subckt("dut", sizes)


def test_doubled_keeps_the_rest():
    sizes = sweep.size_point(4.48, 1.5, 0.2, weak=1.5)
    second = sweep.doubled(sizes)
    for key in ("p3", "n6", "n1", "n2", "p4", "p5"):
        assert second[key] == pytest.approx(2 * sizes[key], abs=0.01)
    for key in ("n3", "p6", "chain_p", "late_p", "keep_p"):
        assert second[key] == sizes[key]


def test_line_pieces_add_up():
    wire = {"r_per_um": 0.515, "c_per_um": 92e-18}
    for kind, count in (("str", 3), ("bare", 0)):
        case = dict(CASE, length_um=5000, kind=kind, count=count)
        body, probes = sweep.line_netlist(case, sweep.DRAFT, wire)
        assert len(probes) == count
        spans = [line.split()[-1] for line in body.splitlines() if line.startswith("XW")]
        total = sum(int(name[3:-2]) for name in spans) / 1000
        assert total == pytest.approx(5000)
    case = {"length_um": 2000, "driver": "sg13g2_inv_4", "kind": "repeater", "count": 2,
            "repeater": "sg13g2_inv_8", "placement": "front"}
    body, probes = sweep.line_netlist(case, sweep.DRAFT, wire)
    assert "XR1 r1 a1 vdd 0 sg13g2_inv_8" in body and "RW1 n0 a1 1m" in body
