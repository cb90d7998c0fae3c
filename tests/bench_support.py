# ========================================================================
# bench_support.py: shared helpers of the STR bench tests
# ========================================================================

import os
import stat
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# stand-in ngspice scripts whose run a command bench must refuse
FAILED_RUNS = ("exit 1\n",
               "echo 'Error: no such vector'\nexit 0\n",
               "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n",
               "exit 0\n")


def row(name):
    """The specification row of signoff/central.toml named name."""
    with open(ROOT / "signoff" / "central.toml", "rb") as stream:
        rows = {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}
    return rows[name]


def within(name, value):
    limits = row(name)
    return limits.get("min", -float("inf")) <= value <= limits.get("max", float("inf"))


def command_environment(tmp_path, monkeypatch, netlist, ngspice):
    """signoff's variables for a command bench, with a stand-in ngspice script on the PATH."""
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* header\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (tools / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
