# ============================================================================
# test_chwgen.py: chwgen errors, statuses and its solve records
# ============================================================================
import pathlib
import subprocess

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "chwgen"
CHWGEN = ROOT / "build" / "gen" / "chwgen"


def run(tmp_path, cell, cdl, limits=CASES / "limits.txt"):
    if not CHWGEN.exists():
        pytest.fail(f"{CHWGEN} is not built (make chwgen)")
    return subprocess.run(
        [str(CHWGEN), "--cell", cell, "--cdl", str(cdl), "--limits", str(limits),
         "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "--solve", str(tmp_path / "solve")],
        capture_output=True, text=True, timeout=300)


def limits_file(tmp_path, line):
    path = tmp_path / "limits.txt"
    path.write_text(line + "\n")
    return path


# ---- clear errors ----
def test_garbled_line(tmp_path):
    r = run(tmp_path, "chw_case", CASES / "garbled.cdl")
    assert r.returncode == 1
    assert "garbled parameter 'ng'" in r.stderr and "garbled.cdl:5" in r.stderr


def test_missing_subcircuit(tmp_path):
    r = run(tmp_path, "chw_absent", CASES / "inverter.cdl")
    assert r.returncode == 1
    assert "no subcircuit chw_absent" in r.stderr


def test_unknown_model(tmp_path):
    r = run(tmp_path, "chw_case", CASES / "unknown_model.cdl")
    assert r.returncode == 1
    assert "unknown device model sg13_hv_pmos" in r.stderr


def test_missing_file(tmp_path):
    r = run(tmp_path, "chw_case", CASES / "absent.cdl")
    assert r.returncode == 1
    assert "cannot open" in r.stderr and "absent.cdl" in r.stderr


def test_missing_limits_line(tmp_path):
    limits = limits_file(tmp_path, "chw_elsewhere 5000000 8")
    r = run(tmp_path, "chw_case", CASES / "inverter.cdl", limits=limits)
    assert r.returncode == 1
    assert "chw_case: limits: no line" in r.stderr


@pytest.mark.parametrize("line", ["chw_case lots 8", "chw_case 4294967296 8", "chw_case 5000000 0"])
def test_garbled_limits(tmp_path, line):
    limits = limits_file(tmp_path, line)
    r = run(tmp_path, "chw_case", CASES / "inverter.cdl", limits=limits)
    assert r.returncode == 1
    assert "limits: garbled line 1" in r.stderr


def test_largest_rlimit_is_read(tmp_path):
    limits = limits_file(tmp_path, "chw_case 4294967295 8")
    r = run(tmp_path, "chw_case", CASES / "inverter.cdl", limits=limits)
    assert r.returncode == 0, r.stderr


def test_missing_supply_port(tmp_path):
    limits = limits_file(tmp_path, "chw_other 5000000 8")
    r = run(tmp_path, "chw_other", CASES / "inverter.cdl", limits=limits)
    assert r.returncode == 1
    assert "chw_other: read: port VSS is missing" in r.stderr


# ---- solver statuses ----
def result_of(tmp_path, cell):
    return (tmp_path / "solve" / cell / "result.txt").read_text().split()


def test_unsat_at_greatest_width(tmp_path):
    r = run(tmp_path, "chw_narrow", CASES / "narrow.cdl")
    assert r.returncode == 1
    assert "chw_narrow: width: unsat at the greatest width of 2 sites; unsat core" in r.stderr
    assert result_of(tmp_path, "chw_narrow")[:3] == ["chw_narrow", "status", "unsat"]
    assert not (tmp_path / "gds" / "chw_narrow.gds").exists()


def test_unsat_core_names_binding_rules(tmp_path):
    # inv2_pins needs 4 sites; capped at 3, the pitch, the edge and the width bind
    limits = limits_file(tmp_path, "inv2_pins 200000000 3")
    r = run(tmp_path, "inv2_pins", CASES / "inv2_pins.cdl", limits=limits)
    assert r.returncode == 1
    assert "inv2_pins: width: unsat at the greatest width of 3 sites; unsat core on every column:" in r.stderr
    core = set(r.stderr.split(":")[-1].split())
    assert {"rule_width", "rule_poly_cont_space", "rule_device_span"} <= core
    assert core & {"rule_edge_active", "rule_edge_metal1", "rule_edge_psd", "rule_edge_poly"}
    assert "rule_trunk_cross" not in core and "rule_pin_access" not in core


def test_resource_limit_spent(tmp_path):
    r = run(tmp_path, "chw_starved", CASES / "starved.cdl")
    assert r.returncode == 1
    assert "chw_starved: width: unknown" in r.stderr
    words = result_of(tmp_path, "chw_starved")
    assert words[:3] == ["chw_starved", "status", "unknown"] and words[-2:] == ["stage", "width"]
    assert not (tmp_path / "gds" / "chw_starved.gds").exists()


def test_unknown_after_the_width(tmp_path):
    # a limit just past what the width checks spend leaves nothing for the stages after them
    full = run(tmp_path / "full", "inv2_pins", CASES / "inv2_pins.cdl")
    assert full.returncode == 0, full.stderr
    checks = (tmp_path / "full" / "solve" / "inv2_pins" / "checks.smt2").read_text()
    width_cost = sum(int(line.split("rlimit ")[1]) for line in checks.splitlines() if "; width " in line)
    limits = limits_file(tmp_path, f"inv2_pins {width_cost + 1000} 6")
    r = run(tmp_path, "inv2_pins", CASES / "inv2_pins.cdl", limits=limits)
    assert r.returncode == 1
    assert any(f"inv2_pins: {stage}: unknown" in r.stderr for stage in ("pitch", "ends", "contacts")), r.stderr
    words = result_of(tmp_path, "inv2_pins")
    assert words[:5] == ["inv2_pins", "status", "unknown", "sites", "4"]
    assert not (tmp_path / "gds" / "inv2_pins.gds").exists()
    assert not (tmp_path / "lef" / "inv2_pins.lef").exists()


def test_solved_cell_records(tmp_path):
    r = run(tmp_path, "chw_case", CASES / "inverter.cdl")
    assert r.returncode == 0, r.stderr
    words = r.stdout.split()
    assert words[:5] == ["chw_case", "status", "sat", "sites", words[4]]
    assert words[5:7] == ["lower_bound", words[6]] and int(words[6]) <= int(words[4])
    assert "rlimit" in words and "seconds" in words and words[-2:] == ["mode", "incremental"]
    solve = tmp_path / "solve" / "chw_case"
    assert (solve / "result.txt").read_text().split() == words
    assert "(declare-const rule_poly_cont_space Bool)" in (solve / "problem.smt2").read_text()
    assert "check-sat-assuming" in (solve / "checks.smt2").read_text()
    assert (solve / "model.txt").read_text().startswith("sat\n")
    assert (tmp_path / "gds" / "chw_case.gds").stat().st_size > 0
    assert (tmp_path / "lef" / "chw_case.lef").read_text().startswith("# generated by chwgen")


def test_modes_give_one_width(tmp_path):
    widths = []
    for mode in ("fresh", "incremental"):
        r = subprocess.run([str(CHWGEN), "--cell", "chw_one", "--cdl", str(CASES / "chw_one.cdl"), "--limits",
                            str(CASES / "limits.txt"), "--mode", mode, "--gds", str(tmp_path / mode),
                            "--lef", str(tmp_path / mode), "--solve", str(tmp_path / mode)],
                           capture_output=True, text=True, timeout=300)
        assert r.returncode == 0, r.stderr
        widths.append(r.stdout.split()[4])
    assert widths[0] == widths[1]


def test_unknown_mode(tmp_path):
    r = subprocess.run([str(CHWGEN), "--cell", "chw_one", "--mode", "lazy"], capture_output=True, text=True)
    assert r.returncode == 2 and "unknown mode lazy" in r.stderr


# ---- one- and two-finger inverters: pins reach past their diffusion columns ----
@pytest.mark.parametrize("cell, sites", [("chw_one", "4"), ("chw_two", "4")])
def test_narrow_inverter_routes(tmp_path, cell, sites):
    r = run(tmp_path, cell, CASES / f"{cell}.cdl")
    assert r.returncode == 0, r.stderr
    assert r.stdout.split()[4] == sites


# ---- fingers the row holds: 1.12 um PMOS (NW.c), 0.85 um NMOS (NW.d) ----
@pytest.mark.parametrize("row, finger_um, fits", [
    ("pmos", "1.12", True), ("pmos", "1.125", False), ("nmos", "0.85", True), ("nmos", "0.855", False)])
def test_finger_just_past_the_row_fails(tmp_path, row, finger_um, fits):
    p, n = (finger_um, "0.74") if row == "pmos" else ("1.12", finger_um)
    cdl = tmp_path / "finger.cdl"
    cdl.write_text(".SUBCKT chw_case A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                   f"MP0 Y A VDD VDD sg13_lv_pmos w={p}u l=0.13u ng=1\n"
                   f"MN0 Y A VSS VSS sg13_lv_nmos w={n}u l=0.13u ng=1\n.ENDS\n")
    r = run(tmp_path, "chw_case", cdl)
    if fits:
        assert r.returncode == 0, r.stderr
    else:
        assert r.returncode == 1
        assert "over the " + ("1120" if row == "pmos" else "850") + " nm that its row holds" in r.stderr
