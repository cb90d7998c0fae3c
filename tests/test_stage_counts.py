# ============================================================================
# test_stage_counts.py: the stage-count reader and the tie-breaks against the width search
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))

import stage_counts  # noqa: E402

HEAD = "cell_x status sat sites 4 lower_bound 4 bound_pitch_nm 510 pitch_nm 510 rlimit 900 of 2000 seconds 0.1 " \
       "checks 7 mode incremental counts"


def solve_folder(tmp_path, lines):
    for i, line in enumerate(lines):
        folder = tmp_path / "solve" / f"cell_{i}"
        folder.mkdir(parents=True)
        (folder / "result.txt").write_text(line.replace("cell_x", f"cell_{i}") + "\n")
    return tmp_path / "solve"


def test_reads_every_stage():
    name, counts = stage_counts.read_counts(HEAD + " width:500 pitch:4 ends:30 metal2:20 trunks:10 contacts:9")
    assert name == "cell_x"
    assert counts == {"width": 500, "pitch": 4, "ends": 30, "metal2": 20, "trunks": 10, "contacts": 9}


def test_a_saved_model_line_reads_the_same():
    _, counts = stage_counts.read_counts(HEAD + " width:500 metal2:20 (saved model)")
    assert counts == {"width": 500, "metal2": 20}


@pytest.mark.parametrize("first, second, stage", [(30, 20, "ends"), (20, 30, "metal2")])
def test_worst_tie_break_in_both_orders(first, second, stage):
    _, counts = stage_counts.read_counts(HEAD + f" width:500 ends:{first} metal2:{second}")
    assert stage_counts.worst(counts) == (stage, max(first, second))


@pytest.mark.parametrize("tie, code", [(500, 0), (501, 1)])
def test_a_tie_break_just_past_the_width_fails(tmp_path, tie, code, capsys):
    folder = solve_folder(tmp_path, [HEAD + f" width:500 metal2:{tie}"])
    assert stage_counts.main([str(folder)]) == code
    out = capsys.readouterr().out
    assert out.strip().endswith("PASS" if code == 0 else "FAIL")
    if code:
        assert "cell_0: metal2 501 over the width search 500" in out


@pytest.mark.parametrize("line, message", [
    (HEAD.replace(" counts", ""), "has no counts"),
    (HEAD + " width:500 metal2:lots", "garbled count"),
    (HEAD + " width:500 spare:3", "garbled count"),
    (HEAD + " metal2:20", "no width count"),
    (HEAD + " width:500 width:20", "twice"),
    (HEAD.replace("status sat", "status unknown") + " width:500", "is unknown, not sat"),
    ("garbage", "not a chwgen result line"),
])
def test_a_garbled_line_fails(tmp_path, line, message, capsys):
    folder = solve_folder(tmp_path, [line])
    assert stage_counts.main([str(folder)]) == 1
    out = capsys.readouterr().out
    assert message in out and out.strip().endswith("FAIL")


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    assert stage_counts.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "empty").mkdir()
    assert stage_counts.main([str(tmp_path / "empty")]) == 1
    assert capsys.readouterr().out.count("FAIL") == 2


def test_a_cell_of_groups_is_read_through_its_groups(tmp_path, capsys):
    folder = solve_folder(tmp_path, [HEAD + " width:500 ends:3"])
    cell = folder / "cell_of_groups"
    (cell / "part").mkdir(parents=True)
    (cell / "result.txt").write_text("cell_of_groups status sat sites 9 groups 2 shared 0 group_rlimit 5 "
                                     "order_rlimit 3 of 6 seconds 0.00 checks 1\n")
    (cell / "part" / "result.txt").write_text(HEAD.replace("cell_x", "part") + " width:40 metal2:41\n")
    assert stage_counts.main([str(folder)]) == 1
    assert "cell_of_groups/part: metal2 41 over the width search 40" in capsys.readouterr().out


def test_the_built_solves_hold_every_tie_break_under_the_width(capsys):
    folders = [ROOT / "build" / "solve", ROOT / "build" / "cases" / "solve"]
    if not all(f.is_dir() for f in folders):
        pytest.fail("build/solve or build/cases/solve is missing (make cells chwgen-cases)")
    code = stage_counts.main([str(f) for f in folders])
    out = capsys.readouterr().out
    assert code == 0, out
