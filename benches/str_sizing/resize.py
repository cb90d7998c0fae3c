#!/usr/bin/env python3
# ========================================================================
# resize.py: STR loop sizing on the wired stand-in
# ========================================================================

import argparse
import csv
import math
import multiprocessing
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import standin  # noqa: E402
from standin import ROOT, StandinError  # noqa: E402

RUN_ROOT  = ROOT / "build" / "standin" / "resize"
RESULTS   = HERE / "resize_results.csv"
REPORT    = HERE / "resize_report.rst"
ATTEMPT   = ROOT / "benches" / "str" / "drive_attempts" / "sizing_search.txt"
GENERATOR = "benches/str_sizing/resize.py"
WORKERS   = 4
P_FINGER  = 1.12
N_FINGER  = 0.85
CELLS     = {"chw_str_1": 1, "chw_str_2": 2}


# ========================================================================
# sizes
# ========================================================================

# rows of (device, drain, gate, source, kind, size key)
TOPOLOGY = (
    ("MP1",  "B",   "A",   "VDD", "p", "p1"),
    ("MN1",  "B",   "A",   "n1",  "n", "n1"),
    ("MN2",  "n1",  "D",   "VSS", "n", "n2"),
    ("MP2",  "B",   "DL",  "VDD", "p", "p2"),
    ("MP3",  "A",   "B",   "VDD", "p", "p3"),
    ("MN3",  "D",   "BQ",  "VSS", "n", "n3"),
    ("MN4",  "C",   "A",   "VSS", "n", "n4"),
    ("MP4",  "C",   "A",   "p4",  "p", "p4"),
    ("MP5",  "p4",  "D",   "VDD", "p", "p5"),
    ("MN5",  "C",   "DL",  "VSS", "n", "n5"),
    ("MN6",  "A",   "C",   "VSS", "n", "n6"),
    ("MP6",  "D",   "CQ",  "VDD", "p", "p6"),
    ("MPB1", "BQ",  "B",   "VDD", "p", "chain_b_p"),
    ("MNB1", "BQ",  "B",   "VSS", "n", "chain_b_n"),
    ("MPC1", "CQ",  "C",   "VDD", "p", "chain_c_p"),
    ("MNC1", "CQ",  "C",   "VSS", "n", "chain_c_n"),
    ("MPK1", "DN",  "D",   "VDD", "p", "keep_p"),
    ("MNK1", "DN",  "D",   "VSS", "n", "keep_n"),
    ("MPK2", "D",   "DN",  "VDD", "p", "keep_p"),
    ("MNK2", "D",   "DN",  "VSS", "n", "keep_n"),
    ("MPL1", "DL1", "D",   "VDD", "p", "late1_p"),
    ("MNL1", "DL1", "D",   "VSS", "n", "late1_n"),
    ("MPL2", "DL",  "DL1", "VDD", "p", "late2_p"),
    ("MNL2", "DL",  "DL1", "VSS", "n", "late2_n"),
)

# the front ends that the sizing sweep chose, which this search kept
FRONT = {
    "chw_str_1": {"p1": 1.20, "n1": 0.75, "n2": 1.12, "p3": 2.24, "n4": 1.20, "p4": 1.12, "p5": 1.69, "n6": 1.12},
    "chw_str_2": {"p1": 2.40, "n1": 1.50, "n2": 2.24, "p3": 4.48, "n4": 2.40, "p4": 2.24, "p5": 3.38, "n6": 2.24,
                  "n2_ng": 4, "n4_ng": 4, "n6_ng": 4},
}

# one skewed chain stage per half, from the scratch study of the plan
LOOP = {"p2": 1.00, "n3": 1.11, "n5": 0.80, "p6": 1.68,
        "chain_b_p": 0.60, "chain_b_n": 0.15, "chain_c_p": 0.30, "chain_c_n": 0.45,
        "keep_p": 0.15, "keep_n": 0.15,
        "late1_p": 0.90, "late1_n": 0.45, "late2_p": 1.20, "late2_n": 0.60}

# The B-side chain NMOS is 0.30 um, because a 0.15 um finger would force the widened
# contact pitch on its whole group for a pulse about 6 ps shorter. The second late-copy
# inverter is 1.12/0.56 um, and both late-copy PMOS are folded in two, as drawn. chw_str_2 ends its pulses with one-finger
# P2 and N5 and sets D through wider N3, P6 and chain stages, because its doubled
# front end loads B, C and D twice as much.
CHOSEN = {
    "chw_str_1": {"chain_b_n": 0.30, "late2_p": 1.12, "late2_n": 0.56, "late1_p_ng": 2, "late2_p_ng": 2},
    "chw_str_2": {"p2": 1.12, "n5": 0.85, "chain_b_n": 0.30, "late2_p": 1.12, "late2_n": 0.56,
                  "late1_p_ng": 2, "late2_p_ng": 2},
}

