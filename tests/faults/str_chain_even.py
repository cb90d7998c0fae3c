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
deliberate test bug: cuts the falling-half chain of chw_str_1 from {before}
to {after} ({path}).
The gate of P6 then follows C instead of its inverse, so P6 is on while C is low
and off while C is high. With A held high it pulls D
up against the keeper, and with A held low it is off and cannot restore a D forced
low. The cut is made in the schematic and in the stage group str1_chain_c, and the
fault's build (make fault-groups) solves that group again and lays chw_str_1 out,
so str_noise_d and str_upset must fail on its extracted netlist. chw_str_2 has
chain groups of its own and is not touched.
Written by tests/faults/str_chain_even.py, which is run again whenever the
schematic changes.

"""

CHAIN_COMMENT = "* pulse chains, {after} on C (deliberate test bug)\n"
CHAIN_NET     = re.compile(r"C(\d+|Q)")
WORDS         = {0: "none", 1: "one stage", 2: "two stages", 3: "three stages", 5: "five stages"}


class FaultError(Exception):
    pass


def device(line):
    """(drain, gate) of a MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 5 or not fields[0].upper().startswith("M"):
        return None
    return fields[1], fields[2]


def chain_stages(lines, name=SCHEMATIC):
    """Line numbers of each stage of the C chain, from C to CQ."""
    devices = {i: found for i, line in enumerate(lines) if (found := device(line))}
    stages, net = [], "C"
    while net != "CQ":
        stage = [i for i, (drain, gate) in devices.items() if gate == net and CHAIN_NET.fullmatch(drain)]
        drains = {devices[i][0] for i in stage}
        if not stage or len(drains) != 1 or len(stages) > 20:
            raise FaultError(f"{name}: no single chain stage after net {net}")
        stages.append(stage)
        net = drains.pop()
    return stages


def cut_words(count):
    """(before, after, path) of the cut of an odd chain of count stages."""
    after = 0 if count == 1 else 2
    path = " -> ".join(["C"] + [f"C{i}" for i in range(1, after)] + (["CQ"] if after else [])) or "C"
    if after == 0:
        path = "C straight to the gate of P6"
    return WORDS.get(count, f"{count} stages"), WORDS[after], path


def even_chain(lines, name=SCHEMATIC):
    """The netlist lines with the C chain cut to an even count.

    A one-stage chain is removed and P6 is gated by C. A longer chain keeps
    its first stage and has its second drive CQ.
    """
    stages = chain_stages(lines, name)
    if len(stages) % 2 == 0:
        raise FaultError(f"{name}: the C chain already has {WORDS.get(len(stages), len(stages))}")

    comment = CHAIN_COMMENT.format(after=cut_words(len(stages))[1])
    changed = []
    if len(stages) == 1:
        dropped = set(stages[0])
        for i, line in enumerate(lines):
            if i in dropped:
                continue
            found = device(line)
            if found and found[1] == "CQ":
                line = re.sub(r"^(\s*\S+\s+\S+\s+)CQ(\s)", r"\g<1>C \2", line)
            elif line.startswith("* pulse chains"):
                line = comment
            changed.append(line)
        return changed

    # second stage drives CQ, later stages go
    second = set(stages[1])
    later = {i for stage in stages[2:] for i in stage}
    for i, line in enumerate(lines):
        if i in later:
            continue
        if i in second:
            line = re.sub(r"^(\s*\S+\s+)\S+", r"\g<1>CQ", line)
        elif line.startswith("* pulse chains"):
            line = comment
        changed.append(line)
    return changed


def patch_text(root=ROOT):
    try:
        lines = (Path(root) / SCHEMATIC).read_text(encoding="utf-8").splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise FaultError(f"{Path(root) / SCHEMATIC}: cannot read ({error})") from None
    before, after, path = cut_words(len(chain_stages(lines)))
    text = HEADER.format(before=before, after=after, path=path)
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
