#!/usr/bin/env python3
# ========================================================================
# length_study.py: STR edge and delay gain against line length
# ========================================================================

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (HERE, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import kit_deck  # noqa: E402
import ladder  # noqa: E402
from find_device import FindError, find, instances, subckt_lines  # noqa: E402
from line_figures import (FigureError, arrival, column, crossings, edge_time,  # noqa: E402
                          input_edges, pulse_widths, read_waves, spans, windows)

GENERATOR = "benches/str/length_study.py"
COMMAND   = "python3 benches/str/length_study.py"
STUDY     = ROOT / "build" / "length_study"
EXTRACTED = ROOT / "build" / "extracted"
REPORT    = HERE / "length_report.rst"
ATTEMPTS  = HERE / "drive_attempts"

CELLS          = ("chw_str_1", "chw_str_2")
KIT_CELLS      = ("sg13g2_inv_4", "sg13g2_inv_1")
LENGTHS_MM     = (0.5, 1, 2, 3, 5)
SCALED_MM      = (0.5, 2)
FACTORS        = (2, 4)
WORKERS        = 3
RUN_LIMIT      = 24                       # runs the plan may hold
TIMEOUT_S      = 1800                     # one ngspice run, far above its need
STEP_PS        = 5
STOP_NS        = 14
DRIVE          = "PWL(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd})"
IMPEDANCE      = 50                       # ohm, delay line of the detector
SWITCH_SPREAD  = 0.01                     # V, tanh width of the detector's switch
DETECTOR_NETS  = ("ideal_copy", "ideal_rise_in", "ideal_rise_out", "ideal_fall_in",
                  "ideal_fall_out", "ideal_pgate", "ideal_ngate")
DEVICE_LABELS  = {"P3": ("pmos", "A", "VDD", ("b",)), "N6": ("nmos", "A", "VSS", ("c",))}
EDGE_FIELDS    = ("ratio_rise", "ratio_fall")
DELAY_FIELDS   = ("delay_rise_ps", "delay_fall_ps", "bare_rise_ps", "bare_fall_ps")
RUN_ERROR      = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                            r"no such vector|unable to open|undefined parameter|could not find a valid modelname")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: int


CORNERS = (Corner("tt", "mos_tt", 1.20, 25), Corner("ss", "mos_ss", 1.08, 125))


@dataclass
class Job:
    """One ngspice run: a circuit of one cell at one corner on several lines."""

    cell: str
    circuit: str                          # see circuit_name
    corner: Corner
    lengths: tuple
    factor: int = 1
    widths: dict = None                   # {length: (rise ps, fall ps)} of the detector

    @property
    def name(self):
        return f"{self.cell}_{self.circuit}_{self.corner.name}"

    @property
    def folder(self):
        return STUDY / self.name

    @property
    def ideal(self):
        """True when the ideal detector fires P3 and N6."""
        return self.circuit.startswith("detector")

    @property
    def gates(self):
        """Nets of the P3 gate (low pulse) and the N6 gate (high pulse)."""
        return ("ideal_pgate", "ideal_ngate") if self.ideal else ("b", "c")


def circuit_name(base, factor):
    """Circuit of the extracted cell or the detector variant with drivers times factor."""
    if base not in ("extracted", "detector"):
        raise StudyError(f"circuit {base!r} is neither extracted nor detector")
    if factor == 1:
        return base
    return f"drivers_x{factor}" if base == "extracted" else f"detector_drivers_x{factor}"


# ========================================================================
# shortest line
# ========================================================================

def row_number(row, field, index):
    if field not in row:
        raise StudyError(f"row {index} has no {field}")
    value = row[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"row {index}: {field} is not a finite number: {value!r}")
    return float(value)


def qualifies(figure, values):
    if figure == "edge":
        return values["ratio_rise"] < 1 and values["ratio_fall"] < 1
    with_cell = (values["delay_rise_ps"] + values["delay_fall_ps"]) / 2
    bare      = (values["bare_rise_ps"] + values["bare_fall_ps"]) / 2
    return with_cell < bare


