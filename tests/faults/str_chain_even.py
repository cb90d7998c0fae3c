#!/usr/bin/env python3
# ========================================================================
# str_chain_even.py: writes the even-chain fault patch of chw_str_1
# ========================================================================

import argparse
import difflib
import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
SCHEMATIC = "cells/chw_str_1.cdl"
GROUP     = "cells/groups/str1_chain_c.cdl"
PATCH     = Path(__file__).with_name("str_chain_even.patch")

HEADER = """\
deliberate test bug: cuts the falling-half chain of chw_str_1 to two stages
(C -> C1 -> CQ), so the gate of P6 follows C instead of its inverse. P6 is
then on while C is low and off while C is high. With A held high it pulls D
up against the keeper, and with A held low it is off and cannot restore a D forced
low. The cut is made in the schematic and in the stage group str1_chain_c, and the
fault's build (make fault-groups) solves that group again and lays chw_str_1 out,
so str_noise_d and str_upset must fail on its extracted netlist. chw_str_2 shares
the group file but is not laid out again by the fault's build.
Written by tests/faults/str_chain_even.py, which is run again whenever the
schematic changes.

"""

CHAIN_COMMENT = "* pulse chains, two stages on C (deliberate test bug)\n"


class FaultError(Exception):
    pass


def device(line):
    """(drain, gate) of a MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 5 or not fields[0].upper().startswith("M"):
        return None
    return fields[1], fields[2]


def even_chain(lines, name=SCHEMATIC):
    """The netlist lines with the C chain cut to C -> C1 -> CQ."""
    devices = {i: found for i, line in enumerate(lines) if (found := device(line))}

    # walk the chain from C1
    stages, net = [], "C1"
    while net != "CQ":
        stage = [i for i, (_, gate) in devices.items() if gate == net]
        drains = {devices[i][0] for i in stage}
        if not stage or len(drains) != 1 or len(stages) > 20:
            raise FaultError(f"{name}: no single chain stage after net {net}")
        stages.append(stage)
        net = drains.pop()
    if len(stages) < 2:
        raise FaultError(f"{name}: the C chain already has two stages")

    # second stage drives CQ, later stages go
    second = set(stages[0])
    later = {i for stage in stages[1:] for i in stage}
    changed = []
    for i, line in enumerate(lines):
        if i in later:
            continue
        if i in second:
            line = re.sub(r"^(\s*\S+\s+)\S+", r"\g<1>CQ", line)
        elif line.startswith("*") and "stages" in line:
            line = CHAIN_COMMENT
        changed.append(line)
    return changed


def patch_text(root=ROOT):
    text = HEADER
    for name in (SCHEMATIC, GROUP):
        path = Path(root) / name
        try:
            lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
        except (OSError, UnicodeDecodeError) as error:
            raise FaultError(f"{path}: cannot read ({error})") from None
        text += "".join(difflib.unified_diff(lines, even_chain(lines, name), f"a/{name}", f"b/{name}"))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="fail if the committed patch is stale")
    args = parser.parse_args(argv)
    try:
        text = patch_text()
    except FaultError as error:
        print(f"str_chain_even.py: {error}", file=sys.stderr)
        return 1
    if args.check:
        if not PATCH.exists() or PATCH.read_text(encoding="utf-8") != text:
            print(f"str_chain_even.py: {PATCH.name} does not match {SCHEMATIC} and {GROUP}; run it without --check",
                  file=sys.stderr)
            return 1
        return 0
    PATCH.write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
