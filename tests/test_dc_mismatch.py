# ========================================================================
# test_dc_mismatch.py: STR DC hold with mismatch, header, choice and figures
# ========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))

import dc_mismatch as dm   # noqa: E402
from command_bench import BenchError   # noqa: E402

VDD = 1.08


def kit(tmp_path, mos_sections=("mos_ss", "mos_ss_mismatch"), res_sections=("res_typ", "res_typ_mismatch")):
    """Two model libraries with the given sections, and a corner header that names them."""
    for name, sections in (("cornerMOSlv.lib", mos_sections), ("cornerRES.lib", res_sections)):
        (tmp_path / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections))
    return (f"* ss\n.lib {tmp_path}/cornerMOSlv.lib mos_ss\n.lib {tmp_path}/cornerRES.lib res_typ\n"
            ".option seed=1 reltol=1e-4\n.temp 125\n.param vdd=1.08\n")


def sample(seed, margin_mv, cell="chw_str_2", trips=(500e-6, -400e-6)):
    return {"cell": cell, "seed": seed, "vth_b": 0.55, "vth_c": 0.55 - margin_mv / 1e3,
            "margin": margin_mv / 1e3, "trip": trips}


# ---- header ----

def test_header_switches_sections_with_a_twin_and_sets_the_seed(tmp_path):
    text = dm.mismatch_header(kit(tmp_path), 17)
    assert f".lib {tmp_path}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {tmp_path}/cornerRES.lib res_typ_mismatch" in text
    assert ".option seed=17 reltol=1e-4" in text
    assert "seed=1 " not in text and ".temp 125" in text


def test_header_keeps_a_section_without_a_twin(tmp_path):
    text = dm.mismatch_header(kit(tmp_path, res_sections=("res_typ",)), 3)
    assert f"cornerRES.lib res_typ\n" in text and "mos_ss_mismatch" in text


def test_header_without_a_seed_gets_one(tmp_path):
    header = kit(tmp_path).replace(".option seed=1 reltol=1e-4\n", "")
    assert dm.mismatch_header(header, 5).rstrip().endswith(".option seed=5")


def test_header_fails_when_the_mos_library_has_no_mismatch_twin(tmp_path):
    with pytest.raises(BenchError, match="mismatch twin"):
        dm.mismatch_header(kit(tmp_path, mos_sections=("mos_ss",)), 1)


def test_header_fails_without_a_mos_library(tmp_path):
    header = "\n".join(line for line in kit(tmp_path).splitlines() if "MOSlv" not in line)
    with pytest.raises(BenchError, match="mismatch twin"):
        dm.mismatch_header(header, 1)


def test_header_fails_on_a_mismatch_section_already_there(tmp_path):
    header = kit(tmp_path).replace("mos_ss\n", "mos_ss_mismatch\n")
    with pytest.raises(BenchError, match="already"):
        dm.mismatch_header(header, 1)


def test_header_fails_on_a_missing_library(tmp_path):
    header = kit(tmp_path).replace("cornerRES.lib", "nokit_res.lib")
    with pytest.raises(BenchError, match="cannot read"):
        dm.mismatch_header(header, 1)


# ---- choice of samples ----

@pytest.mark.parametrize("order", [1, -1])
def test_least_margins_in_either_order(order):
    samples = [sample(1, 30.0), sample(2, 12.5), sample(3, 19.0), sample(4, 12.6)][::order]
    assert [s["seed"] for s in dm.least_margins(samples, 2)] == [2, 4]


def test_least_margins_breaks_a_tie_by_seed():
    assert [s["seed"] for s in dm.least_margins([sample(9, 10.0), sample(3, 10.0)], 1)] == [3]


def test_least_margins_fails_with_too_few_samples():
    with pytest.raises(BenchError, match="fewer"):
        dm.least_margins([sample(1, 10.0)], 2)


def test_margin_lines_name_the_least_sample():
    lines = dm.margin_lines("chw_str_1", [sample(1, 30.0, "chw_str_1"), sample(2, 10.0, "chw_str_1"),
                                         sample(3, 20.0, "chw_str_1")], sample(None, 27.5, "chw_str_1"))
    assert lines[:3] == ["str_dc_threshold_b_v = 0.5500 chw_str_1 nominal devices",
                         "str_dc_threshold_c_v = 0.5225 chw_str_1 nominal devices",
                         "str_dc_margin_nominal_mv = 27.50 chw_str_1 nominal devices"]
    assert lines[3].startswith("str_dc_margin_mv = 10.00 chw_str_1 least of 3 samples, seed 2; mean 20.00 mV")
    assert lines[4] == "str_dc_margin_sigma_mv = 10.00 chw_str_1 over 3 samples"


# ---- ngspice output ----

def test_echoed_reads_one_line():
    assert dm.echoed("x\nTHRESHOLD 0.55 0.52\nTRIP 0.5 -0.4\n", "TRIP", 2) == [0.5, -0.4]


