#!/usr/bin/env python3
# ========================================================================
# stage_counts.py: rlimit of each chwgen stage, tie-breaks against width
# ========================================================================
# Reads the result lines of the built solves ('counts STAGE:N ...', width first), prints a table and
# fails when a tie-break of a solve costs more than its width search, or on a line it cannot read.

import argparse
import sys
from pathlib import Path

STAGES = ("width", "pitch", "ends", "metal2", "trunks", "contacts")


class ReadError(Exception):
    pass


def read_counts(line, where="line"):
    """(solve name, {stage: count}) of one result line of a cell or stage group."""
    words = line.split()
    if len(words) < 3 or words[1] != "status":
        raise ReadError(f"{where}: not a chwgen result line")
    if words[2] != "sat":
        raise ReadError(f"{where}: {words[0]} is {words[2]}, not sat")
    if "counts" not in words:
        raise ReadError(f"{where}: {words[0]} has no counts")
    counts = {}
    for entry in words[words.index("counts") + 1:]:
        if entry == "(saved":
            break
        stage, _, value = entry.partition(":")
        if stage not in STAGES or not value.isdigit():
            raise ReadError(f"{where}: {words[0]}: garbled count '{entry}'")
        if stage in counts:
            raise ReadError(f"{where}: {words[0]}: stage {stage} twice")
        counts[stage] = int(value)
    if "width" not in counts:
        raise ReadError(f"{where}: {words[0]} has no width count")
    return words[0], counts


def worst(counts):
    """The costliest tie-break and its count, or (None, 0) when there is none."""
    stage, count = None, 0
    for s in STAGES[1:]:
        if counts.get(s, 0) > count:
            stage, count = s, counts[s]
    return stage, count


def result_files(folders):
    files = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise ReadError(f"{folder}: no such folder (build the cells and cases first)")
        # a cell of stage groups has no counts of its own; its groups do
        found = [f for f in sorted(folder.glob("*/result.txt")) + sorted(folder.glob("*/*/result.txt"))
                 if "order_rlimit" not in f.read_text()]
        if not found:
            raise ReadError(f"{folder}: no result lines")
        files += found
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="solve folders (build/solve, build/cases/solve)")
    parser.add_argument("--rst", action="store_true", help="print the table as reStructuredText")
    args = parser.parse_args(argv)
    try:
        rows = {}
        for path in result_files(args.folders):
            name, counts = read_counts(path.read_text(), str(path))
            # a stage group is named with the cell it was solved for
            if path.parent.parent.name not in {Path(f).name for f in args.folders}:
                name = f"{path.parent.parent.name}/{name}"
            rows[name] = counts
    except ReadError as error:
        print(f"stage_counts: {error}")
        print("stage_counts: FAIL")
        return 1

    over = []
    head = ("solve",) + STAGES + ("worst tie-break / width",)
    table = []
    for name in sorted(rows):
        counts = rows[name]
        stage, count = worst(counts)
        ratio = count / counts["width"] if counts["width"] else float("inf")
        if count > counts["width"]:
            over.append(f"{name}: {stage} {count} over the width search {counts['width']}")
        table.append((name,) + tuple(f"{counts[s] / 1e6:.3f}" if s in counts else "-" for s in STAGES)
                     + (f"{ratio:.2f} ({stage})" if stage else "-",))
    widths = [max(len(str(r[i])) for r in [head] + table) for i in range(len(head))]
    if args.rst:
        rule = " ".join("=" * w for w in widths)
        print(rule)
        print(" ".join(str(c).ljust(w) for c, w in zip(head, widths)))
        print(rule)
        for r in table:
            print(" ".join(str(c).ljust(w) for c, w in zip(r, widths)))
        print(rule)
    else:
        for r in [head] + table:
            print("  ".join(str(c).ljust(w) for c, w in zip(r, widths)))
    print(f"stage_counts: {len(rows)} solves, counts in M of rlimit")
    for line in over:
        print(f"stage_counts: {line}")
    print("stage_counts: FAIL" if over else "stage_counts: PASS")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
