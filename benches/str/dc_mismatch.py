#!/usr/bin/env python3
# ========================================================================
# dc_mismatch.py: STR DC hold with the kit's mismatch models
# ========================================================================
#
# Row str_dc_hold_mismatch. The noise bench of str_dc_hold (sg13g2_inv_4 holds A
# through 0.5 mm of the Metal3 ladder, a steady current flows into or out of A),
# with the kit's mismatch sections of the corner's process and fixed seeds.
#
# Threshold run, one ngspice run for each cell and sample:
#   - the B gate threshold (D forced high) and the C gate threshold (D forced low),
#     A forced and swept, B or C at VDD/2; their difference is the sample's margin;
#   - the trip current of each held state: D forced, the current swept, B or C at VDD/2.
# Hold runs, one ngspice run for each held state of the LEAST samples of each cell
# with the smallest margin: D free and started in the state that matches A, each
# steady current of STEPS_UA about the trip current is held HOLD_NS, and the D edges
# of each are counted. Each hold run first measures its trip current again; it must
# be the threshold run's, or the run did not hold the same sample.

import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import command_bench
from command_bench import BenchError
from noise_figures import FigureError, count_edges, read_blocks, column

ROOT = Path(__file__).resolve().parents[2]

SAMPLES  = 40
LEAST    = 3
# steady currents about the trip current, in uA: 0.5 uA apart up to +6 uA, where every
# oscillating sample of the first runs lay, then 1 uA apart up to +20 uA
STEPS_UA = tuple([-5 + 0.5 * i for i in range(23)] + list(range(7, 21)))
HOLD_NS  = 41.0          # the current reaches its level at 0.2 ns
TRIP_TOLERANCE = 1e-9    # A, between the two measures of one sample's trip current
MOS_LIB  = "cornerMOSlv.lib"

FIGURE_LINE = re.compile(r"^(THRESHOLD|TRIP) (.*)$", re.M)


# ========================================================================
# models
# ========================================================================

def lib_sections(path):
    """Section names of a model library, in lower case."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read model library ({error})") from None
    return {match.lower() for match in re.findall(r"(?im)^\s*\.lib\s+(\w+)\s*$", text)}


def mismatch_header(header_text, seed):
    """The corner's header with each model section that has a mismatch twin switched to it, and the seed set."""
    lines, switched, seeded = [], [], False
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            path, section = words[1], words[2]
            if section.lower().endswith("_mismatch"):
                raise BenchError(f"the corner's header already holds mismatch section {section}")
            if f"{section.lower()}_mismatch" in lib_sections(path):
                line = f".lib {path} {section}_mismatch"
                switched.append(Path(path).name)
        elif words[:1] == [".option"] and any(word.startswith("seed=") for word in words[1:]):
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
            seeded = True
        lines.append(line)
    if MOS_LIB not in switched:
        raise BenchError(f"the corner's header has no {MOS_LIB} section with a mismatch twin")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# ========================================================================
# decks
# ========================================================================

def deck_text(cell, header, netlist, vdd, control, dstart=0.0):
    """One sample's bench; the circuit is the same in every run of the sample, so its mismatch is too."""
    return "\n".join([
        f"* STR DC hold with mismatch: {cell}",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/benches/lib/metal3_ladder.sp"', "",
        "VDD    VDD    0 {vdd}", "VSS    VSS    0 0", "VIN    in     0 0",
        "XDRIVE line   in VDD VSS sg13g2_inv_4", "XWIRE  line   a  m3_0p5mm",
        f"XDUT   a VDD VSS {cell}", "",
        "* injection, 1 mA per volt of level, on from 0.1 ns",
        "VLEVEL level  0 0", "VGATE  gate   0 PULSE(0 1 0.1n 0.1n 0.1n 1u 2u)",
        "BSHAPE shape  0 V = v(level) * v(gate)", "GINJ   0 a shape 0 1m", "",
        "* D and A forced through 1 ohm, or left free through 1 Tohm",
        "VDF    dforce 0 0", "RDF    dforce xdut.d 1e12",
        "VAF    aforce 0 0", "RAF    aforce a 1e12", "",
        f".ic v(xdut.d)={dstart:g}",
        ".option noinit trtol=1", "",
        ".control", *control, ".endc", ".end", ""]).replace("{vdd}", f"{vdd:g}")


