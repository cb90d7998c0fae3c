# ============================================================================
# test_group_order.py: stage-group order, saved models and the writer alone
# ============================================================================
import filecmp
import shutil
import subprocess

import pytest

from chwgen_cases import CASES, ROOT

CHWGEN = ROOT / "build" / "gen" / "chwgen"
GROUPS = ("order3_head", "order3_mid", "order3_tail")


def chwgen(*args, cwd=None):
    if not CHWGEN.exists():
        pytest.fail(f"{CHWGEN} is not built (make chwgen)")
    return subprocess.run([str(CHWGEN), *map(str, args)], capture_output=True, text=True, cwd=cwd, timeout=600)


def lay_out(folder, cell, cdl=None, limits=CASES / "limits.txt"):
    return chwgen("--cell", cell, "--cdl", cdl or CASES / f"{cell}.cdl", "--limits", limits,
                  "--gds", folder / "gds", "--lef", folder / "lef", "--solve", folder / "solve")


def result_line(r, cell):
    lines = [line for line in r.stdout.splitlines() if line.startswith(cell + " ")]
    assert len(lines) == 1, r.stdout + r.stderr
    return lines[0]


def field(line, key):
    words = line.split()
    return words[words.index(key) + 1]


def order_of(line):
    words = line.split()
    return words[words.index("order") + 1:words.index("optimal")]


@pytest.fixture(scope="module")
def order3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("order3")
    return folder, {cell: lay_out(folder, cell) for cell in ("order3", "order3_rev")}


# ---- the hand-worked case ----
# head leaves Y on the right, tail takes Z on the left, and mid is drawn with Y on the right and Z on the
# left; the only orders are head, mid mirrored, tail (one flip) and its mirror image (two flips)
def test_three_groups_take_the_one_order_with_fewest_flips(order3):
    _, runs = order3
    r = runs["order3"]
    assert r.returncode == 0, r.stderr
    line = result_line(r, "order3")
    assert order_of(line) == ["order3_head", "order3_mid:mirrored", "order3_tail"]
    assert line.endswith("optimal within the partition")


def test_width_is_the_sum_of_the_group_widths(order3):
    _, runs = order3
    r = runs["order3"]
    widths = [int(field(result_line(r, g), "sites")) for g in GROUPS]
    assert widths == [4, 3, 3]
    assert field(result_line(r, "order3"), "sites") == "10"


def test_reversed_groups_reach_the_same_order_and_width(order3):
    _, runs = order3
    forward, reverse = result_line(runs["order3"], "order3"), result_line(runs["order3_rev"], "order3_rev")
    assert runs["order3_rev"].returncode == 0, runs["order3_rev"].stderr
    assert field(reverse, "sites") == field(forward, "sites")
    assert order_of(reverse) == order_of(forward)


def test_a_net_leaving_the_cell_is_unsat_with_its_rules(tmp_path):
    r = lay_out(tmp_path, "order3_open")
    assert r.returncode == 1
    assert "order3_open: order: unsat; unsat core:" in r.stderr
    assert "rule_ends" in r.stderr
    assert not (tmp_path / "gds" / "order3_open.gds").exists()
    assert field((tmp_path / "solve" / "order3_open" / "result.txt").read_text(), "status") == "unsat"


def test_order_limit_just_under_the_count_stops_the_build(tmp_path, order3):
    _, runs = order3
    used = int(field(result_line(runs["order3"], "order3"), "order_rlimit"))
    limits = tmp_path / "limits.txt"

    def with_order_limit(rlimit):
        lines = (CASES / "limits.txt").read_text().splitlines()
        lines = [f"order3 {rlimit} 32" if line.split()[:1] == ["order3"] else line for line in lines]
        limits.write_text("\n".join(lines) + "\n")

    with_order_limit(used - 1)
    r = lay_out(tmp_path, "order3", limits=limits)
    assert r.returncode == 1
    assert "order3: " in r.stderr and "unknown" in r.stderr
    assert not (tmp_path / "gds" / "order3.gds").exists()
    with_order_limit(used)
    assert lay_out(tmp_path / "at", "order3", limits=limits).returncode == 0


# ---- partition ----
def variant(tmp_path, name, change):
    """order3 in a folder of its own, with one change to its CDL text."""
    (tmp_path / "groups").mkdir(exist_ok=True)
    for g in GROUPS:
        shutil.copy(CASES / "groups" / f"{g}.cdl", tmp_path / "groups")
    text = change((CASES / "order3.cdl").read_text())
    (tmp_path / f"{name}.cdl").write_text(text.replace(".SUBCKT order3 ", f".SUBCKT {name} "))
    return tmp_path / f"{name}.cdl"


