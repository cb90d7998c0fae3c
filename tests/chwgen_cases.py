# ============================================================================
# chwgen_cases.py: where the solver cases and their results live
# ============================================================================
import os
import pathlib
import subprocess

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chwgen"
BUILT = ROOT / "build" / "cases"

# cases written here, their stage groups, and the stage groups of the STR cells
FOLDERS = (CASES, CASES / "groups", ROOT / "cells" / "groups")


def case_cdl(cell):
    for folder in FOLDERS:
        path = folder / f"{cell}.cdl"
        if path.exists():
            return path
    raise FileNotFoundError(f"no CDL of {cell} in {', '.join(str(f) for f in FOLDERS)}")


def groups_of(cell):
    """The stage groups a cell's *.GROUPS line names, or none."""
    for line in case_cdl(cell).read_text().splitlines():
        if line.startswith("*.GROUPS"):
            return line.split()[1:]
    return []


def result_path(cell, parent=None):
    """A case's result line; a stage group's sits in its cell's solve folder."""
    return BUILT / "solve" / (f"{parent}/{cell}" if parent else cell) / "result.txt"


def z3_root():
    found = sorted((ROOT / "build" / "venv" / "lib").glob("python3*/site-packages/z3"))
    if not found:
        raise FileNotFoundError("the z3-solver package is not installed in build/venv (make venv)")
    return found[0]


def build_chwgen(project, build):
    """chwgen built from a project copy's gen/ into build; returns the binary."""
    subprocess.run(["cmake", "-S", "gen", "-B", str(build), f"-DZ3_ROOT={z3_root()}"], cwd=project, check=True,
                   capture_output=True)
    subprocess.run(["cmake", "--build", str(build), "-j", str(os.cpu_count() or 2)], cwd=project, check=True,
                   capture_output=True)
    return build / "chwgen"
