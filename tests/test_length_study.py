# ========================================================================
# test_length_study.py: STR length study figures, decks and run plan
# ========================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))

import find_device   # noqa: E402
import length_study  # noqa: E402
from length_study import StudyError, shortest_line  # noqa: E402

VDD  = 1.2
STEP = 2e-12
END  = 14e-9

# STR devices as an extraction writes them: fingers apart, drains swapped, a continued line
NETLIST = """\
* chw_case, extracted
.subckt chw_case A VDD VSS
X0 b A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 b A n1 VSS sg13_lv_nmos w=0.75u l=0.13u
X2 n1 d VSS VSS sg13_lv_nmos w=0.56u l=0.13u
X3 VDD dl b VDD sg13_lv_pmos w=0.3u l=0.13u
X4 A b VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.1841p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 VDD b A VDD sg13_lv_pmos w=1.12u l=0.13u
X6 c A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 p4 A c VDD sg13_lv_pmos w=1.12u l=0.13u
X8 A c VSS VSS sg13_lv_nmos w=0.56u l=0.13u
X9 VSS c A VSS sg13_lv_nmos w=0.56u
+ l=0.13u
X10 VSS c c1 VSS sg13_lv_nmos w=0.15u l=0.13u
X11 b1 b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 A b 6.8141e-16
Cw1 A c 8.4434e-16
.ends chw_case
"""
DRIVERS = {"X4", "X5", "X8", "X9"}


def row(length, rise=1.1, fall=1.1, delay=(100.0, 90.0), bare=(95.0, 85.0)):
    return {"length_mm": length, "ratio_rise": rise, "ratio_fall": fall,
            "delay_rise_ps": delay[0], "delay_fall_ps": delay[1],
            "bare_rise_ps": bare[0], "bare_fall_ps": bare[1]}


# ========================================================================
# shortest line
# ========================================================================

SWEEP = [row(0.5), row(1, rise=0.98, fall=1.01), row(2, rise=0.9, fall=0.95),
         row(3, delay=(99.0, 80.0)), row(5, rise=0.7, fall=0.8, delay=(80.0, 70.0))]


@pytest.mark.parametrize("rows", [SWEEP, SWEEP[::-1]], ids=["ascending", "descending"])
def test_shortest_qualifying_length_in_either_order(rows):
    assert shortest_line(rows, "edge") == 2
    assert shortest_line(rows, "delay") == 3


def test_no_length_qualifies():
    rows = [row(0.5), row(2, rise=0.9, fall=1.2), row(5, delay=(96.0, 84.0))]
    assert shortest_line(rows, "edge") is None
    assert shortest_line(rows, "delay") is None


def test_ratio_of_exactly_one_does_not_speed():
    rows = [row(0.5, rise=1.0, fall=0.9), row(1, rise=0.9, fall=1.0), row(2, rise=0.999, fall=0.999)]
    assert shortest_line(rows, "edge") == 2


def test_equal_mean_delay_does_not_cut():
    rows = [row(0.5, delay=(90.0, 90.0), bare=(95.0, 85.0)), row(1, delay=(89.0, 90.0), bare=(95.0, 85.0))]
    assert shortest_line(rows, "delay") == 1


@pytest.mark.parametrize("rows, message", [
    ([{key: value for key, value in row(1).items() if key != "length_mm"}], "no length_mm"),
    ([row(1, rise="0.9")], "not a finite number"),
    ([row(1, rise=None)], "not a finite number"),
    ([row(1, fall=math.nan)], "not a finite number"),
    ([row(1, rise=True)], "not a finite number"),
    ([row("2mm")], "not a finite number"),
    ([row(0)], "not positive"),
    ([row(1), row(1.0)], "repeat"),
    ([], "no rows"),
])
def test_garbled_rows_fail(rows, message):
    with pytest.raises(StudyError, match=message):
        shortest_line(rows, "edge")