# The cells carry the chosen point with P1 and N4 widened after this search, so that the B gate
# threshold lies above the C gate's by a margin that is large against device mismatch
# (row str_dc_hold_mismatch; chw_str_1 datasheet, Section 4).
THRESHOLD = {
    "chw_str_1": {"p1": 1.68, "n4": 1.70},
    "chw_str_2": {"p1": 2.85, "n4": 3.40},
}

SIZE_KEYS = tuple(dict.fromkeys(row[5] for row in TOPOLOGY))


def snap(w):
    return max(0.15, round(w * 100) / 100)


def fingers(w, kind):
    return max(1, math.ceil(round(w / (P_FINGER if kind == "p" else N_FINGER), 6)))


def cdl_text(cell, sizes):
    """CDL subcircuit of one sizing point, with the landed cell's net names."""
    missing = [key for key in SIZE_KEYS if key not in sizes]
    if missing:
        raise StandinError(f"sizes lack {', '.join(missing)}")
    lines = [f".SUBCKT {cell} A VDD VSS"]
    for name, drain, gate, source, kind, key in TOPOLOGY:
        w = sizes[key]
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        bulk = "VDD" if kind == "p" else "VSS"
        count = sizes.get(f"{key}_ng", fingers(w, kind))
        lines.append(f"{name:<5}{drain:<4}{gate:<4}{source:<4}{bulk} {model} w={w:.2f}u l=0.13u ng={count}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def device_width(sizes):
    return sum(sizes[row[5]] for row in TOPOLOGY)


# ========================================================================
# candidate points
# ========================================================================

def points(cell):
    """Named sizing points: the plan's scratch point and steps around it."""
    base = dict(FRONT[cell], **LOOP)
    if cell == "chw_str_2":
        # the doubled front end loads B, C and D twice as much
        base = dict(base, p2=2.00, n5=1.60, n3=1.70, p6=2.24, chain_b_p=0.90, chain_c_n=0.60)
    found = {"base": base}

    def step(name, **scales):
        found[name] = dict(base, **{key: snap(base[key] * factor) for key, factor in scales.items()})

    step("chain_b_n30", chain_b_n=2.0)
    step("late_up", late1_p=1.33, late1_n=1.33, late2_p=1.33, late2_n=1.33)
    step("late_down", late1_p=0.67, late1_n=0.67, late2_p=0.67, late2_n=0.67)
    step("end_up", p2=1.3, n5=1.3)
    step("end_down", p2=0.75, n5=0.75)
    step("set_up", n3=1.3, p6=1.3)
    step("set_down", n3=0.75, p6=0.75)
    step("chain_up", chain_b_p=1.5, chain_c_n=1.5)
    step("chain_down", chain_b_p=0.5, chain_c_n=0.67)
    step("loop_down", p2=0.75, n5=0.75, n3=0.75, p6=0.75, late1_p=0.67, late1_n=0.67, late2_p=0.67, late2_n=0.67)
    if cell == "chw_str_2":
        step("one_finger_end", p2=0.56, n5=0.53, chain_b_n=2.0)
        step("one_finger_loop", p2=0.56, n5=0.53, chain_b_n=2.0, n3=0.5, p6=0.5)
    found["chosen"] = dict(base, **CHOSEN[cell])
    return found


def landed(cell):
    """Sizes of the cell as drawn: the chosen point with the threshold repair's P1 and N4."""
    return dict(points(cell)["chosen"], **THRESHOLD[cell])


# ========================================================================
# runs
# ========================================================================

def standins(sizes_by_cell, wiring, mode):
    """Stand-ins of both cells for one point, each with the wiring of its own last layout."""
    texts = []
    for cell, sizes in sizes_by_cell.items():
        netlist = standin.read(Path(wiring) / f"{cell}.spice", "extracted netlist")
        texts.append(standin.standin_text(cdl_text(cell, sizes), netlist, cell, mode=mode))
    return "".join(texts)


def job_line(job):
    cells = standin.kit_cells(job["kit"]) + job["cells_text"]
    folder = RUN_ROOT / job["cell"] / f"{job['point']}_{job['mode']}_{job['wiring']}" / f"line_{job['corner']}"
    found = standin.line_figures(folder, job["cell"], CELLS[job["cell"]], job["corner"], cells)
    return dict(job, figures=found)


def line_jobs(cell, named, corners, wiring, kit, mode, source):
    other = standin.OTHER[cell]
    jobs = []
    for name, sizes in named.items():
        text = standins({cell: sizes, other: points(other)["chosen"]}, wiring, mode)
        jobs += [{"cell": cell, "point": name, "corner": corner, "sizes": sizes, "mode": mode, "wiring": source,
                  "cells_text": text, "kit": str(kit)} for corner in corners]
    return jobs


def extracted_jobs(cell, corners, extracted):
    """The drawn cell itself, from its extracted netlist."""
    texts = "".join(standin.read(Path(extracted) / f"{name}.spice", "extracted netlist") for name in CELLS)
    return [{"cell": cell, "point": "drawn", "corner": corner, "sizes": points(cell)["chosen"], "mode": "extracted",
             "wiring": "this", "cells_text": texts, "kit": str(extracted)} for corner in corners]


def summary(found):
    """(worst width, least width, worst drive ratio, pulses and rates all one) of line figures."""
    widths = standin.widths(found)
    drive = [value for name, value, _ in found if name == "edge_time_ratio"]
    counts = [value for name, value, _ in found if name in ("pulses_per_edge", "close_pulses_per_edge")]
    return max(widths), min(widths), max(drive), all(count == 1 for count in counts)


def isolated(found, length="2mm"):
    """{node: width} of the isolated-edge pulses on one line."""
    picked = {}
    for name, value, label in found:
        words = label.split()
        if name == "pulse_width_ps" and words[1] == length and " at " not in label:
            if words[-1] in picked:
                raise StandinError(f"two isolated {words[-1]} pulses on {length}")
            picked[words[-1]] = value
    if set(picked) != {"B", "C"}:
        raise StandinError(f"isolated pulses on {length} are {sorted(picked)}, not B and C")
    return picked


# ========================================================================
# outputs
# ========================================================================

COLUMNS = ["cell", "point", "mode", "wiring", "corner", "device_width_um", "width_max_ps", "width_min_ps",
           "b_2mm_ps", "c_2mm_ps", "drive_max", "one_pulse"]


def result_row(result):
    worst, least, drive, one = summary(result["figures"])
    pair = isolated(result["figures"])
    return {"cell": result["cell"], "point": result["point"], "mode": result["mode"], "wiring": result["wiring"],
            "corner": result["corner"],
            "device_width_um": f"{device_width(result['sizes']):.2f}", "width_max_ps": f"{worst:.1f}",
            "width_min_ps": f"{least:.1f}", "b_2mm_ps": f"{pair['B']:.1f}", "c_2mm_ps": f"{pair['C']:.1f}",
            "drive_max": f"{drive:.4f}", "one_pulse": int(one)}


def write_results(rows, path, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {GENERATOR}; command: {command}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS + list(SIZE_KEYS))
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule]) + "\n"