@pytest.mark.parametrize("log", ["TRIP 0.5\n", "TRIP 0.5 -0.4\nTRIP 0.5 -0.4\n", "TRIP 0.5 nan_ish\n",
                                 "TRIP 0.5 -0.4 1\n", "THRESHOLD 0.55 0.52\n"])
def test_echoed_fails_on_a_missing_extra_or_garbled_line(log):
    with pytest.raises(BenchError):
        dm.echoed(log, "TRIP", 2)


def test_same_sample_holds_within_the_tolerance_and_fails_just_past_it():
    s = sample(1, 20.0)
    dm.same_sample(s, 0, 500e-6 + 0.9 * dm.TRIP_TOLERANCE)
    with pytest.raises(BenchError, match="drew other devices"):
        dm.same_sample(s, 0, 500e-6 + 1.1 * dm.TRIP_TOLERANCE)
    with pytest.raises(BenchError, match="drew other devices"):
        dm.same_sample(s, 1, -400e-6 - 1.1 * dm.TRIP_TOLERANCE)


# ---- steps ----

def write_step(folder, index, d_values, stop_ns=dm.HOLD_NS):
    times = [stop_ns * 1e-9 * i / (len(d_values) - 1) for i in range(len(d_values))]
    rows = ["time v(xdut.d) v(a)"]
    rows += [f"{t:.6e} {d:.6e} 0.5" for t, d in zip(times, d_values)]
    (folder / f"step_{index}").write_text("\n".join(rows) + "\n")


def steps(folder, shapes):
    for index in range(len(dm.STEPS_UA)):
        write_step(folder, index, shapes.get(index, [VDD, VDD, VDD]))


def test_step_edges_counts_each_step(tmp_path):
    steps(tmp_path, {3: [VDD, 0, 0], 4: [VDD, 0, VDD, 0, VDD], 5: [VDD, 0.5, VDD]})
    edges = dm.step_edges(tmp_path, VDD)
    assert len(edges) == len(dm.STEPS_UA)
    assert edges[3] == 1 and edges[4] == 4 and edges[5] == 0 and sum(edges) == 5


def test_step_edges_fails_on_a_missing_step(tmp_path):
    steps(tmp_path, {})
    (tmp_path / "step_7").unlink()
    with pytest.raises(BenchError, match="step_7"):
        dm.step_edges(tmp_path, VDD)


def test_step_edges_fails_on_a_short_run(tmp_path):
    steps(tmp_path, {})
    write_step(tmp_path, 2, [VDD, VDD], stop_ns=dm.HOLD_NS * 0.99)
    with pytest.raises(BenchError, match="before"):
        dm.step_edges(tmp_path, VDD)


def test_step_edges_fails_on_a_garbled_step(tmp_path):
    steps(tmp_path, {})
    (tmp_path / "step_0").write_text("time v(xdut.d) v(a)\n0 1.08 x\n")
    with pytest.raises(BenchError):
        dm.step_edges(tmp_path, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_line_gives_the_worst_step(order):
    edges = [0] * len(dm.STEPS_UA)
    edges[12], edges[14] = 5, 3
    if order < 0:
        edges[12], edges[14] = 3, 5
    worst = 12 if order > 0 else 14
    line = dm.hold_line({"sample": sample(4, 14.6), "held": 0, "edges": edges})
    assert line.startswith(f"str_dc_hold_mismatch = 5 chw_str_2 seed 4 held 0, margin 14.60 mV")
    assert f"({dm.STEPS_UA[worst]:+g} uA from the trip current)" in line
    assert f"worst at {500 + dm.STEPS_UA[worst]:.2f} uA" in line


def test_hold_line_counts_out_of_a_for_held_high():
    edges = [1] * len(dm.STEPS_UA)
    line = dm.hold_line({"sample": sample(4, 14.6), "held": 1, "edges": edges})
    assert line.startswith("str_dc_hold_mismatch = 1 ") and f"worst at {-400 - dm.STEPS_UA[0]:.2f} uA" in line


def test_steps_are_at_most_1_ua_apart_and_within_20_ua():
    gaps = [b - a for a, b in zip(dm.STEPS_UA, dm.STEPS_UA[1:])]
    assert max(gaps) <= 1 and min(gaps) > 0
    assert min(dm.STEPS_UA) >= -20 and max(dm.STEPS_UA) == 20 and dm.HOLD_NS >= 40.2


@pytest.mark.parametrize("held", [0, 1])
def test_hold_control_composes_every_step_and_no_negative_value(held):
    line = next(line for line in dm.hold_control(VDD, held) if line.startswith("compose"))
    values = line.split()[3:]
    assert "-" not in line and len(values) == len(dm.STEPS_UA)
    assert [float(value) + dm.STEPS_UA[0] for value in values] == list(dm.STEPS_UA)


def test_thresholds_are_read_on_a_and_not_on_its_forcing_source():
    measures = [line for line in dm.threshold_control(VDD) if line.startswith("meas dc vth")]
    assert len(measures) == 2 and all("find v(a) when" in line for line in measures)
