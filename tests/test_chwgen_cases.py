# ============================================================================
# test_chwgen_cases.py: chwgen's solver cases against a plain second solve
# ============================================================================
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

from chwgen_cases import BUILT, CASES, ROOT, case_cdl, groups_of, result_path

CHWGEN = ROOT / "build" / "gen" / "chwgen"
HEADER = ROOT / "gen" / "include" / "sg13g2_template.hpp"

with open(ROOT / "signoff" / "cases.toml", "rb") as f:
    NAMES = tomllib.load(f)["library"]["cells"]

# a cell of stage groups is cross-checked group by group; a group that shares a boundary column is solved
# with that side's rules, which a plain solve of the group alone does not have, so its unshared solve is read
PARENT = {group: cell for cell in reversed(NAMES) for group in groups_of(cell)
          if "*.SHARE" not in case_cdl(cell).read_text()}
PLAIN  = [name for cell in NAMES for name in (groups_of(cell) or [cell])]

# cases with no layout, listed in signoff/pending as misses of their drawn checks
MISSES = {line.split()[0].split(":")[2] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
          if line.startswith("cases:drc:")}


def built_result(cell):
    path = result_path(cell, PARENT.get(cell))
    if not path.exists():
        pytest.fail(f"{path} is missing (make chwgen-cases)")
    return path.read_text().split()


def field(words, key):
    return words[words.index(key) + 1]


# ---- a plain solve: widths from one site, fresh solver, width asserted, no symmetry breaking ----
# The plain solve searches more widths with less narrowing, so it gets a larger limit of its own.
# All cases are solved at once, one single-threaded chwgen per core.
def plain_run(folder, cell):
    greatest = next((line.split()[2] for line in (CASES / "limits.txt").read_text().splitlines()
                     if line.split() and line.split()[0] == cell), None)
    if greatest is None:
        return cell, None, f"{cell} has no line in {CASES / 'limits.txt'}"
    limits = folder / f"{cell}.limits"
    limits.write_text(f"{cell} 400000000 {greatest}\n")
    r = subprocess.run([str(CHWGEN), "--plain", "--cell", cell, "--cdl", str(case_cdl(cell)),
                        "--limits", str(limits), "--solve", str(folder)], capture_output=True, text=True, timeout=900)
    return cell, r.returncode, r.stderr


@pytest.fixture(scope="module")
def plain_solves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        runs = list(pool.map(lambda cell: plain_run(folder, cell), PLAIN))
    return folder, {cell: (code, err) for cell, code, err in runs}


@pytest.mark.crosscheck
@pytest.mark.parametrize("cell", PLAIN)
def test_width_matches_plain_solve(plain_solves, cell):
    solved = built_result(cell)
    folder, runs = plain_solves
    code, err = runs[cell]
    assert code is not None, err
    plain = (folder / cell / "result.txt").read_text().split()
    assert field(plain, "mode") == "plain"
    assert field(plain, "status") == field(solved, "status")
    assert field(plain, "sites") == field(solved, "sites")
    assert (code == 0) == (field(solved, "status") == "sat"), err


@pytest.mark.parametrize("cell", NAMES)
def test_case_solves(cell):
    if cell in MISSES:
        pytest.xfail(f"listed miss cases:drc:{cell} in signoff/pending")
    words = built_result(cell)
    assert field(words, "status") == "sat"
    if groups_of(cell):
        assert " ".join(words).endswith("optimal within the partition")
    else:
        assert int(field(words, "lower_bound")) <= int(field(words, "sites"))
    assert (BUILT / "gds" / f"{cell}.gds").exists() and (BUILT / "lef" / f"{cell}.lef").exists()


def test_inverter_of_inv_2_widths_fits_4_sites():
    assert field(built_result("inv2_pins"), "sites") == "4"


def test_one_finger_inverter_records_a_lower_bound_below_its_width():
    words = built_result("chw_one")
    assert int(field(words, "lower_bound")) < int(field(words, "sites"))


def test_solved_cases_meet_pin_access():
    args = [sys.executable, str(ROOT / "checks" / "pin_access.py"), "--header", str(HEADER)]
    # a stage group's ports are nets of its cell, which need no landings of their own
    groups = {cell for cell in NAMES if "*.PASS" in case_cdl(cell).read_text()}
    for cell in sorted(set(NAMES) - MISSES - groups):
        args += ["--gds", str(BUILT / "gds" / f"{cell}.gds"), "--lef", str(BUILT / "lef" / f"{cell}.lef")]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().endswith("pin_access: PASS")


# lone_gate_pad: three one-finger PMOS leave four nets of odd degree, so two trails and one break;
# 4 columns of 0.51 um and two 0.26 um margins make 2.56 um, or 6 sites (5 without the break)
def test_lower_bound_counts_a_forced_break():
    assert field(built_result("lone_gate_pad"), "lower_bound") == "6"


# round 3 finding 19: 6 sites, as sg13g2_nand2_2, with both NMOS flipped to share n1
def test_nand2_flip_fits_six_sites():
    assert field(built_result("nand2_flip"), "sites") == "6"


def lef_layers(path):
    return {line.split()[1] for line in path.read_text().splitlines() if line.strip().startswith("LAYER")}


def test_metal2_only_where_metal1_falls_short():
    for cell in ("chw_inv_4", "chw_buf_8"):
        assert "Metal2" not in lef_layers(ROOT / "build" / "lef" / f"{cell}.lef")
    for cell in ("inv2_pins", "split_drivers"):
        assert "Metal2" not in lef_layers(BUILT / "lef" / f"{cell}.lef")
    assert "Metal2" in lef_layers(BUILT / "lef" / "nor2_series.lef")


# a 0.20 um NMOS between two series nodes needs no contact, so the AND3 keeps the bound at 0.51 um (7 sites);
# the keeper's 0.15 um fingers on D and DN raise the merged group's to 0.57 um
@pytest.mark.parametrize("cell, bound, pitch", [("and3_narrow", "7", "510"), ("merged_pass", "9", "570")])
def test_the_bound_takes_the_pitch_its_fingers_force(cell, bound, pitch):
    words = built_result(cell)
    assert (field(words, "lower_bound"), field(words, "bound_pitch_nm")) == (bound, pitch)
