# ============================================================================
# test_chwgen_cases.py: chwgen's solver cases against a plain second solve
# ============================================================================
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "chwgen"
BUILT  = ROOT / "build" / "cases"
CHWGEN = ROOT / "build" / "gen" / "chwgen"
HEADER = ROOT / "gen" / "include" / "sg13g2_template.hpp"

with open(ROOT / "signoff" / "cases.toml", "rb") as f:
    NAMES = tomllib.load(f)["library"]["cells"]


def built_result(cell):
    path = BUILT / "solve" / cell / "result.txt"
    if not path.exists():
        pytest.fail(f"{path} is missing (make chwgen-cases)")
    return path.read_text().split()


def field(words, key):
    return words[words.index(key) + 1]


# ---- a plain solve: widths from one site, fresh solver, width asserted, no symmetry breaking ----
# the plain solve searches more widths with less narrowing, so it gets a larger limit of its own
def plain_limits(tmp_path, cell):
    for line in (CASES / "limits.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == cell:
            path = tmp_path / "limits.txt"
            path.write_text(f"{cell} 200000000 {words[2]}\n")
            return path
    pytest.fail(f"{cell} has no line in {CASES / 'limits.txt'}")


@pytest.mark.parametrize("cell", NAMES)
def test_width_matches_plain_solve(tmp_path, cell):
    solved = built_result(cell)
    r = subprocess.run([str(CHWGEN), "--plain", "--cell", cell, "--cdl", str(CASES / f"{cell}.cdl"),
                        "--limits", str(plain_limits(tmp_path, cell)), "--solve", str(tmp_path)],
                       capture_output=True, text=True, timeout=600)
    plain = (tmp_path / cell / "result.txt").read_text().split()
    assert field(plain, "mode") == "plain"
    assert field(plain, "status") == field(solved, "status")
    assert field(plain, "sites") == field(solved, "sites")
    assert (r.returncode == 0) == (field(solved, "status") == "sat")


@pytest.mark.parametrize("cell", NAMES)
def test_case_solves(cell):
    words = built_result(cell)
    assert field(words, "status") == "sat"
    assert int(field(words, "lower_bound")) <= int(field(words, "sites"))
    assert (BUILT / "gds" / f"{cell}.gds").exists() and (BUILT / "lef" / f"{cell}.lef").exists()


def test_inverter_of_inv_2_widths_fits_4_sites():
    assert field(built_result("inv2_pins"), "sites") == "4"


def test_chain_records_a_lower_bound_below_its_width():
    words = built_result("inv_chain3")
    assert int(field(words, "lower_bound")) < int(field(words, "sites"))


def test_solved_cases_meet_pin_access():
    args = [sys.executable, str(ROOT / "checks" / "pin_access.py"), "--header", str(HEADER)]
    for cell in NAMES:
        args += ["--gds", str(BUILT / "gds" / f"{cell}.gds"), "--lef", str(BUILT / "lef" / f"{cell}.lef")]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().endswith("pin_access: PASS")


# lone_gate_pad: three one-finger PMOS leave four nets of odd degree, so two trails and one break;
# 4 columns of 0.51 um and two 0.26 um margins make 2.56 um, or 6 sites (5 without the break)
def test_lower_bound_counts_a_forced_break():
    assert field(built_result("lone_gate_pad"), "lower_bound") == "6"


# round 3 finding 19 expects the 6 sites of sg13g2_nand2_2 here
@pytest.mark.xfail(strict=True, reason="listed miss plan:case:nand2_flip_width in signoff/pending")
def test_nand2_flip_fits_six_sites():
    assert field(built_result("nand2_flip"), "sites") == "6"


def lef_layers(path):
    return {line.split()[1] for line in path.read_text().splitlines() if line.strip().startswith("LAYER")}


def test_metal2_only_where_metal1_falls_short():
    for cell in ("chw_inv_4", "chw_buf_8"):
        assert "Metal2" not in lef_layers(ROOT / "build" / "lef" / f"{cell}.lef")
    for cell in ("inv2_pins", "inv_chain3"):
        assert "Metal2" not in lef_layers(BUILT / "lef" / f"{cell}.lef")
    assert "Metal2" in lef_layers(BUILT / "lef" / "nor2_series.lef")