def test_a_device_the_groups_draw_otherwise_fails(tmp_path):
    cdl = variant(tmp_path, "order3", lambda t: t.replace("MP2 Z Y VDD VDD sg13_lv_pmos w=1.12u",
                                                          "MP2 Z Y VDD VDD sg13_lv_pmos w=2.24u"))
    r = lay_out(tmp_path, "order3", cdl=cdl)
    assert r.returncode == 1
    assert "MP2 in order3_mid differs from the cell's" in r.stderr


def test_a_device_no_group_holds_fails(tmp_path):
    cdl = variant(tmp_path, "order3", lambda t: t.replace(".ENDS", "MN4 W X VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS"))
    r = lay_out(tmp_path, "order3", cdl=cdl)
    assert r.returncode == 1
    assert "no group holds MN4" in r.stderr


def test_a_missing_group_file_fails(tmp_path):
    cdl = variant(tmp_path, "order3", lambda t: t)
    (tmp_path / "groups" / "order3_tail.cdl").unlink()
    r = lay_out(tmp_path, "order3", cdl=cdl)
    assert r.returncode == 1
    assert "order3_tail: read: cannot open" in r.stderr


# ---- saved models ----
def test_unchanged_groups_keep_their_models_and_a_changed_one_is_solved_again(tmp_path):
    cdl = variant(tmp_path, "order3", lambda t: t)
    first = lay_out(tmp_path, "order3", cdl=cdl)
    assert first.returncode == 0, first.stderr
    again = lay_out(tmp_path, "order3", cdl=cdl)
    assert all(result_line(again, g).endswith("(saved model)") for g in GROUPS)

    tail = tmp_path / "groups" / "order3_tail.cdl"
    tail.write_text(tail.read_text().replace("MN3 W Z VSS VSS sg13_lv_nmos w=0.74u", "MN3 W Z VSS VSS sg13_lv_nmos w=0.60u"))
    cdl.write_text(cdl.read_text().replace("MN3 W Z VSS VSS sg13_lv_nmos w=0.74u", "MN3 W Z VSS VSS sg13_lv_nmos w=0.60u"))
    changed = lay_out(tmp_path, "order3", cdl=cdl)
    assert changed.returncode == 0, changed.stderr
    assert result_line(changed, "order3_head").endswith("(saved model)")
    assert result_line(changed, "order3_mid").endswith("(saved model)")
    assert not result_line(changed, "order3_tail").endswith("(saved model)")


def test_a_saved_model_over_todays_limit_is_solved_again(tmp_path):
    cdl = variant(tmp_path, "order3", lambda t: t)
    first = lay_out(tmp_path, "order3", cdl=cdl)
    assert first.returncode == 0, first.stderr
    used = int(field(result_line(first, "order3_head"), "rlimit"))
    lines = (CASES / "limits.txt").read_text().splitlines()
    limits = tmp_path / "limits.txt"
    for rlimit, code in ((used, 0), (used - 1, 1)):
        limits.write_text("\n".join(f"order3_head {rlimit} 12" if line.split()[:1] == ["order3_head"] else line
                                    for line in lines) + "\n")
        r = lay_out(tmp_path, "order3", cdl=cdl, limits=limits)
        assert r.returncode == code, r.stdout + r.stderr
        if code == 0:
            assert result_line(r, "order3_head").endswith("(saved model)")
        else:
            assert "order3_head: " in r.stderr and "unknown" in r.stderr


def test_a_saved_model_from_other_stages_is_solved_again(tmp_path):
    cdl = variant(tmp_path, "order3", lambda t: t)
    assert lay_out(tmp_path, "order3", cdl=cdl).returncode == 0
    (tmp_path / "solve" / "order3" / "order3_mid" / "stages.txt").write_text("width pitch contacts\n")
    again = lay_out(tmp_path, "order3", cdl=cdl)
    assert again.returncode == 0, again.stderr
    assert result_line(again, "order3_head").endswith("(saved model)")
    assert not result_line(again, "order3_mid").endswith("(saved model)")


def same_views(a, b, cell):
    return all(filecmp.cmp(a / kind / f"{cell}.{kind}", b / kind / f"{cell}.{kind}", shallow=False)
               for kind in ("gds", "lef"))


def from_model(solve, out):
    return chwgen("--from-model", solve, "--gds", out / "gds", "--lef", out / "lef")