def shortest_line(rows, figure):
    """Shortest length (mm) whose row speeds the edge or cuts the far-end delay, or None."""
    fields = {"edge": EDGE_FIELDS, "delay": DELAY_FIELDS}.get(figure)
    if fields is None:
        raise StudyError(f"figure {figure!r} is neither edge nor delay")
    if not rows:
        raise StudyError("no rows")

    checked = []
    for index, row in enumerate(rows):
        length = row_number(row, "length_mm", index)
        if not length > 0:
            raise StudyError(f"row {index}: length {length} mm is not positive")
        checked.append((length, {field: row_number(row, field, index) for field in fields}))
    lengths = [length for length, _ in checked]
    if len(set(lengths)) != len(lengths):
        raise StudyError("rows repeat a length")

    for length, values in sorted(checked, key=lambda pair: pair[0]):
        if qualifies(figure, values):
            return length
    return None


# ========================================================================
# circuits
# ========================================================================

def length_word(length_mm):
    return f"{length_mm:g}".replace(".", "p")


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise StudyError(f"netlist has no subcircuit {cell}")


def driver_devices(text, cell):
    """{label: Device} of P3 and N6, found by drain, source and gate."""
    found = instances(text, cell)
    return {label: find(found, label, *spec) for label, spec in DEVICE_LABELS.items()}


def rewrite(text, cell, name, change, params="", extra=()):
    """Subcircuit name: cell's body with change(words) applied to the P3 and N6 lines."""
    ports = subckt_ports(text, cell)
    for port in ("A", "VDD", "VSS"):
        if port.lower() not in (word.lower() for word in ports):
            raise StudyError(f"{cell} has no port {port}")
    drivers = driver_devices(text, cell)
    targets = {instance.name: label for label, device in drivers.items() for instance in device.instances}

    body = []
    for line in subckt_lines(text, cell):
        words = line.split()
        if words[0] in targets:
            words = change(targets[words[0]], words)
        body.append(" ".join(words))
    head = " ".join([".subckt", name, *ports] + ([params] if params else []))
    return "\n".join([head, *body, *extra, f".ends {name}"]) + "\n"


def high(net):
    """Smooth 0 to 1 step of a net through mid-rail."""
    return f"(0.5 + 0.5 * tanh((v({net}, VSS) - v(VDD, VSS) / 2) / {SWITCH_SPREAD}))"


def detector_lines():
    # The copy of A is doubled because the matched resistors at both ends of
    # each delay line halve it, so each line's far end is A delayed by its width.
    rise, fall = high("ideal_rise_out"), high("ideal_fall_out")
    return [
        "* ideal mid-rail detector",
        "Bideal_copy      ideal_copy      VSS V = 2 * v(A, VSS)",
        f"Rideal_rise_in   ideal_copy      ideal_rise_in  {IMPEDANCE}",
        f"Tideal_rise      ideal_rise_in   VSS ideal_rise_out VSS Z0={IMPEDANCE} TD={{rise_width}}",
        f"Rideal_rise_out  ideal_rise_out  VSS            {IMPEDANCE}",
        f"Rideal_fall_in   ideal_copy      ideal_fall_in  {IMPEDANCE}",
        f"Tideal_fall      ideal_fall_in   VSS ideal_fall_out VSS Z0={IMPEDANCE} TD={{fall_width}}",
        f"Rideal_fall_out  ideal_fall_out  VSS            {IMPEDANCE}",
        f"Bideal_pgate     ideal_pgate     VSS V = v(VDD, VSS) * (1 - {high('A')} * (1 - {rise}))",
        f"Bideal_ngate     ideal_ngate     VSS V = v(VDD, VSS) * (1 - {high('A')}) * {fall}",
    ]


def multiply(words, factor):
    """Device words with their multiplier m times factor."""
    kept  = [word for word in words if not word.lower().startswith("m=")]
    given = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
    return kept + [f"m={factor * (int(given[0]) if given else 1)}"]


def detector_subckt(text, cell, factor=1):
    """The cell with P3 and N6 gated by an ideal detector in place of B and C, times factor."""
    taken = {word.lower() for line in subckt_lines(text, cell) for word in re.split(r"[\s=(),]+", line)}
    clashes = [net for net in DETECTOR_NETS if net in taken]
    if clashes:
        raise StudyError(f"{cell} already has nets {', '.join(clashes)}")

    def cut(label, words):
        words = list(words)
        words[2] = "ideal_pgate" if label == "P3" else "ideal_ngate"
        return multiply(words, factor) if factor > 1 else words

    name = f"{cell}_{circuit_name('detector', factor)}"
    return rewrite(text, cell, name, cut, "rise_width=500p fall_width=500p", detector_lines())


