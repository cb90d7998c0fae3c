# ========================================================================
# command_bench.py: signoff command bench inputs and ngspice run
# ========================================================================

import os
import re
import subprocess
from pathlib import Path

RUN_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def inputs():
    """(header, netlist path, netlist text, run folder) that signoff gives a command bench."""
    header  = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder  = Path(environment("SIGNOFF_DIR"))
    try:
        text = Path(netlist).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{netlist}: cannot read netlist ({error})") from None
    return header, netlist, text, folder


def simulate(folder, stem, deck):
    """Runs STEM.sp in folder and returns the path of the STEM.txt it writes."""
    (folder / f"{stem}.sp").write_text(deck)
    (folder / f"{stem}.txt").unlink(missing_ok=True)

    # ngspice's log stays in a file, because the caller reads error lines from this output
    with open(folder / f"{stem}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    messages = RUN_ERROR.findall((folder / f"{stem}.log").read_text(errors="replace"))
    if done.returncode != 0 or messages:
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / f'{stem}.log'}")
    return folder / f"{stem}.txt"