def threshold_control(vdd):
    half = vdd / 2
    return [
        "* gate thresholds: A and D forced",
        "alter RAF r = 1", "alter RDF r = 1",
        f"alter VDF dc = {vdd:g}", f"dc VAF 0 {vdd:g} 0.0005",
        f"meas dc vth_b find v(a) when v(xdut.b)={half:g}",
        "set vth_b = \"$&vth_b\"",
        "alter VDF dc = 0", f"dc VAF 0 {vdd:g} 0.0005",
        f"meas dc vth_c find v(a) when v(xdut.c)={half:g}",
        "set vth_c = \"$&vth_c\"",
        "echo THRESHOLD $vth_b $&vth_c",
        "destroy all",
        "* trip currents: D forced, A held by the driver",
        "alter RAF r = 1e12", "alter VGATE dc = 1",
        f"alter VIN dc = {vdd:g}", f"alter VDF dc = {vdd:g}", "dc VLEVEL 0 1 0.001",
        f"meas dc trip_0 when v(xdut.b)={half:g}",
        "set trip_0 = \"$&trip_0\"",
        "alter VIN dc = 0", "alter VDF dc = 0", "dc VLEVEL 0 -1 -0.001",
        f"meas dc trip_1 when v(xdut.c)={half:g}",
        "echo TRIP $trip_0 $&trip_1"]


def hold_control(vdd, held):
    """Trip current again, then each steady step with D free; held 0 holds A low and D high."""
    half, sign = vdd / 2, 1 if held == 0 else -1
    gate, level_d, level_in = ("b", vdd, vdd) if held == 0 else ("c", 0, 0)
    # compose reads "1 -0.5" as one difference, so the steps are written from the first
    steps = " ".join(f"{step - STEPS_UA[0]:g}" for step in STEPS_UA)
    return [
        "alter RDF r = 1", "alter VGATE dc = 1",
        f"alter VIN dc = {level_in:g}", f"alter VDF dc = {level_d:g}", f"dc VLEVEL 0 {sign} {sign * 0.001:g}",
        f"meas dc trip when v(xdut.{gate})={half:g}",
        "set trip = \"$&trip\"",
        "echo TRIP $trip",
        "destroy all",
        "alter RDF r = 1e12", "alter VGATE dc = 0",
        "set wr_singlescale", "set wr_vecnames",
        f"compose steps values {steps}",
        "let k = 0",
        "while k lt length(steps)",
        f"  let level = $trip + {sign} * (steps[k] + {STEPS_UA[0]:g}) * 1e-3",
        "  alter VLEVEL dc = level",
        f"  tran 20p {HOLD_NS:g}n",
        "  set kk = \"$&k\"",
        "  wrdata step_$kk v(xdut.d) v(a)",
        "  destroy all",
        "  let k = k + 1",
        "end"]


# ========================================================================
# runs
# ========================================================================

def echoed(log, tag, count):
    """The numbers of the one line of ngspice's output that starts with tag."""
    found = [line for name, line in FIGURE_LINE.findall(log) if name == tag]
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} {tag} lines, expected one")
    words = found[0].split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{tag} line {found[0]!r} is not {count} numbers") from None
    if len(values) != count:
        raise BenchError(f"{tag} line {found[0]!r} is not {count} numbers")
    return values


def run_folder(folder, cell, sample, what):
    path = Path(folder) / f"{cell}_{sample}_{what}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def threshold_run(job):
    """Thresholds and trip currents of one sample, or of nominal devices for seed None."""
    folder, cell, seed, header_text, netlist, vdd = job
    path = run_folder(folder, cell, seed or "nominal", "threshold")
    (path / "header.spice").write_text(header_text if seed is None else mismatch_header(header_text, seed))
    deck = deck_text(cell, path / "header.spice", netlist, vdd, threshold_control(vdd))
    command_bench.simulate(path, "run", deck)
    log = (path / "run.log").read_text(errors="replace")
    vth_b, vth_c = echoed(log, "THRESHOLD", 2)
    trip_0, trip_1 = echoed(log, "TRIP", 2)
    return {"cell": cell, "seed": seed, "vth_b": vth_b, "vth_c": vth_c, "margin": vth_b - vth_c,
            "trip": (trip_0 * 1e-3, trip_1 * 1e-3)}


def step_edges(path, vdd):
    """D edges of each step file step_0 ... in order."""
    edges = []
    for index in range(len(STEPS_UA)):
        try:
            blocks = read_blocks(Path(path) / f"step_{index}")
        except FigureError as error:
            raise BenchError(str(error)) from None
        if len(blocks) != 1:
            raise BenchError(f"{path}/step_{index}: {len(blocks)} blocks, expected one")
        times = column(blocks[0], "time")
        if times[-1] < HOLD_NS * 1e-9 * 0.999:
            raise BenchError(f"{path}/step_{index}: the run ends at {times[-1] * 1e9:.2f} ns, before {HOLD_NS:g} ns")
        edges.append(count_edges(column(blocks[0], "v(xdut.d)"), vdd))
    return edges