def test_delay_row_without_bare_delay_fails():
    rows = [{key: value for key, value in row(1).items() if key != "bare_fall_ps"}]
    assert shortest_line(rows, "edge") is None
    with pytest.raises(StudyError, match="bare_fall_ps"):
        shortest_line(rows, "delay")


def test_unknown_figure_fails():
    with pytest.raises(StudyError, match="neither"):
        shortest_line(SWEEP, "area")


# ========================================================================
# waveform figures
# ========================================================================

def ramp_wave(times, start_level, changes):
    """Wave that starts at a level and ramps linearly at each (time, ramp, level)."""
    values = []
    for time in times:
        level = start_level
        for begin, ramp, target in changes:
            if time >= begin + ramp:
                level = target
            elif time > begin:
                level = level + (target - level) * (time - begin) / ramp
        values.append(level)
    return values


def synthetic_waves(word="2"):
    """One line: the cell's edge takes half the bare edge's time and arrives 20 ps sooner."""
    times = [i * STEP for i in range(int(END / STEP) + 1)]
    return {
        "time":                 times,
        "v(in)":                ramp_wave(times, VDD, [(1e-9, 50e-12, 0), (7e-9, 50e-12, VDD)]),
        f"v(mid_{word})":       ramp_wave(times, 0, [(1.1e-9, 100e-12, VDD), (7.1e-9, 100e-12, 0)]),
        f"v(bare_mid_{word})":  ramp_wave(times, 0, [(1.1e-9, 200e-12, VDD), (7.1e-9, 200e-12, 0)]),
        f"v(far_{word})":       ramp_wave(times, 0, [(1.2e-9, 100e-12, VDD), (7.2e-9, 100e-12, 0)]),
        f"v(bare_far_{word})":  ramp_wave(times, 0, [(1.22e-9, 100e-12, VDD), (7.22e-9, 100e-12, 0)]),
        f"v(xstr_{word}.b)":    ramp_wave(times, VDD, [(1.15e-9, 10e-12, 0), (1.45e-9, 10e-12, VDD)]),
        f"v(xstr_{word}.c)":    ramp_wave(times, 0, [(7.15e-9, 10e-12, VDD), (7.55e-9, 10e-12, 0)]),
    }