def test_writer_from_a_saved_model_gives_the_same_bytes(tmp_path, order3):
    solved, _ = order3
    r = from_model(solved / "solve" / "order3", tmp_path)
    assert r.returncode == 0, r.stderr
    assert same_views(solved, tmp_path, "order3")

    assert lay_out(tmp_path / "solved", "inv2_pins").returncode == 0
    r = from_model(tmp_path / "solved" / "solve" / "inv2_pins", tmp_path / "written")
    assert r.returncode == 0, r.stderr
    assert same_views(tmp_path / "solved", tmp_path / "written", "inv2_pins")


def test_writer_from_the_saved_str_model_gives_the_built_views(tmp_path):
    solve = ROOT / "build" / "solve" / "chw_str_1"
    if not (solve / "result.txt").exists():
        pytest.fail(f"{solve} is not solved (make cells)")
    r = from_model(solve, tmp_path)
    assert r.returncode == 0, r.stderr
    assert same_views(ROOT / "build", tmp_path, "chw_str_1")


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_writer_fails_on_a_damaged_model(tmp_path, order3, damage):
    solved, _ = order3
    shutil.copytree(solved / "solve" / "order3", tmp_path / "order3")
    model = tmp_path / "order3" / "order3_mid" / "model.txt"
    lines = model.read_text().splitlines()
    if damage == "missing":
        model.unlink()
    elif damage == "garbled":
        model.write_text("\n".join(lines[:1] + [lines[1].split()[0] + " maybe"] + lines[2:]) + "\n")
    else:
        model.write_text("\n".join(lines[:-1]) + "\n")
    r = from_model(tmp_path / "order3", tmp_path / "written")
    assert r.returncode == 1
    assert "order3_mid" in r.stderr and "model.txt" in r.stderr
    assert not (tmp_path / "written" / "gds" / "order3.gds").exists()


def test_writer_fails_without_a_source_record(tmp_path):
    assert lay_out(tmp_path, "inv2_pins").returncode == 0
    (tmp_path / "solve" / "inv2_pins" / "source.txt").unlink()
    r = from_model(tmp_path / "solve" / "inv2_pins", tmp_path / "written")
    assert r.returncode == 1
    assert "cannot open source.txt" in r.stderr


# ---- a boundary column shared by two neighbouring groups (*.SHARE) ----
def test_a_shared_boundary_is_written_again_from_its_saved_models(tmp_path):
    solved = tmp_path / "solved"
    r = lay_out(solved, "order3_shared")
    assert r.returncode == 0, r.stderr
    line = result_line(r, "order3_shared")
    assert field(line, "shared") == "1"
    assert order_of(line) == ["order3_head", "order3_mid:mirrored", "order3_tail"]
    source = (solved / "solve" / "order3_shared" / "order3_mid" / "source.txt").read_text()
    assert "left " in source and "mirrored yes" in source
    assert "right shared" in (solved / "solve" / "order3_shared" / "order3_head" / "source.txt").read_text()
    out = from_model(solved / "solve" / "order3_shared", tmp_path / "again")
    assert out.returncode == 0, out.stderr
    assert same_views(solved, tmp_path / "again", "order3_shared")


def test_a_garbled_shared_side_in_a_saved_source_fails(tmp_path):
    solved = tmp_path / "solved"
    assert lay_out(solved, "order3_shared").returncode == 0
    source = solved / "solve" / "order3_shared" / "order3_mid" / "source.txt"
    lines = [("left 740 1120 x 3360" if line.startswith("left ") else line) for line in source.read_text().splitlines()]
    source.write_text("\n".join(lines) + "\n")
    r = from_model(solved / "solve" / "order3_shared", tmp_path / "again")
    assert r.returncode == 1
    assert "garbled left side in source.txt" in r.stderr


@pytest.mark.parametrize("share, message", [
    ("*.SHARE order3_head/order3_tail", "*.SHARE names order3_head/order3_tail, which the order does not put side by side"),
    ("*.SHARE order3_head", "garbled *.SHARE entry 'order3_head'"),
    ("*.SHARE order3_head/", "garbled *.SHARE entry 'order3_head/'"),
    ("*.SHARE", "*.SHARE names no pair"),
])
def test_a_share_of_groups_that_are_not_neighbours_or_garbled_fails(tmp_path, share, message):
    cdl = variant(tmp_path, "order3", lambda t: t.replace("*.GROUPS order3_head order3_mid order3_tail",
                                                          "*.GROUPS order3_head order3_mid order3_tail\n" + share))
    r = lay_out(tmp_path, "order3", cdl=cdl)
    assert r.returncode == 1
    assert message in r.stderr, r.stderr
    assert not (tmp_path / "gds" / "order3.gds").exists()