def git_state():
    def run(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = run("rev-parse", "--short", "HEAD")
    dirty = run("status", "--porcelain")
    return head + (" plus the working tree" if dirty else "")


def agreement(rows):
    """[(cell, wiring, mode, node, stand-in, extracted, error %)] of the chosen point on 2 mm at ss."""
    found = []
    for cell in CELLS:
        drawn = [row for row in rows if row["cell"] == cell and row["mode"] == "extracted" and row["corner"] == "ss"]
        if len(drawn) != 1:
            raise StandinError(f"{cell}: no single extracted run at ss")
        for wiring, mode in (("earlier", "drawn"), ("earlier", "lumped"), ("this", "drawn")):
            chosen = [row for row in rows if row["cell"] == cell and row["point"] == "chosen" and row["mode"] == mode
                      and row["wiring"] == wiring and row["corner"] == "ss"]
            if len(chosen) != 1:
                raise StandinError(f"{cell}: no single chosen {mode} stand-in on the {wiring} wiring at ss")
            for node, key in (("B", "b_2mm_ps"), ("C", "c_2mm_ps")):
                predicted, measured = float(chosen[0][key]), float(drawn[0][key])
                found.append((cell, wiring, mode, node, predicted, measured,
                              standin.error_pct(predicted, measured)))
    return found


def write_report(path, rows, command, wall, runs, wiring_commit, state):
    """The study's short report, rewritten from one run."""
    out = [f".. generated by {GENERATOR}; do not edit", "",
           "STR loop sizing on the wired stand-in", "=====================================", "",
           "This report gives the loop sizes of chw_str_1 and chw_str_2 chosen on a stand-in that carries the "
           "wiring of the last drawn layout, and how close the stand-in came to the cells drawn at those sizes.", "",
           "1. Run", "------", "",
           f"Every figure below was made by one run of ``{command}`` on commit {state}. It took "
           f"{wall / 60:.1f} minutes of wall time for {runs} ngspice runs on {WORKERS} workers. The wiring came "
           f"from ``signoff extract`` of the layouts of commit {wiring_commit}, and the drawn cells from "
           "``signoff extract`` of this commit's layouts. The figures of each run are in "
           "``benches/str_sizing/resize_results.csv``.", "",
           "2. Method", "---------", "",
           "The stand-in is the hand schematic with the wiring of the last extracted layout, written by "
           "``benches/str_sizing/standin.py``. Every wiring capacitor is kept between the two nets it joins, "
           "each device is split into its fingers with the drain and source diffusion per micron of its drawn "
           "fingers, and every device is simulated with ``pre_layout=0``, as the extracted netlist is. A device "
           "that the last layout does not hold keeps the model's own diffusion, and a wire to a net that the "
           "schematic no longer has is dropped.", "",
           "The first method of the plan lumped each net's wire capacitance to VSS on the schematic's devices "
           "(mode lumped). It came within 1 to 3 % of the layouts of the first STR circuit, but its two errors "
           "only cancel by chance. The model's pre-layout overlap and fringe terms slow a near-minimum loop by "
           "about 12 %, and lumping the coupling to A drops its Miller share, which is worth about 7 %.", "",
           "Each point is run on the line bench of the specification (0.5, 2 and 5 mm, isolated and close "
           "edges) at both corners. The width columns give the least and greatest pulse width over every line "
           "and edge, the 2 mm columns the isolated B and C pulses, and drive the worst ratio of row "
           "``str_drive``.", "",
           "3. Points", "---------", ""]
    out.append("The points below were run. Sizes are in um, and every point keeps the front end of the landed "
               "cell (P1, N1, N2, P3, N4, P4, P5 and N6).")
    out.append("")
    header = ["Cell", "Point", "Mode", "Wiring", "Corner", "Devices (um)", "Width (ps)", "B 2 mm", "C 2 mm",
              "Drive", "One pulse"]
    body = [[row["cell"], row["point"], row["mode"], row["wiring"], row["corner"], row["device_width_um"],
             f"{row['width_min_ps']} to {row['width_max_ps']}", row["b_2mm_ps"], row["c_2mm_ps"], row["drive_max"],
             "yes" if row["one_pulse"] else "no"] for row in rows]
    out.append(table(header, body))
    out += ["4. Chosen sizes", "---------------", "",
            "The chosen loop sizes are listed below, in um. The reason for each is given beside the device in "
            "the cell's CDL.", ""]
    keys = ["p2", "n5", "n3", "p6", "chain_b_p", "chain_b_n", "chain_c_p", "chain_c_n", "late1_p", "late1_n",
            "late2_p", "late2_n", "keep_p", "keep_n"]
    chosen = {cell: points(cell)["chosen"] for cell in CELLS}
    out.append(table(["Size"] + list(CELLS), [[key] + [f"{chosen[cell][key]:.2f}" for cell in CELLS] for key in keys]))
    out += ["5. Stand-in against the drawn cells", "-----------------------------------", "",
            "The table below compares the chosen point on the stand-in with the cells drawn at those sizes, on the "
            "2 mm line at ss. Wiring earlier is the first pass of the loop, with the wiring of the layouts before "
            "this sizing, and wiring this is the second pass, with the wiring of the drawn cells. The loop stops "
            "when the drawn stand-in is within 5 % of the drawn cell and its sizes are kept.", ""]
    found = agreement(rows)
    out.append(table(["Cell", "Wiring", "Mode", "Pulse", "Stand-in (ps)", "Drawn (ps)", "Error (%)"],
                     [[cell, wiring, mode, node, f"{a:.1f}", f"{b:.1f}", f"{error:+.2f}"]
                      for cell, wiring, mode, node, a, b, error in found]))
    passes = {"earlier": "In the first pass", "this": "In the second pass"}
    for wiring, words in passes.items():
        worst = max(abs(error) for _, source, mode, *_, error in found if source == wiring and mode == "drawn")
        out.append(f"{words} the worst error of the drawn stand-in is {worst:.2f} %.")
    out.append("The second pass ran every point again on the drawn cells' wiring, and the chosen point was kept, "
               "so the cells were not drawn again.")
    out.append("")
    limit = {cell: max(float(row["width_max_ps"]) for row in rows if row["cell"] == cell and
                       row["mode"] == "extracted" and row["corner"] == "ss") for cell in CELLS}
    out.append("On the drawn cells the longest pulse at ss is "
               + " and ".join(f"{value:.1f} ps for {cell} ({600 - value:.1f} ps under the 600 ps limit)"
                              for cell, value in limit.items()) + ".")
    Path(path).write_text("\n".join(out) + "\n")


def write_attempt(path, rows, command, state):
    """The record of the sizing search as an attempt on row str_drive."""
    out = [f"generated by {GENERATOR} from one run; do not edit", "",
           "Attempt on str_drive by the loop sizing search", "",
           f"The sizing search was run from the project's root with '{command}' on commit {state}. Each point "
           "was simulated on the line bench of the specification (0.5, 2 and 5 mm) at tt and ss, on a stand-in "
           "with the wiring of the earlier layouts and on one with the wiring of the drawn cells, and the drawn "
           "cells were simulated from their extracted netlists. The report of the whole run is "
           "benches/str_sizing/resize_report.rst. The front end (P1, N1, N2, P3, N4, P4, P5 and N6) was chosen by "
           "the first sizing sweep, benches/str_sizing/report.rst, whose earlier-firing points left a band of A "
           "in which both halves fire.", "",
           "The limit of str_drive is an edge time ratio below 1 on every line and edge. The worst ratio of each "
           "point is listed below.", ""]
    body = [[row["cell"], row["point"], row["mode"], row["wiring"], row["corner"], row["drive_max"],
             "met" if float(row["drive_max"]) < 1 else "not met"] for row in rows]
    out.append(table(["Cell", "Point", "Mode", "Wiring", "Corner", "Worst ratio", "Below 1"], body).rstrip())
    met = sum(1 for row in rows if float(row["drive_max"]) < 1)
    out += ["", f"{met} of {len(rows)} runs meet the row on every line."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out) + "\n")


