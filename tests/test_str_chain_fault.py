# ========================================================================
# test_str_chain_fault.py: the even-chain fault fails the STR rows
# ========================================================================

import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(FAULTS))

import str_chain_even   # noqa: E402

COPIED  = ("cells", "benches", "signoff", "gen/include")
BENCHES = ("str_noise", "str_upset")
ROWS    = {"str_noise_d": 8, "str_upset": 4}   # row: runs over both cells
LIMIT   = 10                                   # % of VDD

SCHEMATIC = """\
.SUBCKT chw_str_1 A VDD VSS
MN6  A  C   VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=4
MP6  D  CQ  VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
* pulse chains, five stages each
MPC1 C1 C   VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNC1 C1 C   VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
MPC2 C2 C1  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNC2 C2 C1  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
MPC3 C3 C2  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNC3 C3 C2  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
MPC4 C4 C3  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNC4 C4 C3  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
MPC5 CQ C4  VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNC5 CQ C4  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
.ENDS
"""


# ========================================================================
# patch writer
# ========================================================================

def test_committed_patch_matches_the_schematic():
    assert (FAULTS / "str_chain_even.patch").read_text(encoding="utf-8") == str_chain_even.patch_text(), \
        "run tests/faults/str_chain_even.py to refresh the patch"


def test_chain_is_cut_by_net_names_whatever_its_length_and_sizes():
    changed = "".join(str_chain_even.even_chain(SCHEMATIC.splitlines(keepends=True)))
    assert "MPC2 CQ C1  VDD VDD sg13_lv_pmos w=0.50u" in changed
    assert "MNC2 CQ C1  VSS VSS sg13_lv_nmos w=0.20u" in changed
    nets = {net for line in changed.splitlines() if (found := str_chain_even.device(line)) for net in found}
    assert not nets & {"C2", "C3", "C4"}
    assert "two stages on C (deliberate test bug)" in changed
    assert "MP6  D  CQ" in changed and "MN6  A  C" in changed


def test_one_stage_chain_is_removed_and_p6_gated_by_c():
    one = "".join(line for line in SCHEMATIC.splitlines(keepends=True)
                  if not line.startswith(("MPC2", "MNC2", "MPC3", "MNC3", "MPC4", "MNC4", "MPC5", "MNC5")))
    one = one.replace("C1 C ", "CQ C ").replace("five stages each", "one stage each")
    changed = "".join(str_chain_even.even_chain(one.splitlines(keepends=True)))
    assert "MP6  D  C   VDD VDD sg13_lv_pmos w=2.00u" in changed
    assert "MPC1" not in changed and "MNC1" not in changed and "CQ" not in changed
    assert "none on C (deliberate test bug)" in changed
    assert str_chain_even.cut_words(1) == ("one stage", "none", "C straight to the gate of P6")


def test_patch_writer_fails_on_a_chain_it_cannot_cut():
    later = ("MPC3", "MNC3", "MPC4", "MNC4", "MPC5", "MNC5")
    two = "".join(line for line in SCHEMATIC.splitlines(keepends=True) if not line.startswith(later))
    with pytest.raises(str_chain_even.FaultError, match="no single chain stage"):
        str_chain_even.even_chain(two.splitlines(keepends=True))
    already = two.replace("C2 C1", "CQ C1")
    with pytest.raises(str_chain_even.FaultError, match="already has two stages"):
        str_chain_even.even_chain(already.splitlines(keepends=True))


# ========================================================================
# rows on the schematic, clean and with the fault
# ========================================================================

def copy_project(target):
    for part in COPIED:
        shutil.copytree(ROOT / part, target / part, ignore=shutil.ignore_patterns("__pycache__"))
    return target


def row_values(copy):
    """{row: {where: value}} of a signoff sim run of the copy."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    out = copy / "out"
    done = subprocess.run(["signoff", "sim", "signoff/central.toml", *BENCHES, "--schematic", "--corner", "tt",
                           "-j", "2", "--out", str(out)],
                          cwd=copy, capture_output=True, text=True, timeout=600)
    table = out / "spec" / "values.csv"
    if not table.exists():
        pytest.fail(f"signoff sim wrote no values.csv:\n{done.stdout}\n{done.stderr}")
    values = {}
    with open(table, newline="", encoding="utf-8") as stream:
        for row in csv.DictReader(stream):
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    for row, runs in ROWS.items():
        assert len(values.get(row, {})) == runs, f"{row}: not every run gave a value\n{done.stdout}"
    return values


@pytest.mark.characterisation
def test_even_chain_fails_str_noise_d_and_str_upset(tmp_path):
    clean = row_values(copy_project(tmp_path / "clean"))
    for row in ROWS:
        assert max(clean[row].values()) <= LIMIT, f"{row} fails on the clean schematic: {clean[row]}"

    faulty = copy_project(tmp_path / "faulty")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "str_chain_even.patch")], cwd=faulty, check=True)
    broken = row_values(faulty)
    for row in ROWS:
        first = {where: value for where, value in broken[row].items() if "cell=1 " in where}
        second = {where: value for where, value in broken[row].items() if "cell=2 " in where}
        assert max(first.values()) > LIMIT, f"{row} misses the fault: {first}"
        assert max(second.values()) <= LIMIT, f"{row} fails on the untouched chw_str_2: {second}"