def hold_run(job):
    folder, sample, held, header_text, netlist, vdd = job
    cell, seed = sample["cell"], sample["seed"]
    path = run_folder(folder, cell, seed, f"held{held}")
    (path / "header.spice").write_text(mismatch_header(header_text, seed))
    for old in path.glob("step_*"):
        old.unlink()
    deck = deck_text(cell, path / "header.spice", netlist, vdd, hold_control(vdd, held), vdd if held == 0 else 0.0)
    command_bench.simulate(path, "run", deck)
    (trip_ma,) = echoed((path / "run.log").read_text(errors="replace"), "TRIP", 1)
    same_sample(sample, held, trip_ma * 1e-3)
    edges = step_edges(path, vdd)
    return {"sample": sample, "held": held, "edges": edges}


def same_sample(sample, held, trip):
    expected = sample["trip"][held]
    if abs(trip - expected) > TRIP_TOLERANCE:
        raise BenchError(f"{sample['cell']} sample {sample['seed']} held {held}: trip current {trip * 1e6:.4f} uA "
                         f"against {expected * 1e6:.4f} uA in its threshold run, so the run drew other devices")


# ========================================================================
# figures
# ========================================================================

def least_margins(samples, count):
    """The count samples with the smallest margin, least first; ties go to the lower seed."""
    if len(samples) < count:
        raise BenchError(f"{len(samples)} samples, fewer than the {count} to choose")
    return sorted(samples, key=lambda sample: (sample["margin"], sample["seed"]))[:count]


def margin_lines(cell, samples, nominal):
    margins = [sample["margin"] * 1e3 for sample in samples]
    least = least_margins(samples, 1)[0]
    return [f"str_dc_threshold_b_v = {nominal['vth_b']:.4f} {cell} nominal devices",
            f"str_dc_threshold_c_v = {nominal['vth_c']:.4f} {cell} nominal devices",
            f"str_dc_margin_nominal_mv = {nominal['margin'] * 1e3:.2f} {cell} nominal devices",f"str_dc_margin_mv = {least['margin'] * 1e3:.2f} {cell} least of {len(samples)} samples, seed "
            f"{least['seed']}; mean {statistics.mean(margins):.2f} mV, sigma {statistics.stdev(margins):.2f} mV",
            f"str_dc_margin_sigma_mv = {statistics.stdev(margins):.2f} {cell} over {len(samples)} samples"]


def hold_line(result):
    sample, held, edges = result["sample"], result["held"], result["edges"]
    worst = max(range(len(edges)), key=lambda i: (edges[i], -i))
    trip = sample["trip"][held] * 1e6
    level = trip + (1 if held == 0 else -1) * STEPS_UA[worst]
    return (f"str_dc_hold_mismatch = {edges[worst]} {sample['cell']} seed {sample['seed']} held {held}, "
            f"margin {sample['margin'] * 1e3:.2f} mV, worst at {level:.2f} uA ({STEPS_UA[worst]:+g} uA from the "
            f"trip current)")


def run(cells, samples, least, jobs):
    header, netlist, _, folder = command_bench.inputs()
    vdd = float(command_bench.environment("SIGNOFF_VDD"))
    header_text = Path(header).read_text()
    with ThreadPoolExecutor(jobs) as pool:
        nominal = dict(zip(cells, pool.map(threshold_run, [(folder, cell, None, header_text, netlist, vdd)
                                                           for cell in cells])))
        found = list(pool.map(threshold_run, [(folder, cell, seed, header_text, netlist, vdd)
                                              for cell in cells for seed in range(1, samples + 1)]))
        chosen = {cell: least_margins([s for s in found if s["cell"] == cell], least) for cell in cells}
        holds = list(pool.map(hold_run, [(folder, sample, held, header_text, netlist, vdd)
                                         for cell in cells for sample in chosen[cell] for held in (0, 1)]))
    lines = []
    for cell in cells:
        lines += margin_lines(cell, [s for s in found if s["cell"] == cell], nominal[cell])
    return lines + [hold_line(result) for result in holds]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the STR DC hold figures with the kit's mismatch models.")
    parser.add_argument("cells", nargs="+", help="STR cells in $SIGNOFF_NETLIST")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--least", type=int, default=LEAST)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        if args.samples < 2 or not 1 <= args.least <= args.samples:
            raise BenchError("needs two or more samples and 1 to SAMPLES least")
        lines = run(args.cells, args.samples, args.least, args.jobs)
    except (BenchError, FigureError, ValueError) as error:
        print(f"dc_mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