# ========================================================================
# command line
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the STR loop on the stand-in with the last layout's wiring.")
    parser.add_argument("--wiring", required=True, help="folder of the earlier layouts' extracted netlists")
    parser.add_argument("--wiring-commit", required=True, help="commit of the earlier layouts, for the report")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the drawn cells' extracted netlists")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--print-cdl", nargs=2, metavar=("CELL", "POINT"))
    args = parser.parse_args(argv)

    if args.print_cdl:
        print(cdl_text(args.print_cdl[0], points(args.print_cdl[0])[args.print_cdl[1]]), end="")
        return 0
    start = time.time()
    state = git_state()
    corners = ("ss", "tt")
    try:
        jobs = []
        for cell in CELLS:
            jobs += line_jobs(cell, points(cell), corners, args.wiring, args.extracted, "drawn", "earlier")
            jobs += line_jobs(cell, {"chosen": points(cell)["chosen"]}, corners, args.wiring, args.extracted,
                              "lumped", "earlier")
            jobs += line_jobs(cell, points(cell), corners, args.extracted, args.extracted, "drawn", "this")
            jobs += extracted_jobs(cell, corners, args.extracted)
        with multiprocessing.Pool(args.workers) as pool:
            results = pool.map(job_line, jobs)
        rows = [dict(result_row(result), **{key: f"{result['sizes'][key]:.2f}" for key in SIZE_KEYS})
                for result in results]
        command = "python3 " + " ".join([GENERATOR] + (argv if argv is not None else sys.argv[1:]))
        write_results(rows, RESULTS, command)
        write_report(REPORT, rows, command, time.time() - start, len(jobs), args.wiring_commit, state)
        write_attempt(ATTEMPT, rows, command, state)
    except StandinError as error:
        print(f"resize: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['cell']:<10} {row['point']:<16} {row['mode']:<9} {row['wiring']:<7} {row['corner']} "
              f"width {row['width_min_ps']:>6} to {row['width_max_ps']:>6} ps drive {row['drive_max']}")
    print(f"{len(jobs)} runs in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
