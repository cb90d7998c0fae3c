#!/usr/bin/env python3
# ========================================================================
# study.py: STR stage partitions, laid out and drawn-checked
# ========================================================================
# Lays each STR out in its six functional groups, with neighbours merged, with boundary columns shared
# (*.SHARE), and with both, each candidate a cell of its own in build/partition/, then runs signoff drc,
# lvs and lef on the ones that solved and writes partition.csv beside this script.
#
#   python3 benches/partition/study.py [--jobs N] [--limit RLIMIT] [--only CANDIDATE ...]

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
HERE   = Path(__file__).resolve().parent
BUILD  = ROOT / "build" / "partition"
CHWGEN = ROOT / "build" / "gen" / "chwgen"
TABLE  = HERE / "partition.csv"

# the six functional groups of each STR, left to right as the order problem puts them; chw_str_1's keeper
# and late copy, merged in the cell, are kept apart in base/
SIX = {
    "chw_str_1": ["str1_chain_b", "str1_rise", "str1_keeper", "str1_late", "str1_fall", "str1_chain_c"],
    "chw_str_2": ["str2_chain_b", "str2_rise", "str2_keeper", "str2_late", "str2_fall", "str2_chain_c"],
}
TARGET = 20_000_000


class StudyError(Exception):
    pass


def group_text(name):
    for folder in (ROOT / "cells" / "groups", HERE / "base"):
        path = folder / f"{name}.cdl"
        if path.exists():
            return path.read_text()
    raise StudyError(f"no group CDL of {name}")


def parse_group(text, name):
    ports = re.search(r"^\.SUBCKT \S+ (.*)$", text, re.M)
    pass_line = re.search(r"^\*\.PASS (.*)$", text, re.M)
    pininfo = re.search(r"^\*\.PININFO (.*)$", text, re.M)
    if not ports or not pass_line or not pininfo:
        raise StudyError(f"{name}: group CDL lacks .SUBCKT, *.PININFO or *.PASS")
    passes = {}
    for entry in pass_line.group(1).split():
        fields = entry.split(":")
        passes[fields[0]] = (fields[1], fields[2] if len(fields) > 2 else "B")
    pins = dict(x.split(":") for x in pininfo.group(1).split())
    devices = [line for line in text.splitlines() if line.startswith("M")]
    nets = {net for line in devices for net in line.split()[1:4]}
    return {"passes": passes, "pins": pins, "devices": devices, "nets": nets}


def merged(cell, members, name):
    """One group CDL of neighbouring groups: nets of theirs alone become inner, the rest keep their tracks."""
    six = SIX[cell]
    groups = {g: parse_group(group_text(g), g) for g in six}
    outside = set()
    for g in six:
        if g not in members:
            outside |= groups[g]["nets"] | set(groups[g]["passes"])
    cell_pins = re.search(r"^\.SUBCKT \S+ (.*)$", (ROOT / "cells" / f"{cell}.cdl").read_text(), re.M).group(1).split()
    ports, pins, passes = [], [], []
    names = sorted({n for m in members for n in groups[m]["passes"]})
    for net in names:
        if net not in outside and net not in cell_pins:
            continue
        holders = [m for m in members if net in groups[m]["passes"]]
        tracks = {groups[m]["passes"][net][0] for m in holders}
        if len(tracks) != 1:
            raise StudyError(f"{name}: {net} sits on two tracks")
        left = groups[holders[0]]["passes"][net][1] in "BL"
        right = groups[holders[-1]]["passes"][net][1] in "BR"
        side = "" if left and right else ":L" if left else ":R"
        directions = {groups[m]["pins"].get(net, "B") for m in holders}
        ports.append(net)
        pins.append(f"{net}:{directions.pop() if len(directions) == 1 else 'B'}")
        passes.append(f"{net}:{tracks.pop()}{side}")
    lines = [f"* partition study: {', '.join(members)} in one solve", "",
             f".SUBCKT {name} {' '.join(ports)} VDD VSS", "*.PININFO " + " ".join(pins) + " VDD:B VSS:B",
             "*.PASS " + " ".join(passes)]
    lines += [d for m in members for d in groups[m]["devices"]] + [".ENDS", ""]
    return "\n".join(lines)


