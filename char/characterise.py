#!/usr/bin/env python3
# ========================================================================
# characterise.py: ngspice tables of the combinational chw cells
# ========================================================================

import argparse
import json
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import cells, corners, kit, spice, waveform  # noqa: E402

NETLISTS  = ROOT / "build" / "extracted"
LEF       = ROOT / "lef"
KIT_LEF   = corners.PDK / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
RUNS      = ROOT / "build" / "char"
RESULTS   = RUNS / "results"
TIMING    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLES    = TIMING + ("rise_power", "fall_power")


class CharError(Exception):
    pass


# ========================================================================
# inputs
# ========================================================================

def area_um2(lef, cell):
    """Width times height of the macro's SIZE."""
    try:
        text = Path(lef).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{cell}: cannot read {lef} ({error})") from None
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    size = macro and re.findall(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1))
    if not size or len(size) != 1:
        raise CharError(f"{cell}: {lef} has no single SIZE in MACRO {cell}")
    width, height = map(float, size[0])
    return round(width * height, 6)


def estimates(library, twin, slew):
    """[(delay, transition) ns] of the kit twin at one slew row and each load."""
    tables = {name: library.table(twin, name) for name in TIMING}
    return [(max(tables["cell_rise"][slew][load], tables["cell_fall"][slew][load]),
             max(tables["rise_transition"][slew][load], tables["fall_transition"][slew][load]))
            for load in range(kit.POINTS)]


def plan(cell_names, corner_names, netlists, shape):
    """Jobs, slowest first, and the facts of each (cell, corner)."""
    jobs, facts, libraries = [], {}, {}
    for corner in corner_names:
        try:
            libraries[corner] = kit.open_corner(corner)
            spice.check_thresholds(libraries[corner].header)
        except (kit.LibertyError, spice.SpiceError) as error:
            raise CharError(f"corner {corner}: {error}") from None
    for cell in cell_names:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharError(f"{cell}: the netlist {netlist} is missing "
                            f"(signoff extract signoff/central.toml {cell})")
        try:
            spice.ports(netlist, cell)
        except spice.SpiceError as error:
            raise CharError(f"{cell}: {error}") from None
        area = area_um2(KIT_LEF if cell in cells.REFERENCE else LEF / f"{cell}.lef", cell)
        twin = cells.TIMED[cell]["kit"]
        for corner in corner_names:
            library = libraries[corner]
            try:
                loads = library.loads(twin)
                rows = [estimates(library, twin, slew) for slew in range(kit.POINTS)]
            except kit.LibertyError as error:
                raise CharError(f"{cell} {corner}: {error}") from None
            facts[cell, corner] = {"slews": library.slews, "loads": loads, "area": area}

            # one run per slew with its seven loads, and one for leakage
            base = {"cell": cell, "corner": corner, "netlist": str(netlist), "shape": shape}
            jobs.append(dict(base, kind="leakage", cost=0))
            for slew in range(kit.POINTS):
                cost = sum(spice.window_ns(library.slews[slew], row, shape) for row in rows[slew])
                jobs.append(dict(base, kind="timing", slew_index=slew, slew=library.slews[slew], loads=loads,
                                 estimates=rows[slew], cost=cost))
    jobs.sort(key=lambda job: -job["cost"])
    return jobs, facts


# ========================================================================
# runs
# ========================================================================

_folder = None


def start_worker(queue):
    global _folder
    _folder = RUNS / f"w{queue.get()}"
    _folder.mkdir(parents=True, exist_ok=True)
    (_folder / ".spiceinit").write_text(spice.SPICEINIT, encoding="utf-8")


def run_leakage(job):
    cell, corner = job["cell"], job["corner"]
    try:
        log = spice.simulate(spice.leakage_deck(cell, corner, job["netlist"]), _folder)
        figures = spice.read_figures(log, ["low", "high"], spice.LEAKAGE_NAMES)
        return dict(job, leakage=spice.leakage_states(cell, corner, figures))
    except spice.SpiceError as error:
        raise CharError(f"{cell} {corner} leakage: {error}") from None


