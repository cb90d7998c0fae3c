# ============================================================================
# test_partition_study.py: the STR partition study's merged groups, candidates and report reader
# ============================================================================
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "partition"))

import study  # noqa: E402


def passes_of(text):
    line = next(l for l in text.splitlines() if l.startswith("*.PASS"))
    return dict((e.split(":")[0], e.split(":", 1)[1]) for e in line.split()[1:])


def test_a_merge_keeps_the_nets_that_leave_it_and_drops_the_rest():
    text = study.merged("chw_str_1", ["str1_chain_b", "str1_rise"], "m")
    passes = passes_of(text)
    # B joins only the two merged groups, so it is an inner net; A, D and DL go on to the right
    assert "B" not in passes
    assert passes == {"A": "1.68:R", "D": "2.10:R", "DL": "2.52:R"}
    assert text.count("\nM") == 8


def test_a_merge_in_the_middle_reaches_both_sides():
    passes = passes_of(study.merged("chw_str_1", ["str1_keeper", "str1_late"], "m"))
    assert passes == {"A": "1.68", "D": "2.10", "DL": "2.52"}


def test_a_merge_with_a_net_on_two_tracks_fails(monkeypatch):
    real = study.group_text

    def moved(name):
        text = real(name)
        return text.replace("D:2.10", "D:2.94") if name == "str1_late" else text

    monkeypatch.setattr(study, "group_text", moved)
    with pytest.raises(study.StudyError, match="D sits on two tracks"):
        study.merged("chw_str_1", ["str1_keeper", "str1_late"], "m")


def test_a_missing_group_fails():
    with pytest.raises(study.StudyError, match="no group CDL of str9_none"):
        study.group_text("str9_none")


def test_the_candidates_of_each_cell():
    names = [c[0] for c in study.candidates()]
    assert len(names) == len(set(names)) == 2 * (1 + 5 + 2 + 5 + 4)
    assert "p1_six" in names and "p2_merge_23_share_34" in names


def write_report(tmp_path, monkeypatch, checks):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "BUILD", tmp_path / "build" / "partition")
    (tmp_path / "build" / "partition").mkdir(parents=True)
    report = tmp_path / "build" / "signoff" / "partition" / "report.json"
    report.parent.mkdir(parents=True)
    if checks is not None:
        report.write_text(json.dumps({"checks": checks}))
    monkeypatch.setattr(study.subprocess, "run", lambda *a, **k: type("r", (), {"stdout": "", "stderr": ""})())


def item(name, status):
    return {"name": name, "status": status}


@pytest.mark.parametrize("first, second, verdict", [("pass", "fail", "fail"), ("fail", "pass", "fail"),
                                                    ("pass", "pass", "pass")])
def test_a_candidate_passes_a_check_only_when_every_item_does(tmp_path, monkeypatch, first, second, verdict):
    items = [item("p1_six", first), item("p1_six/port_order", second), item("p1_sixx", "pass")]
    write_report(tmp_path, monkeypatch, {c: {"items": items} for c in ("drc", "lvs", "lef")})
    assert study.drawn_checks(["p1_six"])["p1_six"] == {"drc": verdict, "lvs": verdict, "lef": verdict}


def test_a_missing_report_check_or_item_fails(tmp_path, monkeypatch):
    write_report(tmp_path, monkeypatch, None)
    with pytest.raises(study.StudyError, match="no report"):
        study.drawn_checks(["p1_six"])


def test_a_report_without_a_check_fails(tmp_path, monkeypatch):
    write_report(tmp_path, monkeypatch, {"drc": {"items": [item("p1_six", "pass")]}})
    with pytest.raises(study.StudyError, match="lacks lvs"):
        study.drawn_checks(["p1_six"])


def test_a_report_without_the_candidate_fails(tmp_path, monkeypatch):
    write_report(tmp_path, monkeypatch, {c: {"items": [item("p1_other", "pass")]} for c in ("drc", "lvs", "lef")})
    with pytest.raises(study.StudyError, match="no item of p1_six"):
        study.drawn_checks(["p1_six"])