def write_waves(path, waves):
    names = list(waves)
    lines = [" ".join(names)]
    lines += [" ".join(f"{waves[name][i]:.9e}" for name in names) for i in range(len(waves["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_line_rows_from_synthetic_waves(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, synthetic_waves())
    (found,) = length_study.run_rows(path, (2,), VDD, ("b", "c"))
    assert found["length_mm"] == 2
    assert found["ratio_rise"] == pytest.approx(0.5, rel=1e-3)
    assert found["ratio_fall"] == pytest.approx(0.5, rel=1e-3)
    assert found["bare_rise_ps"] - found["delay_rise_ps"] == pytest.approx(20, abs=0.1)
    assert found["delay_rise_ps"] == pytest.approx(1250 - 1025, abs=0.1)
    assert found["width_rise_ps"] == pytest.approx(300, abs=0.1)
    assert found["width_fall_ps"] == pytest.approx(400, abs=0.1)
    assert found["lag_rise_ps"] == pytest.approx(35, abs=0.1)
    assert found["lag_fall_ps"] == pytest.approx(35, abs=0.1)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        length_study.run_rows(tmp_path / "waves.txt", (2,), VDD, ("b", "c"))


def test_waveforms_without_a_line_fail(tmp_path):
    waves = synthetic_waves()
    del waves["v(bare_far_2)"]
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    with pytest.raises(StudyError, match="bare_far_2"):
        length_study.run_rows(path, (2,), VDD, ("b", "c"))


def test_garbled_waveform_number_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, synthetic_waves())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="not a number"):
        length_study.run_rows(path, (2,), VDD, ("b", "c"))


def test_second_driver_pulse_fails(tmp_path):
    waves = synthetic_waves()
    times = waves["time"]
    waves["v(xstr_2.b)"] = ramp_wave(times, VDD, [(1.15e-9, 10e-12, 0), (1.45e-9, 10e-12, VDD),
                                                 (2.0e-9, 10e-12, 0), (2.3e-9, 10e-12, VDD)])
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    with pytest.raises(StudyError, match="2 driver pulses"):
        length_study.run_rows(path, (2,), VDD, ("b", "c"))


# ========================================================================
# variant decks
# ========================================================================

def by_name(text, cell):
    return {instance.name: instance for instance in find_device.instances(text, cell)}


def test_detector_cuts_only_the_driver_gates():
    text = length_study.detector_subckt(NETLIST, "chw_case")
    before, after = by_name(NETLIST, "chw_case"), by_name(text, "chw_case_detector")
    assert set(after) == set(before)
    for name, instance in before.items():
        if name in DRIVERS:
            continue
        assert after[name] == instance
    assert {after[name].gate for name in ("X4", "X5")} == {"ideal_pgate"}
    assert {after[name].gate for name in ("X8", "X9")} == {"ideal_ngate"}
    for name in DRIVERS:
        moved = after[name]
        assert (moved.drain, moved.source, moved.w, moved.l) == \
            (before[name].drain, before[name].source, before[name].w, before[name].l)


def test_detector_keeps_wires_and_adds_the_ideal_sources():
    text  = length_study.detector_subckt(NETLIST, "chw_case")
    lines = text.splitlines()
    assert lines[0] == ".subckt chw_case_detector A VDD VSS rise_width=500p fall_width=500p"
    assert lines[-1] == ".ends chw_case_detector"
    assert "Cw0 A b 6.8141e-16" in lines and "Cw1 A c 8.4434e-16" in lines
    heads = [line.split()[0] for line in lines]
    assert {"Bideal_pgate", "Bideal_ngate", "Tideal_rise", "Tideal_fall"} <= set(heads)
    assert "TD={rise_width}" in text and "TD={fall_width}" in text
    gated_b = [line for line in lines if line.startswith("X") and line.split()[2] == "b"]
    assert [line.split()[0] for line in gated_b] == ["X11"]


def test_detector_net_clash_fails():
    with pytest.raises(StudyError, match="ideal_pgate"):
        length_study.detector_subckt(NETLIST.replace("X2 n1 d", "X2 n1 ideal_pgate"), "chw_case")


def test_scaled_drivers_multiply_only_p3_and_n6():
    text  = length_study.scaled_subckt(NETLIST, "chw_case", 4)
    lines = {line.split()[0]: line for line in text.splitlines()[1:-1]}
    for name in DRIVERS:
        assert lines[name].endswith(" m=4")
    assert [name for name, line in lines.items() if "m=" in line] == sorted(DRIVERS, key=lambda n: int(n[1:]))
    scaled = by_name(text, "chw_case_drivers_x4")
    assert scaled["X4"].w == pytest.approx(4 * 1.12e-6)
    assert scaled["X4"].fingers == 4


def test_missing_driver_fails():
    with pytest.raises(find_device.FindError, match="N6"):
        length_study.detector_subckt(NETLIST.replace("X8 A c VSS", "X8 A c n9").replace("X9 VSS c A", "X9 n9 c A"),
                                     "chw_case")


def test_detector_deck_passes_widths_and_pieces():
    job = length_study.Job("chw_str_1", "detector", length_study.CORNERS[1], (0.5, 5),
                           widths={0.5: (812.3, 790.04), 5: (900.0, 850.5)})
    text = length_study.deck_text(job)
    assert text.splitlines()[0].startswith("* STR length study: chw_str_1 detector at ss")
    assert "xstr_0p5      mid_0p5       VDD VSS chw_str_1_detector rise_width=812.30p fall_width=790.04p" in text
    assert "m3_0p25mm" in text and "m3_2p5mm" in text
    assert "v(xstr_5.ideal_pgate) v(xstr_5.ideal_ngate)" in text
    assert ".lib" in text and "mos_ss" in text and ".param vdd=1.08" in text


def test_detector_with_scaled_drivers_keeps_ideal_gates_and_multiplies_only_p3_and_n6():
    text = length_study.detector_subckt(NETLIST, "chw_case", 2)
    lines = text.splitlines()
    assert lines[0] == ".subckt chw_case_detector_drivers_x2 A VDD VSS rise_width=500p fall_width=500p"
    assert lines[-1] == ".ends chw_case_detector_drivers_x2"
    before, after = by_name(NETLIST, "chw_case"), by_name(text, "chw_case_detector_drivers_x2")
    assert set(after) == set(before)
    for name, instance in before.items():
        if name not in DRIVERS:
            assert after[name] == instance
    assert {after[name].gate for name in ("X4", "X5")} == {"ideal_pgate"}
    assert {after[name].gate for name in ("X8", "X9")} == {"ideal_ngate"}
    for name in DRIVERS:
        assert (after[name].drain, after[name].source, after[name].l) == \
            (before[name].drain, before[name].source, before[name].l)
        assert after[name].w == pytest.approx(2 * before[name].w)
        assert after[name].fingers == 2
    devices = [line for line in lines if line.startswith("X")]
    assert sorted(line.split()[0] for line in devices if "m=" in line) == sorted(DRIVERS)
    assert "Cw0 A b 6.8141e-16" in lines and "Cw1 A c 8.4434e-16" in lines
    assert {"Bideal_pgate", "Bideal_ngate", "Tideal_rise", "Tideal_fall"} <= {line.split()[0] for line in lines}


def test_scaling_multiplies_a_given_m():
    netlist = NETLIST.replace("X5 VDD b A VDD sg13_lv_pmos w=1.12u", "X5 VDD b A VDD sg13_lv_pmos w=1.12u m=2")
    text = length_study.detector_subckt(netlist, "chw_case", 4)
    scaled = by_name(text, "chw_case_detector_drivers_x4")
    assert scaled["X5"].fingers == 8 and scaled["X4"].fingers == 4
    assert [word for word in text.split() if word.startswith("m=")].count("m=8") == 1


def test_detector_drivers_deck_and_cells():
    job = length_study.Job("chw_str_1", "detector_drivers_x4", length_study.CORNERS[0], (0.5, 2), 4,
                           widths={0.5: (507.2, 477.0), 1: (512.0, 480.0), 2: (520.0, 487.5)})
    assert job.ideal and job.gates == ("ideal_pgate", "ideal_ngate")
    text = length_study.deck_text(job)
    assert text.splitlines()[0].startswith("* STR length study: chw_str_1 detector_drivers_x4 at tt")
    assert ("xstr_2      mid_2       VDD VSS chw_str_1_detector_drivers_x4 rise_width=520.00p fall_width=487.50p"
            in text)
    assert "v(xstr_0p5.ideal_pgate) v(xstr_0p5.ideal_ngate)" in text
    assert "xstr_1 " not in text

    netlists = {"chw_str_1": NETLIST.replace("chw_case", "chw_str_1"), "sg13g2_inv_4": "", "sg13g2_inv_1": ""}
    cells = length_study.cells_text(job, netlists)
    assert ".subckt chw_str_1_detector_drivers_x4 A VDD VSS" in cells
    assert cells.count(" m=4") == len(DRIVERS)


def test_circuit_names():
    assert length_study.circuit_name("extracted", 1) == "extracted"
    assert length_study.circuit_name("extracted", 2) == "drivers_x2"
    assert length_study.circuit_name("detector", 1) == "detector"
    assert length_study.circuit_name("detector", 4) == "detector_drivers_x4"
    with pytest.raises(StudyError, match="neither"):
        length_study.circuit_name("drivers_x2", 2)


# ========================================================================
# run plan
# ========================================================================

def fake_rows(job):
    return [{"length_mm": length, "width_rise_ps": 500 + length, "width_fall_ps": 400 + length}
            for length in job.lengths]


def test_study_runs_every_planned_job(monkeypatch, tmp_path):
    ran = []

    def run_job(job, netlists, init_folder):
        ran.append(job)
        return fake_rows(job)

    monkeypatch.setattr(length_study, "STUDY", tmp_path)
    monkeypatch.setattr(length_study, "read_netlists", dict)
    monkeypatch.setattr(length_study, "run_job", run_job)
    results, count, _ = length_study.run_study()

    assert count == len(ran) == len(results) == length_study.RUN_LIMIT
    cases = len(length_study.CELLS) * len(length_study.CORNERS)
    for factor in length_study.FACTORS:
        scaled = [job for job in ran if job.circuit == f"detector_drivers_x{factor}"]
        assert len(scaled) == cases
        for job in scaled:
            assert job.factor == factor and job.lengths == length_study.SCALED_MM
            assert job.widths == {length: (500 + length, 400 + length) for length in length_study.LENGTHS_MM}


def test_study_fails_when_a_run_is_lost(monkeypatch, tmp_path):
    def run_job(job, netlists, init_folder):
        return fake_rows(job)

    monkeypatch.setattr(length_study, "STUDY", tmp_path)
    monkeypatch.setattr(length_study, "read_netlists", dict)
    monkeypatch.setattr(length_study, "run_job", run_job)
    planned = length_study.detector_jobs
    monkeypatch.setattr(length_study, "detector_jobs",
                        lambda cell, corner, widths: planned(cell, corner, widths)[:1 if widths else None])
    with pytest.raises(StudyError, match="runs finished"):
        length_study.run_study()


def test_plan_over_the_limit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(length_study, "STUDY", tmp_path)
    monkeypatch.setattr(length_study, "read_netlists", dict)
    monkeypatch.setattr(length_study, "RUN_LIMIT", length_study.RUN_LIMIT - 1)
    with pytest.raises(StudyError, match="more than"):
        length_study.run_study()


# ========================================================================
# drive sentences
# ========================================================================

def ratio_results(ratios):
    """Results of the 0.5 mm line from {(cell, circuit, corner): (rise, fall)}."""
    return {key: [{"length_mm": 0.5, "ratio_rise": rise, "ratio_fall": fall}] for key, (rise, fall) in ratios.items()}


def test_drive_sentence_names_the_factors_at_each_corner():
    results = ratio_results({
        ("chw_str_1", "detector_drivers_x2", "tt"): (0.95, 0.99),
        ("chw_str_1", "detector_drivers_x4", "tt"): (0.90, 0.93),
        ("chw_str_1", "detector_drivers_x2", "ss"): (0.97, 1.01),
        ("chw_str_1", "detector_drivers_x4", "ss"): (0.92, 0.96),
    })
    assert length_study.drive_sentence(results, "chw_str_1", "detector", 0.5) == (
        "With the lag-free detector on the 0.5 mm line, chw_str_1 comes under 1 on both edges "
        "with 2x and 4x drivers at tt and with 4x but not 2x drivers at ss.")


def test_drive_sentence_merges_corners_that_agree():
    results = ratio_results({(cell, circuit, corner): (1.3, 1.2) for cell in ("chw_str_2",)
                             for circuit in ("drivers_x2", "drivers_x4") for corner in ("tt", "ss")})
    assert length_study.drive_sentence(results, "chw_str_2", "extracted", 0.5) == (
        "On the 0.5 mm line the extracted chw_str_2 comes under 1 on both edges "
        "with neither 2x nor 4x drivers at tt and ss.")


def test_met_sentence_counts_cases():
    ratios = {(cell, "detector", corner): (0.9, 0.95) for cell in length_study.CELLS for corner in ("tt", "ss")}
    ratios[("chw_str_2", "detector", "ss")] = (0.99, 1.02)
    sentence = length_study.met_sentence(ratio_results(ratios), "detector", "lag-free detector", (0.5,))
    assert sentence == "The lag-free detector meets the limit in 3 of 4 cases, all but chw_str_2 at ss on 0.5 mm."
    assert length_study.edges_under({"ratio_rise": 0.99, "ratio_fall": 1.02}) == "rise"