def run_timing(job):
    cell, corner, slew = job["cell"], job["corner"], job["slew"]
    where = f"{cell} {corner} slew {slew:g} ns"
    blocks = [spice.block_name(load) for load in job["loads"]]
    try:
        deck = spice.timing_deck(cell, corner, job["netlist"], slew, job["loads"], job["estimates"], job["shape"])
        figures = spice.read_figures(spice.simulate(deck, _folder), blocks, spice.figure_names(cell))
    except spice.SpiceError as error:
        raise CharError(f"{where}: {error}") from None

    points = []
    for block, load, estimate in zip(blocks, job["loads"], job["estimates"]):
        try:
            points.append(spice.timing_point(cell, corner, figures[block], slew, load, estimate, job["shape"]))
        except spice.SpiceError as error:
            raise CharError(f"{where} load {load:g} pF: {error}") from None
    return dict(job, points=points)


def run_job(job):
    return run_leakage(job) if job["kind"] == "leakage" else run_timing(job)


def run_all(jobs, workers):
    queue = multiprocessing.Queue()
    for worker in range(workers):
        queue.put(worker)
    pool = multiprocessing.Pool(workers, initializer=start_worker, initargs=(queue,))
    try:
        done = list(pool.imap_unordered(run_job, jobs))
    except BaseException:
        pool.terminate()
        pool.join()
        raise
    pool.close()
    pool.join()
    return done


# ========================================================================
# results
# ========================================================================

def mean(values):
    return sum(values) / len(values)


def assemble(cell, corner, facts, done):
    """The JSON record of one cell at one corner (schema in char/liberty.py)."""
    spec, conditions = cells.TIMED[cell], corners.CORNERS[corner]
    mine = [job for job in done if (job["cell"], job["corner"]) == (cell, corner)]
    rows = {job["slew_index"]: job["points"] for job in mine if job["kind"] == "timing"}
    leakage = [job["leakage"] for job in mine if job["kind"] == "leakage"]
    if sorted(rows) != list(range(kit.POINTS)) or len(leakage) != 1:
        raise CharError(f"{cell} {corner}: results are incomplete")
    tables = {name: [[rows[slew][load][name] for load in range(kit.POINTS)] for slew in range(kit.POINTS)]
              for name in TABLES}
    pin = {"direction": "input"}
    for edge in ("rise", "fall"):
        values = [point[f"{edge}_capacitance"] for row in rows.values() for point in row]
        pin[f"{edge}_capacitance"] = mean(values)
        pin[f"{edge}_capacitance_range"] = [min(values), max(values)]
    pin["capacitance"] = mean([pin["rise_capacitance"], pin["fall_capacitance"]])
    states = leakage[0]
    return {
        "cell":               cell,
        "corner":             corner,
        "kind":               "combinational",
        "vdd":                conditions["vdd"],
        "temp":               conditions["temp"],
        "kit_cell":           spec["kit"],
        "area_um2":           facts["area"],
        "pins": {
            spec["input"]:  pin,
            spec["output"]: {"direction": "output", "function": spec["function"],
                             "max_capacitance": facts["loads"][-1]},
        },
        "arc": dict({"pin": spec["output"], "related_pin": spec["input"], "timing_sense": spec["sense"],
                     "index_1": facts["slews"], "index_2": facts["loads"]}, **tables),
        "leakage":            states,
        "cell_leakage_power": mean([state["value"] for state in states]),
    }


def json_text(record):
    """Indented JSON with each list of numbers on one line."""
    text = json.dumps(record, indent=1)
    return re.sub(r"\[([^\[\]{}]*)\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the combinational chw cells in ngspice.")
    parser.add_argument("--cells", nargs="+", default=list(cells.COMBINATIONAL), choices=list(cells.TIMED))
    parser.add_argument("--corners", nargs="+", default=list(corners.CORNERS), choices=list(corners.CORNERS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at a time (default: the cores this process may use)")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default=str(RESULTS), help="folder of CORNER/CELL.json")
    parser.add_argument("--config", default=str(waveform.CONFIG), help="sign-off configuration with the input waveform")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    args.cells, args.corners = list(dict.fromkeys(args.cells)), list(dict.fromkeys(args.corners))

    start = time.monotonic()
    try:
        shape = waveform.read(args.config)
        jobs, facts = plan(args.cells, args.corners, args.netlists, shape)
        done = run_all(jobs, min(args.jobs, len(jobs)))
        records = [assemble(cell, corner, facts[cell, corner], done) for cell, corner in facts]
    except (CharError, waveform.WaveformError) as error:
        print(f"characterise: FAILED: {error}", file=sys.stderr)
        return 1

    for record in records:
        path = Path(args.out) / record["corner"] / f"{record['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json_text(record), encoding="utf-8")
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    print(f"characterised {len(records)} cell corners in {len(jobs)} ngspice runs on {min(args.jobs, len(jobs))} "
          f"workers in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