def candidates():
    """(candidate, cell, [groups as lists of the six], [shared boundaries as index pairs])"""
    out = []
    for cell, six in SIX.items():
        tag = "p1" if cell.endswith("1") else "p2"
        singles = [[g] for g in six]
        out.append((f"{tag}_six", cell, singles, []))
        for i in range(5):
            parts = singles[:i] + [six[i:i + 2]] + singles[i + 2:]
            out.append((f"{tag}_merge_{i}{i + 1}", cell, parts, []))
        for i in (2, 3):
            parts = singles[:i] + [six[i:i + 3]] + singles[i + 3:]
            out.append((f"{tag}_merge_{i}{i + 1}{i + 2}", cell, parts, []))
        for i in range(5):
            out.append((f"{tag}_share_{i}{i + 1}", cell, singles, [i]))
        # the keeper and the late copy merged, with each boundary of the five groups shared in turn
        merged_kl = singles[:2] + [six[2:4]] + singles[4:]
        for i in range(4):
            out.append((f"{tag}_merge_23_share_{i}{i + 1}", cell, merged_kl, [i]))
    return out


def write_candidate(name, cell, parts, shared):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "groups").mkdir(parents=True)
    group_names = []
    for part in parts:
        if len(part) == 1:
            gname = f"{name}_{part[0]}"
            text = re.sub(r"^\.SUBCKT \S+", f".SUBCKT {gname}", group_text(part[0]), count=1, flags=re.M)
        else:
            gname = f"{name}_" + "_".join(p.split("_", 1)[1] for p in part)
            text = merged(cell, part, gname)
        (folder / "groups" / f"{gname}.cdl").write_text(text)
        group_names.append(gname)
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    text = re.sub(r"^\.SUBCKT \S+", f".SUBCKT {name}", text, count=1, flags=re.M)
    share = " ".join(f"{group_names[i]}/{group_names[i + 1]}" for i in shared)
    text = re.sub(r"^\*\.GROUPS .*$", "*.GROUPS " + " ".join(group_names) + (f"\n*.SHARE {share}" if share else ""),
                  text, count=1, flags=re.M)
    (folder / f"{name}.cdl").write_text(text)
    return folder, group_names


