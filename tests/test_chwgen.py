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
    assert words[:3] == ["chw_starved", "status", "unknown"] and words[words.index("stage") + 1] == "width"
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
    assert words[7:9] == ["bound_pitch_nm", "510"]
    assert "rlimit" in words and "seconds" in words and words[words.index("mode") + 1] == "incremental"
    counts = words[words.index("counts") + 1:]
    assert counts[0].startswith("width:") and all(c.split(":")[1].isdigit() for c in counts)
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


# ---- the lower bound at the pitch the fingers allow ----
# A NAND2 of one-finger devices; the widths of its NMOS decide whether a narrow finger must be contacted.
def nand2(tmp_path, n_top, n_bottom, ng_bottom=1):
    cdl = tmp_path / "nand2.cdl"
    cdl.write_text(".SUBCKT chw_case A B Y VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
                   "MP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1\n"
                   "MP1 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1\n"
                   f"MN0 Y A n1 VSS sg13_lv_nmos w={n_top}u l=0.13u ng=1\n"
                   f"MN1 n1 B VSS VSS sg13_lv_nmos w={n_bottom}u l=0.13u ng={ng_bottom}\n.ENDS\n")
    return cdl


def bound_of(tmp_path, cdl):
    r = run(tmp_path, "chw_case", cdl)
    assert r.returncode == 0, r.stderr
    words = r.stdout.split()
    return int(words[words.index("lower_bound") + 1]), int(words[words.index("bound_pitch_nm") + 1])


@pytest.mark.parametrize("n_top, n_bottom, pitch", [
    ("0.42", "0.42", 510),    # no narrow finger
    ("0.30", "0.30", 510),    # fingers as wide as a contact needs
    ("0.42", "0.295", 570),   # just narrower, on the supply
    ("0.295", "0.42", 570),   # just narrower, on the pin Y
    ("0.15", "0.42", 570),
])
def test_a_narrow_finger_on_a_supply_or_pin_raises_the_bound(tmp_path, n_top, n_bottom, pitch):
    assert bound_of(tmp_path, nand2(tmp_path, n_top, n_bottom))[1] == pitch


def test_a_folded_narrow_device_raises_the_bound(tmp_path):
    # two fingers of 0.20 um: the outer terminal sits on two columns, each contacted
    assert bound_of(tmp_path, nand2(tmp_path, "0.42", "0.40", ng_bottom=2))[1] == 570


def test_the_widened_pitch_raises_the_bound_in_sites(tmp_path):
    # an inverter of five fingers a row: five columns and two 0.26 um margins make 0.52 + 5 x 0.51 = 3.07 um,
    # 7 sites, with 0.30 um NMOS fingers, and 0.52 + 5 x 0.57 = 3.37 um, 8 sites, with 0.20 um ones
    def inverter(n_width):
        cdl = tmp_path / f"inv_{n_width}.cdl"
        cdl.write_text(".SUBCKT chw_case A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                       "MP0 Y A VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=5\n"
                       f"MN0 Y A VSS VSS sg13_lv_nmos w={n_width}u l=0.13u ng=5\n.ENDS\n")
        return cdl
    assert bound_of(tmp_path / "plain", inverter("1.50")) == (7, 510)
    assert bound_of(tmp_path / "narrow", inverter("1.00")) == (8, 570)


# ---- a tie-break given one count less than it needs ----
def stage_costs(checks):
    """Cumulative rlimit at the end of each stage, from a solve's checks.smt2."""
    total, ends = 0, {}
    for line in checks.splitlines():
        if "; " not in line or "rlimit " not in line:
            continue
        stage = line.split("; ")[1].split()[0]
        total += int(line.split("rlimit ")[1])
        ends[stage] = total
    return ends


@pytest.mark.parametrize("stage", ["ends", "metal2", "trunks"])
def test_a_tie_break_one_count_short_fails_and_writes_nothing(tmp_path, stage):
    full = run(tmp_path / "full", "inv_chain3", CASES / "inv_chain3.cdl")
    assert full.returncode == 0, full.stderr
    ends = stage_costs((tmp_path / "full" / "solve" / "inv_chain3" / "checks.smt2").read_text())
    assert stage in ends, ends
    limits = limits_file(tmp_path, f"inv_chain3 {ends[stage] - 1} 8")
    r = run(tmp_path / "short", "inv_chain3", CASES / "inv_chain3.cdl", limits=limits)
    assert r.returncode == 1
    assert f"inv_chain3: {stage}: unknown" in r.stderr, r.stderr
    words = result_of(tmp_path / "short", "inv_chain3")
    assert words[:3] == ["inv_chain3", "status", "unknown"] and words[words.index("stage") + 1] == stage
    assert not (tmp_path / "short" / "gds" / "inv_chain3.gds").exists()
    assert not (tmp_path / "short" / "lef" / "inv_chain3.lef").exists()
    # with the count it needs, it passes
    limits = limits_file(tmp_path, f"inv_chain3 {ends[stage]} 8")
    r = run(tmp_path / "enough", "inv_chain3", CASES / "inv_chain3.cdl", limits=limits)
    assert f"inv_chain3: {stage}: unknown" not in r.stderr