def scaled_subckt(text, cell, factor):
    """The cell with every finger of P3 and N6 multiplied by factor (m)."""
    return rewrite(text, cell, f"{cell}_{circuit_name('extracted', factor)}",
                   lambda label, words: multiply(words, factor))


# ========================================================================
# deck
# ========================================================================

def header(corner):
    return kit_deck.header_lines(corner.name, corner.vdd, corner.temp)


def ladder_text(lengths):
    wire = ladder.read_wire()
    halves = sorted({round(length * 500) for length in lengths})
    return "".join(ladder.ladder(ladder.piece_name(half), half, wire) for half in halves)


def subckt_name(job):
    return job.cell if job.circuit == "extracted" else f"{job.cell}_{job.circuit}"


def deck_text(job):
    corner = job.corner
    lines = [f"* STR length study: {job.cell} {job.circuit} at {corner.name}, {corner.vdd:g} V, {corner.temp} C",
             *header(corner), '.include "cells.spice"', '.include "ladder.sp"', "",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VIN in  0 {DRIVE}"]
    vectors = ["v(in)"]
    for length in job.lengths:
        word, piece = length_word(length), ladder.piece_name(round(length * 500))
        call = subckt_name(job)
        if job.ideal:
            rise, fall = job.widths[length]
            call += f" rise_width={rise:.2f}p fall_width={fall:.2f}p"
        lines += ["", f"* ---- {length:g} mm ----",
                  f"xdrive_{word}    near_{word}      in           VDD VSS sg13g2_inv_4",
                  f"xwire_{word}a    near_{word}      mid_{word}      {piece}",
                  f"xwire_{word}b    mid_{word}       far_{word}      {piece}",
                  f"xreceive_{word}  out_{word}       far_{word}      VDD VSS sg13g2_inv_1",
                  f"xbdrive_{word}   bare_near_{word} in           VDD VSS sg13g2_inv_4",
                  f"xbwire_{word}a   bare_near_{word} bare_mid_{word} {piece}",
                  f"xbwire_{word}b   bare_mid_{word}  bare_far_{word} {piece}",
                  f"xbreceive_{word} bare_out_{word}  bare_far_{word} VDD VSS sg13g2_inv_1",
                  f"xstr_{word}      mid_{word}       VDD VSS {call}"]
        vectors += [f"v(mid_{word})", f"v(far_{word})", f"v(bare_mid_{word})", f"v(bare_far_{word})",
                    *(f"v(xstr_{word}.{gate})" for gate in job.gates)]

    listed = " ".join(vectors)
    lines += ["", f".tran {STEP_PS}p {STOP_NS}n", "", ".control", f"save {listed}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {listed}", ".endc", ".end", ""]
    return "\n".join(lines)


def cells_text(job, netlists):
    text = netlists[job.cell]
    if job.ideal:
        cell = detector_subckt(text, job.cell, job.factor)
    elif job.factor > 1:
        cell = scaled_subckt(text, job.cell, job.factor)
    else:
        cell = text
    return "".join(netlists[kit] for kit in KIT_CELLS) + "\n" + cell


# ========================================================================
# figures
# ========================================================================

def line_rows(waves, lengths, vdd, gates):
    """One row of figures for each line length, from one run's waveforms."""
    half  = vdd / 2
    times = column(waves, "time")
    edges = input_edges(times, column(waves, "v(in)"), half)
    if [rising for _, rising in edges] != [True, False]:
        raise StudyError("input does not give exactly one rising and then one falling edge on A")

    rows = []
    for length in lengths:
        word = length_word(length)
        mid, far = column(waves, f"v(mid_{word})"), column(waves, f"v(far_{word})")
        bare_mid, bare_far = column(waves, f"v(bare_mid_{word})"), column(waves, f"v(bare_far_{word})")
        row = {"length_mm": length}
        for start, stop, rising, _ in windows(edges, times[-1]):
            edge = "rise" if rising else "fall"
            row[f"ratio_{edge}"] = (edge_time(times, mid, start, stop, vdd, rising)
                                    / edge_time(times, bare_mid, start, stop, vdd, rising))
            row[f"delay_{edge}_ps"] = (arrival(times, far, start, stop, half, rising) - start) * 1e12
            row[f"bare_{edge}_ps"] = (arrival(times, bare_far, start, stop, half, rising) - start) * 1e12

            # the P3 gate pulses low on a rising edge, the N6 gate high on a falling one
            gate   = column(waves, f"v(xstr_{word}.{gates[0] if rising else gates[1]})")
            widths = pulse_widths(spans(times, gate, half, above=not rising), start, stop)
            if len(widths) != 1:
                raise StudyError(f"{length:g} mm {edge}: {len(widths)} driver pulses, not 1")
            row[f"width_{edge}_ps"] = widths[0] * 1e12
            row[f"lag_{edge}_ps"] = gate_lag(times, mid, gate, start, stop, vdd, rising) * 1e12
        rows.append(row)
    return rows


def gate_lag(times, line, gate, start, stop, vdd, rising):
    """A at the cell leaving 20 % of its swing to the driver gate at mid-rail, as edge_time picks the start."""
    near, far = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    ends   = [time for time in crossings(times, line, far, rising) if start <= time < stop]
    begins = [time for time in crossings(times, line, near, rising) if ends and start <= time <= ends[0]]
    fired  = [time for time in crossings(times, gate, vdd / 2, not rising) if start <= time < stop]
    if not begins or not fired:
        raise StudyError(f"edge from {start * 1e9:.3f} ns has no start on A or no driver gate crossing")
    return fired[0] - begins[-1]


def run_rows(path, lengths, vdd, gates):
    try:
        return line_rows(read_waves(path), lengths, vdd, gates)
    except FigureError as error:
        raise StudyError(str(error)) from None


def speedup(row, edge):
    bare = row[f"bare_{edge}_ps"]
    return 100 * (bare - row[f"delay_{edge}_ps"]) / bare


# ========================================================================
# runs
# ========================================================================

def read_netlists():
    netlists = {}
    for cell in (*CELLS, *KIT_CELLS):
        path = EXTRACTED / f"{cell}.spice"
        try:
            netlists[cell] = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise StudyError(f"{path}: cannot read ({error}); run "
                             f"signoff extract signoff/central.toml {cell}") from None
    return netlists


def run_job(job, netlists, init_folder):
    """Write, simulate and measure one job; its rows."""
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    (job.folder / "cells.spice").write_text(cells_text(job, netlists))
    (job.folder / "ladder.sp").write_text(ladder_text(job.lengths))
    (job.folder / "run.sp").write_text(deck_text(job))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init_folder))
    with open(job.folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=job.folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=environment, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{job.name}: ngspice ran past {TIMEOUT_S} s") from None
    messages = RUN_ERROR.findall((job.folder / "run.log").read_text(errors="replace"))
    if done.returncode != 0 or messages:
        raise StudyError(f"{job.name}: ngspice failed (exit {done.returncode}); see {job.folder / 'run.log'}")
    return run_rows(job.folder / "waves.txt", job.lengths, job.corner.vdd, job.gates)


def plan():
    """Jobs that need no other run's result, real cells first."""
    jobs = [Job(cell, "extracted", corner, LENGTHS_MM) for cell in CELLS for corner in CORNERS]
    jobs += [Job(cell, circuit_name("extracted", factor), corner, SCALED_MM, factor)
             for factor in FACTORS for cell in CELLS for corner in CORNERS]
    return jobs


def detector_jobs(cell, corner, widths):
    """Detector runs that take their pulse widths from the extracted cell's run."""
    jobs = [Job(cell, "detector", corner, LENGTHS_MM, widths=widths)]
    jobs += [Job(cell, circuit_name("detector", factor), corner, SCALED_MM, factor, widths) for factor in FACTORS]
    return jobs


def run_study():
    """{(cell, circuit, corner name): rows} of every run, and the run count."""
    netlists = read_netlists()
    STUDY.mkdir(parents=True, exist_ok=True)
    init_folder = STUDY / "spice"
    init_folder.mkdir(exist_ok=True)
    (init_folder / ".spiceinit").write_text(kit_deck.spice_init())

    jobs = plan()
    planned = len(jobs) + sum(len(detector_jobs(job.cell, job.corner, {}))
                              for job in jobs if job.circuit == "extracted")
    if planned > RUN_LIMIT:
        raise StudyError(f"plan holds {planned} runs, more than {RUN_LIMIT}")

    results, count = {}, 0
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = [(job, pool.submit(run_job, job, netlists, init_folder)) for job in jobs]
        detectors = []
        for job, future in futures:
            results[(job.cell, job.circuit, job.corner.name)] = future.result()
            count += 1
            if job.circuit == "extracted":
                widths = {row["length_mm"]: (row["width_rise_ps"], row["width_fall_ps"])
                          for row in results[(job.cell, job.circuit, job.corner.name)]}
                detectors += [(detector, pool.submit(run_job, detector, netlists, init_folder))
                              for detector in detector_jobs(job.cell, job.corner, widths)]
        for job, future in detectors:
            results[(job.cell, job.circuit, job.corner.name)] = future.result()
            count += 1
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    if count != planned:
        raise StudyError(f"{count} runs finished, {planned} planned")
    return results, count, netlists


# ========================================================================
# report
# ========================================================================

def provenance():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise StudyError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout

    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    return {"commit": git("rev-parse", "HEAD").strip(), "changed": len(changed),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def tree_words(run):
    if run["changed"]:
        return f"a dirty tree ({run['changed']} paths changed or untracked)"
    return "a clean tree"


def table(names, rows):
    """An RST simple table with aligned columns."""
    widths = [max(len(str(cell)) for cell in column_cells) for column_cells in zip(names, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(name.ljust(width) for name, width in zip(names, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(line.rstrip() for line in lines + [rule])


def result_table(rows):
    names = ["Line (mm)", "Ratio rise", "Ratio fall", "Delay rise (ps)", "Bare rise (ps)",
             "Delay fall (ps)", "Bare fall (ps)", "Speedup rise (%)", "Speedup fall (%)",
             "Lag rise (ps)", "Lag fall (ps)", "Width rise (ps)", "Width fall (ps)"]
    body = [[f"{row['length_mm']:g}", f"{row['ratio_rise']:.3f}", f"{row['ratio_fall']:.3f}",
             f"{row['delay_rise_ps']:.1f}", f"{row['bare_rise_ps']:.1f}",
             f"{row['delay_fall_ps']:.1f}", f"{row['bare_fall_ps']:.1f}",
             f"{speedup(row, 'rise'):.1f}", f"{speedup(row, 'fall'):.1f}",
             f"{row['lag_rise_ps']:.0f}", f"{row['lag_fall_ps']:.0f}",
             f"{row['width_rise_ps']:.0f}", f"{row['width_fall_ps']:.0f}"] for row in rows]
    return table(names, body)


def shortest_words(rows, figure):
    length = shortest_line(rows, figure)
    return "none of the lengths studied" if length is None else f"{length:g} mm"


def digest(text):
    return hashlib.sha256(text.encode("utf-8")).hexdigest()[:12]


def heading(text, mark):
    return [text, mark * len(text), ""]


def report_text(results, run, count, seconds, netlists):
    wire  = ladder.read_wire()
    lines = [f".. generated by {GENERATOR} from one run; do not edit", ""]
    lines += heading("STR line length study", "=")

    # ---- run ----
    lines += heading("1. Run", "-")
    lines += ["The study was run from the project's root with the command below.", "", "::", "",
              f"    {COMMAND}", "",
              f"It ran at commit ``{run['commit']}`` with {tree_words(run)} on {run['date']}. "
              f"It made {count} ngspice runs, at most {WORKERS} at a time, in {seconds:.0f} s. "
              "The netlists it simulated are listed below with the first 12 digits of their SHA-256.", ""]
    lines += [table(["Netlist", "SHA-256"],
                    [[f"build/extracted/{cell}.spice", digest(netlists[cell])] for cell in (*CELLS, *KIT_CELLS)]), ""]

    # ---- method ----
    lines += heading("2. Method", "-")
    lines += [
        "Each STR is placed at mid-line on a Metal3 line that sg13g2_inv_4 drives and sg13g2_inv_1 receives. "
        "A bare copy of the line is driven from the same input in the same run. "
        f"The lines are {', '.join(f'{length:g}' for length in LENGTHS_MM[:-1])} and {LENGTHS_MM[-1]:g} mm long. "
        f"Each half is a pi ladder of at least {ladder.SEGMENTS_PER_MM} segments per mm written by "
        f"benches/ladder.py from the template header ({wire['r_per_um'] * 1000:.1f} ohm/mm and "
        f"{wire['c_per_um'] * 1e18:.1f} fF/mm to ground). "
        "The STR cells and the kit cells are the Magic extractions that "
        "``signoff extract signoff/central.toml`` writes to build/extracted, the same netlists that the "
        "str_line bench simulates. "
        "The input gives one rising edge on A at 1 ns and one falling edge at 7 ns, and the transient runs to "
        f"{STOP_NS} ns with a {STEP_PS} ps step. "
        "Every run has its own folder under build/length_study with its deck, netlists, log and waveforms.", "",
        "The corners below use the model sections, seed and ngspice start-up file that signoff writes for "
        "this kit.", ""]
    lines += [table(["Corner", "MOS section", "VDD (V)", "Temperature (C)"],
                    [[corner.name, corner.section, f"{corner.vdd:.2f}", str(corner.temp)] for corner in CORNERS]), ""]
    lines += ["The figures are defined below. The ratio and the speedup are those of the str_line bench.", ""]
    lines += [table(["Figure", "Definition"], [
        ["Ratio", "20 to 80 % edge time of A at the cell divided by that of the bare line at mid-line (str_drive)"],
        ["Delay", "input edge at VDD/2 to the far end of the line at VDD/2"],
        ["Speedup", "bare delay less delay with the cell, in % of the bare delay (speedup_pct)"],
        ["Lag", "A at the cell leaving 20 % of its swing (the start of the edge time) to the driver gate at VDD/2"],
        ["Width", "P3 gate low after a rising edge and N6 gate high after a falling one, 50 % to 50 %"],
    ]), ""]
    lines += [
        "The detector variant keeps every device and wire capacitance of the extracted cell, so A carries the "
        "real load. The gate of P3 is moved off B and the gate of N6 off C onto nets driven by ideal sources. "
        "The P3 gate falls as A rises through VDD/2 and rises again after the B pulse width that the extracted "
        "cell gave on the same line at the same corner. The N6 gate mirrors it with the C pulse width. "
        f"The delayed copy of A comes from a lossless {IMPEDANCE} ohm transmission line matched at both ends "
        "whose delay is the pulse width. "
        f"Each source switches over a tanh of {SWITCH_SPREAD * 1000:.0f} mV on A, so the gate moves within a few "
        "ps of A passing mid-rail.", "",
        "The scaled variant is the extracted cell with m = 2 or m = 4 added to every finger of P3 and N6, which "
        "multiplies their width, junction areas and perimeters. Its wire capacitance is left as extracted. "
        f"It runs on the {' and '.join(f'{length:g}' for length in SCALED_MM)} mm lines.", "",
        "The detector variant with scaled drivers adds the same m = 2 or m = 4 to P3 and N6 of the detector "
        "variant. Their gates stay on the ideal nets with the pulse widths of the extracted cell, so only the "
        "driver size differs from the detector variant. It runs on the same lines as the scaled variant.", ""]

    # ---- results ----
    lines += heading("3. Results", "-")
    section = 0
    for cell in CELLS:
        for corner in CORNERS:
            section += 1
            lines += heading(f"3.{section} {cell} at {corner.name}", "~")
            lines += [f"The extracted {cell} at {corner.name} gave the figures below.", "",
                      result_table(results[(cell, "extracted", corner.name)]), "",
                      f"The detector variant of {cell} at {corner.name} gave the figures below. Its lag and "
                      "pulse width are those of the ideal gates.", "",
                      result_table(results[(cell, "detector", corner.name)]), ""]
    section += 1
    lines += heading(f"3.{section} Scaled drivers", "~")
    lines += ["The extracted cells and their scaled drivers gave the edge time ratios, lags and widths below. "
              "The 1x rows are the extracted cells themselves.", ""]
    lines += [scaled_table(results, "extracted"), ""]
    section += 1
    lines += heading(f"3.{section} Detector with scaled drivers", "~")
    lines += ["The detector variants and their scaled drivers gave the edge time ratios, lags and widths below. "
              "The 1x rows are the detector variants themselves, and the lag and width are those of the ideal "
              "gates.", ""]
    lines += [scaled_table(results, "detector"), ""]

    # ---- shortest useful line ----
    lines += heading("4. Shortest useful line", "-")
    lines += [
        "A line length speeds the edge when the ratio is below 1 on both edges. It cuts the far-end delay when "
        "the mean of the rise and fall delays with the cell is below that of the bare line. "
        "The shortest such lines of each cell and corner are listed below.", ""]
    body = []
    for cell in CELLS:
        for corner in CORNERS:
            for circuit in ("extracted", "detector"):
                rows = results[(cell, circuit, corner.name)]
                body.append([cell, corner.name, circuit, shortest_words(rows, "edge"), shortest_words(rows, "delay")])
    lines += [table(["Cell", "Corner", "Circuit", "Edge sped", "Far-end delay cut"], body), ""]
    shortest = min(SCALED_MM)
    lines += [f"The scaled drivers ran on the {' and '.join(f'{length:g}' for length in SCALED_MM)} mm lines "
              "only, so they are left out of the table above. " +
              " ".join(drive_sentence(results, cell, base, shortest)
                       for base in ("extracted", "detector") for cell in CELLS), ""]
    return "\n".join(lines)


def row_at(results, cell, circuit, corner, length):
    return next(row for row in results[(cell, circuit, corner)] if row["length_mm"] == length)


def under(row):
    return row["ratio_rise"] < 1 and row["ratio_fall"] < 1


def series(words, last="and"):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} {last} {words[-1]}"


def factor_words(met):
    """Which driver factors bring both ratios under 1, as words."""
    passed = [f"{factor}x" for factor in FACTORS if factor in met]
    failed = [f"{factor}x" for factor in FACTORS if factor not in met]
    if not failed:
        return f"with {series(passed)} drivers"
    if not passed:
        return f"with neither {' nor '.join(failed)} drivers"
    return f"with {series(passed)} but not {series(failed, 'or')} drivers"


def drive_sentence(results, cell, base, length):
    """Whether scaled drivers bring both ratios of cell under 1 on one line, at each corner."""
    clauses = {}
    for corner in CORNERS:
        met = [factor for factor in FACTORS
               if under(row_at(results, cell, circuit_name(base, factor), corner.name, length))]
        clauses.setdefault(factor_words(met), []).append(corner.name)
    said = series(f"{words} at {series(corners)}" for words, corners in clauses.items())
    if base == "extracted":
        return f"On the {length:g} mm line the extracted {cell} comes under 1 on both edges {said}."
    return f"With the lag-free detector on the {length:g} mm line, {cell} comes under 1 on both edges {said}."


def scaled_table(results, base):
    body = []
    for cell in CELLS:
        for corner in CORNERS:
            for length in SCALED_MM:
                for factor in (1, *FACTORS):
                    row = row_at(results, cell, circuit_name(base, factor), corner.name, length)
                    body.append([cell, corner.name, f"{length:g}", f"{factor}x",
                                 f"{row['ratio_rise']:.3f}", f"{row['ratio_fall']:.3f}",
                                 f"{row['lag_rise_ps']:.0f}", f"{row['lag_fall_ps']:.0f}",
                                 f"{row['width_rise_ps']:.0f}", f"{row['width_fall_ps']:.0f}"])
    return table(["Cell", "Corner", "Line (mm)", "Drivers", "Ratio rise", "Ratio fall", "Lag rise (ps)",
                  "Lag fall (ps)", "Width rise (ps)", "Width fall (ps)"], body)


# ========================================================================
# attempt records
# ========================================================================

def edges_under(row):
    rise, fall = row["ratio_rise"] < 1, row["ratio_fall"] < 1
    return {(True, True): "both", (True, False): "rise", (False, True): "fall"}.get((rise, fall), "neither")


def ratio_table(results, circuits, lengths):
    body = []
    for cell in CELLS:
        for corner in CORNERS:
            for circuit, label, _ in circuits:
                for length in lengths:
                    row = row_at(results, cell, circuit, corner.name, length)
                    body.append([cell, corner.name, label, f"{length:g} mm",
                                 f"{row['ratio_rise']:.3f}", f"{row['ratio_fall']:.3f}",
                                 edges_under(row), "met" if under(row) else "not met"])
    names = ["Cell", "Corner", "Circuit", "Line", "Rise", "Fall", "Edges under 1", "str_drive"]
    return table(names, body).replace("=", "-")


def met_sentence(results, circuit, description, lengths):
    """How many cell, corner and line cases of one circuit meet str_drive."""
    cases  = [(cell, corner.name, length) for cell in CELLS for corner in CORNERS for length in lengths]
    met    = [case for case in cases if under(row_at(results, case[0], circuit, case[1], case[2]))]
    missed = [case for case in cases if case not in met]

    def named(chosen):
        return series(f"{cell} at {corner} on {length:g} mm" for cell, corner, length in chosen)

    if not met:
        return f"The {description} meets the limit in none of the {len(cases)} cases."
    if not missed:
        return f"The {description} meets the limit in all {len(cases)} cases."
    if len(met) <= len(missed):
        return f"The {description} meets the limit in {len(met)} of {len(cases)} cases ({named(met)})."
    return f"The {description} meets the limit in {len(met)} of {len(cases)} cases, all but {named(missed)}."


def record_text(title, what, results, circuits, run):
    return "\n".join([
        f"generated by {GENERATOR} from one run; do not edit",
        "",
        title,
        "",
        what,
        "",
        f"It was run from the project's root with '{COMMAND}' at commit {run['commit']} with "
        f"{tree_words(run)} on {run['date']}. The report of the whole run is benches/str/length_report.rst.",
        "",
        "The limit of str_drive is an edge time ratio below 1 on both edges. The measured ratios are listed below.",
        "",
        ratio_table(results, circuits, SCALED_MM),
        "",
        " ".join(met_sentence(results, circuit, description, SCALED_MM) for circuit, _, description in circuits),
        ""])


def detector_record(results, run):
    what = ("The extracted STR was simulated with the gates of P3 and N6 cut off B and C and driven by an ideal "
            "detector with no lag. It turns the driver on exactly when A crosses VDD/2 and holds it on for the "
            "pulse width that the extracted cell gave on the same line and corner. Every other device and the "
            "wire capacitance stay as extracted, so A carries the real load. The line is driven by sg13g2_inv_4 "
            "and received by sg13g2_inv_1 at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).")
    title = "Attempt on str_drive with a behavioural mid-rail detector"
    return record_text(title, what, results, (("detector", "detector", "lag-free detector"),), run)


def scaled_record(results, run):
    what = ("The extracted STR was simulated with m = 2 and m = 4 added to every finger of P3 and N6, which "
            "multiplies their width, junction areas and perimeters. The detectors, the loop and the wire "
            "capacitance stay as extracted. The same drivers were then placed behind the lag-free detector of "
            "benches/str/drive_attempts/behavioural_detector.txt, whose P3 and N6 gates are driven by ideal "
            "sources that switch as A crosses VDD/2 and hold for the extracted cell's pulse width. The line is "
            "driven by sg13g2_inv_4 and received by sg13g2_inv_1 at tt (1.20 V, 25 C) and ss (1.08 V, 125 C). "
            "The rows marked 1x are the extracted cell and the detector variant with their own drivers.")
    circuits = []
    for base, label, noun in (("extracted", "cell", "extracted cell"), ("detector", "detector", "lag-free detector")):
        circuits += [(circuit_name(base, factor), f"{label} {factor}x",
                      noun if factor == 1 else f"{noun} with {factor}x drivers") for factor in (1, *FACTORS)]
    title = "Attempt on str_drive with two and four times the drivers"
    return record_text(title, what, results, circuits, run)


# ========================================================================
# command line
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the STR line length and write the length report.")
    parser.parse_args(argv)

    try:
        run = provenance()
        begin = time.monotonic()
        results, count, netlists = run_study()
        seconds = time.monotonic() - begin
        REPORT.write_text(report_text(results, run, count, seconds, netlists))
        ATTEMPTS.mkdir(exist_ok=True)
        (ATTEMPTS / "behavioural_detector.txt").write_text(detector_record(results, run))
        (ATTEMPTS / "scaled_drivers.txt").write_text(scaled_record(results, run))
    except (StudyError, FindError, ladder.LadderError) as error:
        print(f"length_study: {error}", file=sys.stderr)
        return 1
    print(f"wrote {REPORT.relative_to(ROOT)} and {ATTEMPTS.relative_to(ROOT)}/ from {count} runs in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