def greatest_sites():
    """Each group's greatest width from cells/limits.txt; the two groups of base/ take 16 sites, as they had."""
    widths = {"str1_keeper": 16, "str1_late": 16}
    for line in (ROOT / "cells" / "limits.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and not line.startswith("#"):
            widths[fields[0]] = int(fields[2])
    return widths


def solve(name, cell, parts, shared, limit):
    folder, group_names = write_candidate(name, cell, parts, shared)
    # a group keeps its greatest width, and a merged group takes the sum of its members'
    widths = greatest_sites()
    greatest = [sum(widths[g] for g in part) for part in parts]
    limits = folder / "limits.txt"
    limits.write_text("".join(f"{g} {limit} {w}\n" for g, w in zip(group_names, greatest)) + f"{name} 1000000 96\n")
    r = subprocess.run([str(CHWGEN), "--cell", name, "--cdl", str(folder / f"{name}.cdl"), "--limits", str(limits),
                        "--gds", str(BUILD / "gds"), "--lef", str(BUILD / "lef"), "--solve", str(folder / "solve")],
                       capture_output=True, text=True, cwd=ROOT)
    groups = []
    for g in group_names:
        result = folder / "solve" / name / g / "result.txt"
        words = result.read_text().split() if result.exists() else []
        def field(key):
            return words[words.index(key) + 1] if key in words else ""
        groups.append({"group": g, "status": field("status") or "not run", "sites": field("sites"),
                       "lower_bound": field("lower_bound"), "rlimit": field("rlimit")})
    line = next((l for l in r.stdout.splitlines() if l.startswith(name + " ")), "")
    sites = line.split()[line.split().index("sites") + 1] if line else ""
    error = "" if r.returncode == 0 else (r.stderr.strip().splitlines() or ["chwgen failed"])[-1]
    return {"candidate": name, "cell": cell, "sites": sites, "groups": groups, "error": error}


def drawn_checks(names):
    """signoff drc, lvs and lef on the candidates that were laid out; {candidate: {check: verdict}}"""
    if not names:
        return {}
    config = BUILD / "partition.toml"
    quoted = ", ".join(f'"{n}"' for n in names)
    config.write_text(
        '# generated by benches/partition/study.py: the laid-out partition candidates\n'
        'include = "signoff/cases.limits.toml"\n\n[library]\n'
        f"cells     = [{quoted}]\n"
        'layout    = "build/partition/gds/{cell}.gds"\n'
        'schematic = "build/partition/{cell}/{cell}.cdl"\n'
        'lef       = ["build/partition/lef/{cell}.lef"]\n')
    r = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs,lef"],
                       capture_output=True, text=True, cwd=ROOT)
    report = ROOT / "build" / "signoff" / "partition" / "report.json"
    if not report.exists():
        raise StudyError("signoff wrote no report:\n" + r.stdout[-2000:] + r.stderr[-2000:])
    import json
    checks = json.loads(report.read_text())["checks"]
    verdicts = {n: {} for n in names}
    for check in ("drc", "lvs", "lef"):
        if check not in checks:
            raise StudyError(f"signoff report lacks {check}")
        for n in names:
            items = [i for i in checks[check]["items"] if n == i["name"] or i["name"].startswith(n + "/")
                     or i["name"].startswith(n + ":") or i["name"].startswith(n + ".")]
            if not items:
                raise StudyError(f"signoff {check} has no item of {n}")
            verdicts[n][check] = "pass" if all(i["status"] == "pass" for i in items) else "fail"
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--limit", type=int, default=400_000_000)
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args(argv)
    if not CHWGEN.exists():
        print(f"study: {CHWGEN} is not built (make chwgen)")
        return 1
    todo = [c for c in candidates() if not args.only or c[0] in args.only]
    BUILD.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda c: solve(*c, args.limit), todo))
    try:
        verdicts = drawn_checks([r["candidate"] for r in runs if r["sites"]])
    except StudyError as error:
        print(f"study: {error}")
        return 1
    rows = []
    for r in runs:
        used = [int(g["rlimit"]) for g in r["groups"] if g["rlimit"]]
        bounds = [int(g["lower_bound"]) for g in r["groups"] if g["lower_bound"]]
        v = verdicts.get(r["candidate"], {})
        rows.append({
            "candidate": r["candidate"], "cell": r["cell"], "groups": len(r["groups"]),
            "sites": r["sites"] or "none",
            "lower_bound": sum(bounds) if len(bounds) == len(r["groups"]) else "",
            "largest_solve_M": f"{max(used) / 1e6:.1f}" if used else "",
            "within_20M": ("yes" if used and max(used) <= TARGET and len(used) == len(r["groups"]) else "no"),
            "drc": v.get("drc", "not run"), "lvs": v.get("lvs", "not run"), "lef": v.get("lef", "not run"),
            "group_sites": " ".join(f"{g['group'].split('_', 1)[1]}={g['sites'] or g['status']}" for g in r["groups"]),
            "note": r["error"],
        })
    with open(TABLE, "w", newline="") as f:
        f.write("# generated by benches/partition/study.py; one row per partition candidate\n")
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{k}={v}" for k, v in row.items() if k != "note"), row["note"][:120])
    return 0


if __name__ == "__main__":
    sys.exit(main())
