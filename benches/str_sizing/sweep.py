# ========================================================================
# sweep.py: STR sizing sweep on the Metal3 ladder
# ========================================================================

import argparse
import csv
import math
import multiprocessing
import os
import pickle
import shlex
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ladder  # noqa: E402

PDK       = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS    = os.path.join(PDK, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
OSDI      = os.path.join(PDK, "libs.tech", "ngspice", "osdi", "psp103.osdi")
STDCELL   = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
RUN_ROOT  = os.path.join(ROOT, "build", "str_sizing")
RESULTS   = os.path.join(HERE, "results.csv")
REPORT    = os.path.join(HERE, "report.rst")
GENERATOR = "benches/str_sizing/sweep.py"

CORNERS = {
    "tt": {"lib": "mos_tt", "temp": 25,  "vdd": 1.2},
    "ss": {"lib": "mos_ss", "temp": 125, "vdd": 1.08},
}

LENGTHS_UM       = (2000, 5000)
STR_COUNTS       = (1, 2, 3, 4, 5, 6)
DRIVERS          = ("sg13g2_inv_4", "sg13g2_inv_8")
RECEIVER         = "sg13g2_inv_1"
REPEATERS        = ("sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16")
REPEATER_COUNTS  = (1, 2, 3, 4, 5, 6)
PLACEMENTS       = ("front", "spread")
HOLDERS          = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4")

WORKERS          = 4
EDGE_PS          = 50
START_PS         = 200
TRAN_STEP_PS     = 5
SLOW_STEP_PS     = 20
RUN_TIMEOUT_S    = 900

WIDTH_MIN_PS     = 40.0
WIDTH_MAX_PS     = 600.0
OVERLAP_MAX_A    = 1e-6
INJECT_MAX_A     = 1e-3
INJECT_FINE_A    = 1e-7
INJECT_HOLD_NS   = 10
HOLD_STEP_V      = 0.02
HOLD_STEP_A      = 20e-6
HOLD_LADDER_UM   = 500
BAND_STEP_V      = 0.005
FINGER_MAX_UM    = 1.12
MIN_W_UM         = 0.15
L_UM             = 0.13


class SweepError(Exception):
    pass


# ========================================================================
# sizes
# ========================================================================

DRAFT = {
    "p1": 0.30, "n1": 1.50, "n2": 0.30, "p2": 0.60, "p3": 4.48, "n3": 0.74,
    "n4": 0.15, "p4": 2.24, "p5": 0.45, "n5": 0.40, "n6": 2.24, "p6": 1.12,
    "chain_stages": 3, "chain_p": 0.30, "chain_n": 0.15,
    "keep_p": 0.15, "keep_n": 0.15, "late_p": 0.30, "late_n": 0.15,
}

SIZE_KEYS = tuple(DRAFT)


def snap(w):
    """Width rounded to 10 nm and kept at the kit minimum."""
    return max(MIN_W_UM, round(w * 100) / 100)


def size_point(driver, detector, ratio, weak=0.15, chain=(3, 1), late=1, setter=1):
    """Size dict from the sweep axes.

    driver is P3 (N6 = P3 / 2), detector is N1 (P4 = 1.5 N1), ratio is
    N2/N1 = P5/P4, weak is P1 = N4, chain is (stages, scale of a minimum
    stage), late and setter scale the late-copy inverters and N3/P6.
    P2 and N5 follow the driver, because they end the pulse on its gate.
    """
    stages, chain_scale = chain
    if stages < 1 or stages % 2 == 0:
        raise SweepError(f"chain of {stages} stages is not odd")
    return {
        "p1": snap(weak), "n1": snap(detector), "n2": snap(detector * ratio),
        "p2": snap(DRAFT["p2"] * driver / DRAFT["p3"]), "p3": snap(driver), "n3": snap(0.74 * setter),
        "n4": snap(weak), "p4": snap(1.5 * detector), "p5": snap(1.5 * detector * ratio),
        "n5": snap(DRAFT["n5"] * driver / DRAFT["p3"]), "n6": snap(driver / 2), "p6": snap(1.12 * setter),
        "chain_stages": stages, "chain_p": snap(0.30 * chain_scale), "chain_n": snap(0.15 * chain_scale),
        "keep_p": DRAFT["keep_p"], "keep_n": DRAFT["keep_n"],
        "late_p": snap(0.30 * late), "late_n": snap(0.15 * late),
    }


def doubled(sizes):
    """chw_str_2 from chw_str_1: twice the driver and detector widths.

    P1/N4 and P2/N5 are doubled too, because P1/N4 against the detectors
    sets the band of A where both halves fire and P2/N5 end the pulse on
    the driver gates.
    """
    out = dict(sizes)
    for key in ("p3", "n6", "n1", "n2", "p4", "p5", "p1", "n4", "p2", "n5"):
        out[key] = snap(2 * sizes[key])
    return out


def size_label(sizes):
    return " ".join(f"{key}={sizes[key]:g}" for key in SIZE_KEYS)


def fingers(w):
    return max(1, math.ceil(round(w / FINGER_MAX_UM, 6)))


# ========================================================================
# netlists
# ========================================================================

def device(name, d, g, s, b, kind, w):
    model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    return f"X{name:<5} {d:<3} {g:<3} {s:<3} {b:<3} {model} w={w:.2f}u l={L_UM:.2f}u ng={fingers(w)}"


def str_subckt(name, sizes, state_port=False):
    """STR subcircuit with the CDL's topology and net names, ports A VDD VSS.

    state_port adds D as a fourth port, for the threshold bench only.
    """
    for key in SIZE_KEYS:
        if key not in sizes:
            raise SweepError(f"size dict has no {key}")
    stages = sizes["chain_stages"]
    if stages < 1 or stages % 2 == 0:
        raise SweepError(f"chain of {stages} stages is not odd")

    lines = [f".subckt {name} A VDD VSS" + (" D" if state_port else "")]
    lines += [
        device("MP1", "B", "A", "VDD", "VDD", "p", sizes["p1"]),
        device("MN1", "B", "A", "n1", "VSS", "n", sizes["n1"]),
        device("MN2", "n1", "D", "VSS", "VSS", "n", sizes["n2"]),
        device("MP2", "B", "DL", "VDD", "VDD", "p", sizes["p2"]),
        device("MP3", "A", "B", "VDD", "VDD", "p", sizes["p3"]),
        device("MN3", "D", "BQ", "VSS", "VSS", "n", sizes["n3"]),
        device("MN4", "C", "A", "VSS", "VSS", "n", sizes["n4"]),
        device("MP4", "C", "A", "p4", "VDD", "p", sizes["p4"]),
        device("MP5", "p4", "D", "VDD", "VDD", "p", sizes["p5"]),
        device("MN5", "C", "DL", "VSS", "VSS", "n", sizes["n5"]),
        device("MN6", "A", "C", "VSS", "VSS", "n", sizes["n6"]),
        device("MP6", "D", "CQ", "VDD", "VDD", "p", sizes["p6"]),
    ]

    # pulse chains
    for head in ("B", "C"):
        nets = [head] + [f"{head}{i}" for i in range(1, stages)] + [f"{head}Q"]
        for i in range(stages):
            lines.append(device(f"MP{head}{i + 1}", nets[i + 1], nets[i], "VDD", "VDD", "p", sizes["chain_p"]))
            lines.append(device(f"MN{head}{i + 1}", nets[i + 1], nets[i], "VSS", "VSS", "n", sizes["chain_n"]))

    # weak keeper and late copy
    lines += [
        device("MPK1", "DN", "D", "VDD", "VDD", "p", sizes["keep_p"]),
        device("MNK1", "DN", "D", "VSS", "VSS", "n", sizes["keep_n"]),
        device("MPK2", "D", "DN", "VDD", "VDD", "p", sizes["keep_p"]),
        device("MNK2", "D", "DN", "VSS", "VSS", "n", sizes["keep_n"]),
        device("MPL1", "DL1", "D", "VDD", "VDD", "p", sizes["late_p"]),
        device("MNL1", "DL1", "D", "VSS", "VSS", "n", sizes["late_n"]),
        device("MPL2", "DL", "DL1", "VDD", "VDD", "p", sizes["late_p"]),
        device("MNL2", "DL", "DL1", "VSS", "VSS", "n", sizes["late_n"]),
    ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def deck_head(title, corner):
    spec = CORNERS[corner]
    return "\n".join([
        f"* {title}",
        f".lib {MODELS} {spec['lib']}",
        f".include {STDCELL}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
        ".options savecurrents=0",
        "",
    ]) + "\n"


def piece_library(lengths, wire):
    return "".join(ladder.ladder(piece_subckt(length), length, wire) for length in sorted(set(lengths)))


def piece_subckt(length_um):
    return f"m3_{round(length_um * 1000)}nm"


def half_period_ps(length_um):
    return 1000 + round(0.8 * length_um)


def line_netlist(case, sizes, wire):
    """Deck body of one line: driver, ladder pieces, cells, receiver.

    case holds length_um, driver, kind (bare, str or repeater), count,
    repeater and placement. Returns (body, probes) where probes names the
    STR instances along the line.
    """
    length = case["length_um"]
    kind   = case["kind"]
    count  = case.get("count", 0)

    # cell positions along the line
    if kind == "bare":
        positions = []
    elif kind == "str" or case.get("placement") == "spread":
        positions = [length * (i + 1) / (count + 1) for i in range(count)]
    else:
        positions = [length * i / count for i in range(count)]

    cuts  = [0.0] + positions + [float(length)]
    lines = []
    pieces = []
    node  = "n0"
    probes = []
    lines.append(f"XDRV n0 in vdd 0 {case['driver']}")
    for i, position in enumerate(positions):
        span = cuts[i + 1] - cuts[i]
        here = f"a{i + 1}"
        if span > 0:
            pieces.append(span)
            lines.append(f"XW{i + 1} {node} {here} {piece_subckt(span)}")
        else:
            lines.append(f"RW{i + 1} {node} {here} 1m")
        if kind == "str":
            lines.append(f"VS{i + 1} vs{i + 1} 0 {{vdd}}")
            lines.append(f"XS{i + 1} {here} vs{i + 1} 0 dut")
            probes.append(i + 1)
            node = here
        else:
            after = f"r{i + 1}"
            lines.append(f"XR{i + 1} {after} {here} vdd 0 {case['repeater']}")
            node = after
    span = cuts[-1] - cuts[-2]
    pieces.append(span)
    lines.append(f"XW{len(positions) + 1} {node} far {piece_subckt(span)}")
    lines.append(f"XREC out far vdd 0 {RECEIVER}")

    body = piece_library(pieces, wire)
    if kind == "str":
        body += str_subckt("dut", sizes)
    return body + "\n".join(lines) + "\n", probes


def line_vectors(probes):
    vectors = ["v(in)", "v(far)", "v(out)"]
    for i in probes:
        s = f"xs{i}"
        vectors += [f"v(a{i})", f"v({s}.b)", f"v({s}.c)", f"v({s}.d)", f"i(vs{i})"]
        for dev, model in (("xmp2", "pmos"), ("xmn1", "nmos"), ("xmn2", "nmos"),
                           ("xmp5", "pmos"), ("xmp4", "pmos"), ("xmn5", "nmos")):
            vectors.append(f"@n.{s}.{dev}.nsg13_lv_{model}[ids]")
    return vectors


def line_deck(case, sizes, wire, corner):
    half = half_period_ps(case["length_um"])
    stop = START_PS + 2 * half
    vdd = CORNERS[corner]["vdd"]
    body, probes = line_netlist(case, sizes, wire)
    vectors = line_vectors(probes)
    # start every STR in the state of a high line
    # The keeper is symmetric, so a free operating point can leave D at mid-rail.
    states = [f".ic v(a{i})={vdd} v(xs{i}.b)={vdd} v(xs{i}.c)=0 v(xs{i}.d)=0" for i in probes]
    text = deck_head(f"STR line: {case_label(case)}", corner) + body + "\n".join(states + [
        f"VDD vdd 0 {{vdd}}",
        f"VIN in 0 PULSE(0 {{vdd}} {START_PS}p {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS}p {2 * half}p)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(vectors),
        f"tran {TRAN_STEP_PS}p {stop}p",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"
    return text, vectors, probes


def case_label(case):
    parts = [f"{case['length_um'] / 1000:g}mm", case["driver"], case["kind"]]
    if case["kind"] != "bare":
        parts.append(f"x{case['count']}")
    if case["kind"] == "repeater":
        parts += [case["repeater"], case["placement"]]
    return " ".join(parts)


def injection(polarity):
    """Current source pushing into A (positive) or pulling out of A (negative)."""
    return "IINJ 0 a" if polarity > 0 else "IINJ a 0"


def hold_dc_deck(wire, corner, holder, level, polarity):
    """A against injected current with the holder and ladder alone."""
    vdd = CORNERS[corner]["vdd"]
    held_in = vdd if level == "low" else 0.0
    vectors = ["v(a)"]
    text = deck_head(f"STR hold line: A {level} by {holder}, DC injection {polarity:+d}", corner)
    text += ladder.ladder("hold_line", HOLD_LADDER_UM, wire)
    text += "\n".join([
        "VDD vdd 0 {vdd}",
        f"VIN in 0 {held_in}",
        f"XHOLD h0 in vdd 0 {holder}",
        "XW h0 a hold_line",
        injection(polarity) + " 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc IINJ 0 {INJECT_MAX_A:g} {INJECT_FINE_A:g}",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"
    return text, vectors


def hold_levels(currents, volts, max_step_v=HOLD_STEP_V, max_step_a=HOLD_STEP_A):
    """Injection levels from a fine DC sweep, each step moving A by at most max_step_v."""
    if len(currents) < 2 or len(currents) != len(volts):
        raise SweepError("hold sweep needs at least two points of current and voltage")
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise SweepError("hold sweep current is not increasing")
    levels = [0]
    for i in range(1, len(currents)):
        last = levels[-1]
        if abs(volts[i] - volts[last]) > max_step_v or currents[i] - currents[last] > max_step_a:
            levels.append(i - 1 if i - 1 > last else i)
    if levels[-1] != len(currents) - 1:
        levels.append(len(currents) - 1)
    return [currents[i] for i in levels]


def hold_deck(sizes, wire, corner, holder, level, polarity, levels):
    """A held low or high through 0.5 mm, injection stepped through levels."""
    vdd = CORNERS[corner]["vdd"]
    hold_ps = INJECT_HOLD_NS * 1000
    points = [f"0 {levels[0]:.6g}"]
    for k in range(1, len(levels)):
        points.append(f"{k * hold_ps}p {levels[k - 1]:.6g}")
        points.append(f"{k * hold_ps + EDGE_PS}p {levels[k]:.6g}")
    stop = len(levels) * hold_ps
    held_in = vdd if level == "low" else 0.0
    vectors = ["v(a)", "v(xs1.d)"]
    text = deck_head(f"STR DC hold: A {level} by {holder}, injection {polarity:+d}", corner)
    text += ladder.ladder("hold_line", HOLD_LADDER_UM, wire) + str_subckt("dut", sizes)
    text += "\n".join([
        "VDD vdd 0 {vdd}",
        f"VIN in 0 {held_in}",
        f"XHOLD h0 in vdd 0 {holder}",
        "XW h0 a hold_line",
        "VS1 vs1 0 {vdd}",
        "XS1 a vs1 0 dut",
        f".ic v(a)={0 if level == 'low' else vdd} v(xs1.b)={vdd} v(xs1.c)=0 v(xs1.d)={vdd if level == 'low' else 0}",
        injection(polarity) + " PWL(" + " ".join(points) + ")",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(vectors),
        f"tran {SLOW_STEP_PS}p {stop}p 0 {SLOW_STEP_PS}p",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"
    return text, vectors


def threshold_deck(sizes, corner):
    """DC sweep of A with D forced high (B gate) and low (C gate)."""
    vectors = ["v(xs1.b)", "v(xs2.c)"]
    text = deck_head("STR thresholds: A swept with D forced", corner) + str_subckt("dut", sizes, state_port=True)
    text += "\n".join([
        f"VDD vdd 0 {{vdd}}",
        "VA a 0 0",
        "VHI dhi 0 {vdd}",
        "VLO dlo 0 0",
        "XS1 a vdd 0 dhi dut",
        "XS2 a vdd 0 dlo dut",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc VA 0 {CORNERS[corner]['vdd']} {BAND_STEP_V}",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"
    return text, vectors


# ========================================================================
# waveform reading
# ========================================================================

def read_waves(path, vectors):
    """Columns of a wrdata file as lists, keyed by vector name."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read waveforms ({error})") from None
    if len(lines) < 3:
        raise SweepError(f"{path}: fewer than two waveform rows")

    header = lines[0].split()
    expected = len(vectors) + 1
    if len(header) != expected:
        raise SweepError(f"{path}: header has {len(header)} columns, expected {expected}")
    columns = [[] for _ in range(expected)]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != expected:
            raise SweepError(f"{path}:{number}: {len(fields)} columns, expected {expected}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}:{number}: not finite: {field!r}")
            column.append(value)

    time_column = columns[0]
    if any(b < a for a, b in zip(time_column, time_column[1:])):
        raise SweepError(f"{path}: time is not increasing")
    waves = {"time": time_column}
    for name, column in zip(vectors, columns[1:]):
        waves[name] = column
    return waves


# ========================================================================
# measures
# ========================================================================

def crossings(t, v, level, direction):
    """Interpolated times where v crosses level; direction is rise or fall."""
    if direction not in ("rise", "fall"):
        raise SweepError(f"unknown direction {direction!r}")
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if direction == "rise" and a < level <= b or direction == "fall" and a > level >= b:
            found.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return found


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise SweepError(f"time {when:g} outside the waveform")
    for i in range(1, len(t)):
        if t[i] >= when:
            if t[i] == t[i - 1]:
                return v[i]
            return v[i - 1] + (v[i] - v[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


def edge_delays(t, vin, vout, vdd):
    """Delay from each input edge to the next output crossing, by input edge."""
    half = vdd / 2
    edges = sorted([(x, "rise") for x in crossings(t, vin, half, "rise")]
                   + [(x, "fall") for x in crossings(t, vin, half, "fall")])
    outs = sorted(crossings(t, vout, half, "rise") + crossings(t, vout, half, "fall"))
    delays = {}
    for when, edge in edges:
        after = [x for x in outs if x > when]
        if not after:
            raise SweepError(f"no output edge after the input {edge} at {when * 1e12:.0f} ps")
        if edge in delays:
            raise SweepError(f"more than one input {edge}")
        delays[edge] = after[0] - when
    for edge in ("rise", "fall"):
        if edge not in delays:
            raise SweepError(f"no input {edge}")
    return delays


def count_in(times, start, stop):
    return sum(1 for x in times if start <= x < stop)


def pulses(t, node, vdd, polarity, start, stop):
    """Pulse (start, end) times of a low pulse (B) or high pulse (C) in a window."""
    half = vdd / 2
    lead  = crossings(t, node, half, "fall" if polarity == "low" else "rise")
    trail = crossings(t, node, half, "rise" if polarity == "low" else "fall")
    found = []
    for begin in (x for x in lead if start <= x < stop):
        ends = [x for x in trail if x > begin]
        found.append((begin, ends[0] if ends else None))
    return found


def worst_overlap(currents):
    """Least of the device currents at each instant, worst over time."""
    if not currents or any(len(c) != len(currents[0]) for c in currents):
        raise SweepError("overlap needs current vectors of equal length")
    if not currents[0]:
        raise SweepError("overlap needs at least one sample")
    return max(min(abs(c[i]) for c in currents) for i in range(len(currents[0])))


def supply_energy(t, current, vdd, start, stop):
    """Energy drawn from a supply source between two times (source current sign)."""
    charge = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], start), min(t[i], stop)
        if b > a:
            charge += -(current[i - 1] + current[i]) / 2 * (b - a)
    return charge * vdd


def width_ok(width_ps):
    return WIDTH_MIN_PS <= width_ps <= WIDTH_MAX_PS


def overlap_ok(current_a):
    return current_a <= OVERLAP_MAX_A


def pulse_count_ok(count):
    return count == 1


def least(items, key):
    """Item with the least key, first of equals; fails on an empty list."""
    items = list(items)
    if not items:
        raise SweepError("nothing to choose from")
    best = items[0]
    for item in items[1:]:
        if key(item) < key(best):
            best = item
    return best


def vector(waves, name):
    if name not in waves:
        raise SweepError(f"waveforms have no {name}")
    return waves[name]


def measure_line(waves, case, probes, vdd):
    """Delays, pulse counts, widths, trip points, overlap and energy of a line run."""
    waves = {name: vector(waves, name) for name in ["time"] + line_vectors(probes)}
    t = waves["time"]
    delays = edge_delays(t, waves["v(in)"], waves["v(out)"], vdd)
    far = edge_delays(t, waves["v(in)"], waves["v(far)"], vdd)
    result = {
        "rise_ps": delays["rise"] * 1e12, "fall_ps": delays["fall"] * 1e12,
        "far_rise_ps": far["rise"] * 1e12, "far_fall_ps": far["fall"] * 1e12,
    }
    result["delay_ps"] = (result["rise_ps"] + result["fall_ps"]) / 2
    if not probes:
        return result

    # edge windows
    half = vdd / 2
    in_rise = crossings(t, waves["v(in)"], half, "rise")
    in_fall = crossings(t, waves["v(in)"], half, "fall")
    if len(in_rise) != 1 or len(in_fall) != 1:
        raise SweepError("line run needs exactly one input rise and one input fall")
    line_fall = (in_rise[0], in_fall[0])
    line_rise = (in_fall[0], t[-1] + 1)

    widths, trips_up, trips_dn, overlaps, energies, bad = [], [], [], [], [], []
    for i in probes:
        s = f"xs{i}"
        a, b, c, d = (waves[f"v(a{i})"], waves[f"v({s}.b)"], waves[f"v({s}.c)"], waves[f"v({s}.d)"])
        b_up = pulses(t, b, vdd, "low", *line_rise)
        b_dn = pulses(t, b, vdd, "low", *line_fall)
        c_up = pulses(t, c, vdd, "high", *line_rise)
        c_dn = pulses(t, c, vdd, "high", *line_fall)
        d_edges = crossings(t, d, half, "rise") + crossings(t, d, half, "fall")
        d_up = count_in(d_edges, *line_rise)
        d_dn = count_in(d_edges, *line_fall)
        if not (pulse_count_ok(len(b_up)) and pulse_count_ok(len(c_dn)) and not b_dn and not c_up
                and pulse_count_ok(d_up) and pulse_count_ok(d_dn)):
            bad.append(f"STR {i}: B {len(b_up)}/{len(b_dn)}, C {len(c_dn)}/{len(c_up)}, D {d_up}/{d_dn}")
            continue
        (b_start, b_end), (c_start, c_end) = b_up[0], c_dn[0]
        if b_end is None or c_end is None:
            bad.append(f"STR {i}: pulse does not end")
            continue
        widths += [round((b_end - b_start) * 1e12, 3), round((c_end - c_start) * 1e12, 3)]
        trips_up.append(value_at(t, a, b_start))
        trips_dn.append(value_at(t, a, c_start))
        overlaps.append(worst_overlap([waves[f"@n.{s}.xmp2.nsg13_lv_pmos[ids]"],
                                       waves[f"@n.{s}.xmn1.nsg13_lv_nmos[ids]"],
                                       waves[f"@n.{s}.xmn2.nsg13_lv_nmos[ids]"]]))
        overlaps.append(worst_overlap([waves[f"@n.{s}.xmp5.nsg13_lv_pmos[ids]"],
                                       waves[f"@n.{s}.xmp4.nsg13_lv_pmos[ids]"],
                                       waves[f"@n.{s}.xmn5.nsg13_lv_nmos[ids]"]]))
        energies.append(supply_energy(t, waves[f"i(vs{i})"], vdd, line_fall[0], t[-1]) / 2)

    result["pulse_faults"] = "; ".join(bad)
    if bad:
        return result
    result.update({
        "width_min_ps": min(widths), "width_max_ps": max(widths),
        "trip_up_v": max(trips_up), "trip_dn_v": min(trips_dn),
        "overlap_a": max(overlaps), "energy_j": max(energies),
    })
    return result


def line_faults(result):
    """Constraint failures of one STR line run, as text."""
    faults = []
    if result.get("pulse_faults"):
        faults.append("pulses: " + result["pulse_faults"])
        return faults
    if not width_ok(result["width_min_ps"]) or not width_ok(result["width_max_ps"]):
        faults.append(f"width {result['width_min_ps']:.0f} to {result['width_max_ps']:.0f} ps")
    if not overlap_ok(result["overlap_a"]):
        faults.append(f"overlap {result['overlap_a'] * 1e6:.2f} uA")
    return faults


def measure_steps(waves, vdd, hold_s, steps):
    """D edges and settled A of each held step of a staircase."""
    t = waves["time"]
    half = vdd / 2
    d = waves["v(xs1.d)"]
    d_edges = crossings(t, d, half, "rise") + crossings(t, d, half, "fall")
    rows = []
    for k in range(steps):
        start, stop = k * hold_s, (k + 1) * hold_s
        end = min(stop, t[-1]) - hold_s * 0.02
        rows.append({"d_edges": count_in(d_edges, start, stop), "a_v": value_at(t, waves["v(a)"], end)})
    return rows


def hold_verdict(rows):
    """Most D edges in one step and largest step of A between quiet steps."""
    if not rows:
        raise SweepError("hold bench has no steps")
    worst_edges = max(row["d_edges"] for row in rows)
    quiet = [abs(b["a_v"] - a["a_v"]) for a, b in zip(rows, rows[1:]) if a["d_edges"] == b["d_edges"] == 0]
    return worst_edges, max(quiet, default=0.0)


def thresholds(waves, vdd):
    """A where B falls through VDD/2 (D high) and where C does (D low)."""
    a = waves["time"]
    found = []
    for node in ("v(xs1.b)", "v(xs2.c)"):
        cross = crossings(a, waves[node], vdd / 2, "fall")
        if len(cross) != 1:
            raise SweepError(f"{node} crosses VDD/2 {len(cross)} times in the threshold sweep")
        found.append(cross[0])
    return found[0], found[1]


def unstable_band(trip_b, trip_c):
    """Band of A where both halves fire, or None when the B gate trips above the C gate."""
    return (trip_b, trip_c) if trip_b < trip_c else None


# ========================================================================
# runs
# ========================================================================

SPICEINIT = "set num_threads=1\nosdi '{}'\n".format(OSDI)

_folder = None


def start_worker(queue):
    global _folder
    _folder = os.path.join(RUN_ROOT, f"w{queue.get()}")
    os.makedirs(_folder, exist_ok=True)
    with open(os.path.join(_folder, ".spiceinit"), "w", encoding="utf-8") as stream:
        stream.write(SPICEINIT)


def simulate(deck, vectors, folder=None):
    folder = folder or _folder
    deck_path = os.path.join(folder, "deck.sp")
    wave_path = os.path.join(folder, "wave.txt")
    if os.path.exists(wave_path):
        os.remove(wave_path)
    with open(deck_path, "w", encoding="utf-8") as stream:
        stream.write(deck)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice timed out in {folder}") from None
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise SweepError(f"ngspice failed ({run.returncode}) in {folder}: {log[-600:]}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in log:
            raise SweepError(f"ngspice reported {marker!r} in {folder}: {log[-600:]}")
    return read_waves(wave_path, vectors)


def job_line(job):
    case, sizes, corner = job["case"], job["sizes"], job["corner"]
    deck, vectors, probes = line_deck(case, sizes, WIRE, corner)
    waves = simulate(deck, vectors)
    try:
        result = measure_line(waves, case, probes, CORNERS[corner]["vdd"])
    except SweepError as error:
        raise SweepError(f"{case_label(case)} {corner}: {error}") from None
    return dict(job, result=result)


def job_hold(job):
    corner, holder, level, polarity = job["corner"], job["holder"], job["level"], job["polarity"]
    deck, vectors = hold_dc_deck(WIRE, corner, holder, level, polarity)
    line = simulate(deck, vectors)
    levels = hold_levels(line["time"], line["v(a)"])
    deck, vectors = hold_deck(job["sizes"], WIRE, corner, holder, level, polarity, levels)
    waves = simulate(deck, vectors)
    rows = measure_steps(waves, CORNERS[corner]["vdd"], INJECT_HOLD_NS * 1e-9, len(levels))
    edges, step = hold_verdict(rows)
    return dict(job, result={"d_edges": edges, "a_step_v": step, "steps": len(levels),
                             "a_last_v": rows[-1]["a_v"]})


def job_band(job):
    deck, vectors = threshold_deck(job["sizes"], job["corner"])
    waves = simulate(deck, vectors)
    trip_b, trip_c = thresholds(waves, CORNERS[job["corner"]]["vdd"])
    return dict(job, result={"trip_b_v": trip_b, "trip_c_v": trip_c, "band": unstable_band(trip_b, trip_c)})


def dispatch(job):
    return {"line": job_line, "hold": job_hold, "band": job_band}[job["bench"]](job)


WIRE = ladder.read_wire()


class Runner:
    def __init__(self, workers):
        queue = multiprocessing.Queue()
        for i in range(workers):
            queue.put(i)
        self.pool = multiprocessing.Pool(workers, initializer=start_worker, initargs=(queue,))
        self.workers = workers
        self.count = 0

    def run(self, jobs):
        results = []
        try:
            for result in self.pool.imap(dispatch, jobs):
                results.append(result)
        except Exception:
            self.pool.terminate()
            raise
        self.count += len(jobs)
        return results

    def close(self):
        self.pool.close()
        self.pool.join()


# ========================================================================
# grid
# ========================================================================

RATIOS = {0.2: "1:5", 1.5: "1.5"}

STAGE1_AXES = {
    "ratio":      (0.2, 1.5),
    "driver":     (2.24, 4.48, 8.96),
    "detector":   (0.75, 1.5, 3.0),
    "weak_scale": (1.0, 1.6, 2.4),
}

STAGE1 = [
    {"driver": driver, "detector": detector, "ratio": ratio, "weak": round(detector * k, 3)}
    for ratio in STAGE1_AXES["ratio"]
    for driver in STAGE1_AXES["driver"]
    for detector in STAGE1_AXES["detector"]
    for k in STAGE1_AXES["weak_scale"]
]

STAGE2_AXES = {
    "chain":  ((3, 1), (3, 2), (5, 1)),
    "late":   (1, 2),
    "setter": (1, 2),
}

CHECK_LIMIT   = 8
SELECT_WINDOW = 0.005
REFERENCE     = {"length_um": 2000, "driver": "sg13g2_inv_4", "kind": "str", "count": 1}


def stage2_points(base):
    return [dict(base, chain=chain, late=late, setter=setter)
            for chain in STAGE2_AXES["chain"]
            for late in STAGE2_AXES["late"]
            for setter in STAGE2_AXES["setter"]]


def str_cases():
    return [{"length_um": length, "driver": driver, "kind": "str", "count": count}
            for length in LENGTHS_UM for driver in DRIVERS for count in STR_COUNTS]


def bare_cases():
    return [{"length_um": length, "driver": driver, "kind": "bare"}
            for length in LENGTHS_UM for driver in DRIVERS]


def repeater_cases():
    return [{"length_um": length, "driver": driver, "kind": "repeater", "count": count,
             "repeater": repeater, "placement": placement}
            for length in LENGTHS_UM for driver in DRIVERS for repeater in REPEATERS
            for count in REPEATER_COUNTS for placement in PLACEMENTS]


def full_axes(axes):
    return dict({"weak": 0.15, "chain": (3, 1), "late": 1, "setter": 1}, **axes)


def point_key(axes):
    return tuple(sorted(full_axes(axes).items()))


def summarise(lines, bare):
    """Constraint faults, best line per length and score of one point at one corner.

    The score is the mean over the lengths of the best STR line delay
    divided by the bare line delay with sg13g2_inv_4.
    """
    faults = [f"{case_label(job['case'])}: {fault}" for job in lines for fault in line_faults(job["result"])]
    best = {}
    for length in LENGTHS_UM:
        at = [job for job in lines if job["case"]["length_um"] == length]
        best[length] = least(at, key=lambda job: job["result"]["delay_ps"])
    score = sum(best[length]["result"]["delay_ps"] / bare[length] for length in LENGTHS_UM) / len(LENGTHS_UM)
    return {"faults": faults, "score": score, "best": best, "lines": lines}


def rank(points):
    """Points free of faults at tt, best score first, ties kept in grid order."""
    eligible = [p for p in points if p["tt"] is not None and not p["tt"]["faults"]]
    return sorted(eligible, key=lambda p: p["tt"]["score"])


def stages(point):
    return point["sizes"]["chain_stages"]


def in_window(score, best, window=SELECT_WINDOW):
    """Score at most window (a fraction) above the best score."""
    return score <= best * (1 + window)


def preference(point):
    """Selection order inside the window: fewest chain stages, then score."""
    return (stages(point), point["tt"]["score"])


def select(passing, window=SELECT_WINDOW):
    """Final point among points that pass every check.

    Points within window of the best passing score are ranked by fewest
    chain stages, then by score. The first of equals is kept.
    """
    best = least(passing, key=lambda p: p["tt"]["score"])["tt"]["score"]
    return least([p for p in passing if in_window(p["tt"]["score"], best, window)], key=preference)


# ========================================================================
# sweep
# ========================================================================

class Sweep:
    def __init__(self, runner, log):
        self.runner = runner
        self.log = log
        self.rows = []
        self.points = []
        self.keys = {}
        self.bare = {}
        self.checked = []
        self.selection = None

    def run(self, jobs):
        done = self.runner.run(jobs)
        self.rows += done
        return done

    def bare_lines(self):
        jobs = [{"bench": "line", "case": case, "sizes": None, "corner": corner, "tag": "bare"}
                for corner in CORNERS for case in bare_cases()]
        for job in self.run(jobs):
            self.bare[(job["corner"], job["case"]["length_um"], job["case"]["driver"])] = job["result"]

    def bare_delay(self, corner):
        return {length: self.bare[(corner, length, "sg13g2_inv_4")]["delay_ps"] for length in LENGTHS_UM}

    def screen(self, grid, stage):
        """Thresholds at both corners, then tt lines for band-free points."""
        fresh = []
        for axes in grid:
            key = point_key(axes)
            if key in self.keys:
                continue
            point = {"axes": full_axes(axes), "sizes": size_point(**full_axes(axes)), "stage": stage,
                     "tag": f"{stage}p{len([p for p in self.points if p['stage'] == stage]) + 1}",
                     "band": {}, "tt": None, "ss": None, "hold": None, "rejected": None}
            self.keys[key] = point
            self.points.append(point)
            fresh.append(point)

        jobs = [{"bench": "band", "sizes": p["sizes"], "corner": corner, "tag": p["tag"], "point": i}
                for i, p in enumerate(fresh) for corner in CORNERS]
        for job in self.run(jobs):
            fresh[job["point"]]["band"][job["corner"]] = job["result"]
        for point in fresh:
            banded = [c for c in CORNERS if point["band"][c]["band"] is not None]
            if banded:
                low, high = point["band"][banded[-1]]["band"]
                point["rejected"] = f"band {low:.3f} to {high:.3f} V at {banded[-1]}"

        live = [p for p in fresh if p["rejected"] is None]
        jobs = [{"bench": "line", "case": case, "sizes": p["sizes"], "corner": "tt", "tag": p["tag"], "point": i}
                for i, p in enumerate(live) for case in str_cases()]
        done = self.run(jobs)
        for i, point in enumerate(live):
            point["tt"] = summarise([job for job in done if job["point"] == i], self.bare_delay("tt"))
            if point["tt"]["faults"]:
                point["rejected"] = "tt " + point["tt"]["faults"][0]
        for point in fresh:
            self.log(f"{point['tag']} {point['axes']}: " +
                     (point["rejected"] or f"score {point['tt']['score']:.4f}"))

    def slow_lines(self, point):
        if point["ss"] is None:
            jobs = [{"bench": "line", "case": case, "sizes": point["sizes"], "corner": "ss", "tag": point["tag"]}
                    for case in str_cases()]
            point["ss"] = summarise(self.run(jobs), self.bare_delay("ss"))

    def holds(self, point, holders):
        point["hold"] = point["hold"] or {}
        jobs = [{"bench": "hold", "sizes": point["sizes"], "corner": corner, "holder": holder,
                 "level": level, "polarity": polarity, "tag": point["tag"]}
                for holder in holders if holder not in point["hold"]
                for corner in CORNERS for level in ("low", "high") for polarity in (1, -1)]
        for job in self.run(jobs):
            point["hold"].setdefault(job["holder"], []).append(job)

    def check(self, point):
        """ss lines, then the DC hold bench with sg13g2_inv_4, once per point."""
        self.slow_lines(point)
        faults = [f"ss {f}" for f in point["ss"]["faults"]]
        if not faults:
            self.holds(point, ("sg13g2_inv_4",))
            faults = [f"hold {f}" for f in hold_text(point, "sg13g2_inv_4")]
        if not any(point is p for p in self.checked):
            self.checked.append(point)
        if faults:
            point["rejected"] = faults[0]
        self.log(f"{point['tag']} slow check: " + (faults[0] if faults else "passes"))
        return not faults

    def checked_already(self, point):
        return any(point is p for p in self.checked)

    def choose(self, stage=None):
        """Point picked by select() among the ranked points of a stage.

        The best passing score is found by checking in score order, at most
        CHECK_LIMIT points. The points within SELECT_WINDOW of it are then
        checked in preference order until one passes. When no checked point
        passes, the best tt point is returned with meets False.
        """
        self.selection = None
        ranked = rank(p for p in self.points if stage is None or p["stage"] == stage)
        if not ranked:
            raise SweepError("no grid point is free of faults at tt")

        # best passing score
        best = None
        tried = 0
        for point in ranked:
            if not self.checked_already(point):
                if tried == CHECK_LIMIT:
                    break
                tried += 1
                self.check(point)
            if point["rejected"] is None:
                best = point
                break
        if best is None:
            fallback = ranked[0]
            fallback["meets"] = False
            self.log(f"no checked point passes; keeping {fallback['tag']} with its faults")
            return fallback

        # window in preference order
        window = [p for p in ranked if in_window(p["tt"]["score"], best["tt"]["score"])]
        for point in sorted(window, key=preference):
            if not self.checked_already(point):
                self.check(point)
            if point["rejected"] is None:
                break

        passing = [p for p in ranked if self.checked_already(p) and p["rejected"] is None]
        chosen = select(passing)
        chosen["meets"] = True
        self.selection = {"stage": stage, "best": best, "chosen": chosen, "window": window}
        self.log(f"best passing {best['tag']} ({best['tt']['score']:.5f}), {len(window)} points "
                 f"in the window, choice {chosen['tag']} ({stages(chosen)} stages, {chosen['tt']['score']:.5f})")
        return chosen

    def finish(self, chosen):
        """Second cell, thresholds, holders and repeater lines."""
        second = {"axes": dict(chosen["axes"], doubled=True), "sizes": doubled(chosen["sizes"]),
                  "stage": "final", "tag": "chw_str_2", "band": {}, "tt": None, "ss": None,
                  "hold": None, "rejected": None}
        jobs = [{"bench": "line", "case": case, "sizes": second["sizes"], "corner": corner, "tag": "chw_str_2"}
                for corner in CORNERS for case in str_cases()]
        done = self.run(jobs)
        for corner in CORNERS:
            second[corner] = summarise([j for j in done if j["corner"] == corner], self.bare_delay(corner))
        for job in self.run([{"bench": "band", "sizes": second["sizes"], "corner": corner, "tag": "chw_str_2"}
                             for corner in CORNERS]):
            second["band"][job["corner"]] = job["result"]
        for cell in (chosen, second):
            self.holds(cell, HOLDERS)
        self.log("second cell and holders done")

        repeaters = [{"bench": "line", "case": case, "sizes": None, "corner": corner, "tag": "repeater"}
                     for corner in CORNERS for case in repeater_cases()]
        self.repeaters = self.run(repeaters)
        self.log("repeater lines done")
        return second


# ========================================================================
# report
# ========================================================================

def git_state():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the git state ({error})") from None
    return f"commit {head} plus the working tree" if dirty else f"commit {head}"


def run_date():
    try:
        return subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the date ({error})") from None


def table(header, rows):
    """reStructuredText simple table."""
    cells = [list(map(str, header))] + [list(map(str, row)) for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    text = [rule, "  ".join(c.ljust(w) for c, w in zip(cells[0], widths)).rstrip(), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    text.append(rule)
    return "\n".join(text) + "\n"


def best_repeater(jobs, corner, length):
    at = [j for j in jobs if j["corner"] == corner and j["case"]["length_um"] == length]
    return least(at, key=lambda j: j["result"]["delay_ps"])


def line_row(label, corner, length, job):
    r = job["result"]
    case = job["case"]
    if case["kind"] == "str":
        how = f"{case['count']} STR, {case['driver']}"
    elif case["kind"] == "repeater":
        how = f"{case['count']} x {case['repeater']} ({case['placement']}), {case['driver']}"
    else:
        how = case["driver"]
    return [f"{length / 1000:g}", corner, label, how, f"{r['rise_ps']:.0f}", f"{r['fall_ps']:.0f}",
            f"{r['delay_ps']:.0f}", f"{r['far_rise_ps']:.0f}", f"{r['far_fall_ps']:.0f}"]


def reference(point, corner):
    for job in point[corner]["lines"]:
        if all(job["case"].get(k) == v for k, v in REFERENCE.items()):
            return job["result"]
    raise SweepError(f"{point['tag']} has no reference line at {corner}")


def device_rows(first, second):
    names = [("P1", "p1", "weak hold of B"), ("N1", "n1", "rising-edge detector"),
             ("N2", "n2", "enables rising detection"), ("P2", "p2", "ends the B pulse"),
             ("P3", "p3", "pull-up driver"), ("N3", "n3", "sets D low"),
             ("N4", "n4", "weak hold of C"), ("P4", "p4", "falling-edge detector"),
             ("P5", "p5", "enables falling detection"), ("N5", "n5", "ends the C pulse"),
             ("N6", "n6", "pull-down driver"), ("P6", "p6", "sets D high"),
             ("chain P", "chain_p", "each chain stage"), ("chain N", "chain_n", "each chain stage"),
             ("keeper P", "keep_p", "both keeper inverters"), ("keeper N", "keep_n", "both keeper inverters"),
             ("late P", "late_p", "both late-copy inverters"), ("late N", "late_n", "both late-copy inverters")]
    rows = [[name, f"{first[key]:.2f}", fingers(first[key]), f"{second[key]:.2f}", fingers(second[key]), role]
            for name, key, role in names]
    rows.append(["chain stages", first["chain_stages"], "", second["chain_stages"], "", "each half"])
    return rows


def ratio_support(points):
    best = {}
    for ratio in RATIOS:
        ranked = rank(p for p in points if p["axes"]["ratio"] == ratio and p["stage"] == "s1")
        best[ratio] = ranked[0]["tt"]["score"] if ranked else None
    return best


def write_report(path, sweep, chosen, second, command, state, date, wall, rewritten=False):
    cells = (("chw_str_1", chosen), ("chw_str_2", second))
    out = []
    add = out.append

    add(f".. generated by {GENERATOR}; do not edit\n")
    add("STR sizing sweep\n================\n")
    add("This report gives the sizes of chw_str_1 and chw_str_2 chosen by the schematic sweep "
        "on the Metal3 ladder, and the line delays they reach against the bare line and the kit's "
        "inverter repeaters.\n")

    # run
    add("1. Run\n------\n")
    add(f"Every figure below was made by one run of ``{command}`` on {state}, dated {date}. "
        f"It took {wall / 60:.1f} minutes of wall time for {sweep.runner.count} ngspice runs "
        f"on {sweep.runner.workers} workers. The per-run figures are in ``benches/str_sizing/results.csv``."
        + (f" This text was rewritten from that run's saved state by ``python3 {GENERATOR} --report-only``, "
           "which runs no simulation." if rewritten else "") + "\n")

    # method
    add("2. Method\n---------\n")
    add("Each line is a Metal3 ladder from ``benches/ladder.py`` (10 pi segments per mm) driven by "
        "sg13g2_inv_4 or sg13g2_inv_8 and received by sg13g2_inv_1 with no further load. STRs sit at "
        "i L / (n + 1) along the line. The input has 50 ps edges. Delay is taken from the driver input "
        "at VDD/2 to the receiver output at VDD/2 and is the mean of the input rise and fall delays. "
        "The far-end columns give the same delay to the receiver input. Runs use ``.tran 5p`` with one "
        "ngspice thread, tt at 1.2 V and 25 C, ss at 1.08 V and 125 C.\n")
    add("Repeater lines use the same driver and receiver. Placement front puts n repeaters at i L / n, "
        "the first at the driver output, and placement spread puts them at i L / (n + 1). The delay "
        "is always from the driver input edge to the next receiver output edge, so an odd repeater "
        "count needs no correction.\n")
    add("A grid point is rejected when any of the following fails on any of its lines:\n")
    add("* exactly one B pulse on each rising line edge and one C pulse on each falling one, none of "
        "the other kind, and exactly one D edge per line edge,\n"
        "* B-low and C-high widths (VDD/2 to VDD/2) of 40 to 600 ps at tt and ss,\n"
        "* the least PSP channel current of (P2, N1, N2) and of (P5, P4, N5) at the worst instant "
        "at most 1 uA,\n"
        "* at most one D edge in each 10 ns step of the DC hold bench with A held low and high by "
        "sg13g2_inv_4 through 0.5 mm and 0 to 1 mA injected with both polarities, at tt and ss.\n")
    add("The DC hold bench takes its injection steps from a DC sweep of the holder and ladder alone "
        f"in {INJECT_FINE_A * 1e6:g} uA steps, so that each step moves A by at most "
        f"{HOLD_STEP_V * 1000:g} mV and the current by at most {HOLD_STEP_A * 1e6:g} uA. "
        "A point is screened out before any transient when its B gate (D forced high) trips at a "
        "lower A than its C gate (D forced low) at either corner, because A in that band makes "
        "both halves fire and the hold bench then oscillates.\n")
    add("The score of a point is the mean, over 2 and 5 mm, of its best tt delay over STR count and "
        "driver divided by the tt bare-line delay with sg13g2_inv_4. A lower score means a faster line.\n")
    add("The ss line checks and the DC hold bench are run only on the points that compete for a choice. "
        f"Each choice first checks points in score order, at most {CHECK_LIMIT} of them, until one passes "
        "every check, and that point's score is the best passing score. Every point free of faults at tt "
        f"whose score is at most {SELECT_WINDOW * 100:g} % above the best passing score lies in the window. "
        "The points of the window are checked in order of fewest pulse-chain stages and then of lowest "
        "score, and the first that passes every check is chosen. Fewer stages mean fewer devices and a "
        "shorter pulse, which leaves more margin under the 600 ps width limit at ss after layout. "
        "The first-stage choice applies this rule to the first-stage points, and the final choice "
        "applies it to every point of both stages.\n")

    # grid
    add("3. Grid\n-------\n")
    add("The first stage sweeps the axes below with the draft chain, late copy and N3/P6. "
        "N6 is P3 / 2 and P4 is 1.5 N1 throughout. P1 and N4 are equal.\n")
    add(table(["Axis", "Values"], [
        ["P3 (um)", "2.24, 4.48, 8.96"],
        ["N1 (um)", "0.75, 1.5, 3.0"],
        ["N2/N1 = P5/P4", "0.2 (1:5 reading), 1.5"],
        ["P1 = N4, times N1", "1.0, 1.6, 2.4"],
    ]))
    add("The second stage keeps the first stage's choice and sweeps the axes below.\n")
    add(table(["Axis", "Values"], [
        ["chain (stages, stage scale)", "(3, 1), (3, 2), (5, 1) with a unit stage of 0.30/0.15 um"],
        ["late copy scale", "1, 2 (unit 0.30/0.15 um)"],
        ["N3/P6 scale", "1, 2 (unit 0.74/1.12 um)"],
    ]))

    # rejections
    counts = {}
    for point in sweep.points:
        reason = point["rejected"]
        if reason is None:
            kind = "kept" if point["tt"] is not None else "not run"
        elif reason.startswith("band"):
            kind = "band at tt or ss"
        elif reason.startswith("hold"):
            kind = "DC hold oscillates"
        elif "pulses" in reason:
            kind = "pulse count " + reason.split(" ", 1)[0]
        elif "width" in reason:
            kind = "pulse width " + reason.split(" ", 1)[0]
        elif "overlap" in reason:
            kind = "overlap " + reason.split(" ", 1)[0]
        else:
            kind = reason
        counts[kind] = counts.get(kind, 0) + 1
    add(f"The sweep evaluated {len(sweep.points)} points. Their outcomes are counted below.\n")
    add(table(["Outcome", "Points"], sorted(counts.items())))
    window = sweep.selection["window"] if sweep.selection else []
    add("The points given the ss line checks and the DC hold bench are listed below in score order. "
        "The window column marks the points of the final choice's window.\n")
    add(table(["Point", "Axes", "Stages", "tt score", "Window", "Outcome"],
              [[p["tag"], axes_text(p["axes"]), stages(p), f"{p['tt']['score']:.4f}",
                "yes" if any(p is w for w in window) else "no", p["rejected"] or "passes"]
               for p in sorted(sweep.checked, key=lambda p: p["tt"]["score"])]))

    best = ratio_support(sweep.points)
    add("The best first-stage score of each reading of the document's ratio is listed below.\n")
    add(table(["N2/N1 = P5/P4", "Best score", "Kept points"],
              [[RATIOS[r], "none" if best[r] is None else f"{best[r]:.4f}",
                len(rank(p for p in sweep.points if p["axes"]["ratio"] == r and p["stage"] == "s1"))]
               for r in RATIOS]))
    scores = [p["tt"]["score"] for p in rank(sweep.points)]
    add(ratio_sentence(best) + " " + edge_sentence(chosen["axes"]) +
        f" On the same scale the bare line with the better of the two drivers scores {bare_score(sweep):.4f}" +
        (", which no STR point reaches." if min(scores) > bare_score(sweep) else ".") + "\n")
    second_stage = [p["tt"]["score"] for p in rank(p for p in sweep.points if p["stage"] == "s2")]
    if second_stage:
        spread = (max(second_stage) - min(second_stage)) / min(second_stage) * 100
        add(f"The second-stage points free of faults at tt differ in score by at most {spread:.2f} %, "
            "so the chain, the late copy and N3/P6 matter for the pulse width and the checks, "
            "not for the delay.\n")

    # sizes
    add("4. Chosen sizes\n---------------\n")
    if chosen["meets"]:
        add(choice_sentence(sweep.selection))
    else:
        add(f"No checked point passes every check. chw_str_1 is shown as point {chosen['tag']} "
            f"({axes_text(chosen['axes'])}), the best score at tt, which fails {chosen['rejected']}.")
    add("chw_str_2 doubles its driver (P3, N6) and detector (N1, N2, P4, P5) widths, "
        "and also P1/N4, which set the band against the detectors, and P2/N5, which end the pulse "
        "on the doubled driver gate. " + second_sentence(second) + " "
        "Widths are in um at L = 0.13 um, with the finger count used in the sweep.\n")
    add(table(["Device", "chw_str_1 w", "ng", "chw_str_2 w", "ng", "Role"],
              device_rows(chosen["sizes"], second["sizes"])))

    # cell figures
    add("5. Cell figures\n---------------\n")
    add("The trip points, widths and energy below are read on the 2 mm line with one STR at mid-line "
        "driven by sg13g2_inv_4. The rising trip point is A at the cell when B crosses VDD/2, and the "
        "falling one is A when C crosses VDD/2. Energy per edge is the charge drawn from the cell's own "
        "supply over one rise and one fall, times VDD, halved. The width range covers every line "
        "of the sweep.\n")
    rows = []
    for name, cell in cells:
        for corner in CORNERS:
            ref = reference(cell, corner)
            widths = [j["result"] for j in cell[corner]["lines"]]
            band = cell["band"][corner]
            rows.append([name, corner, f"{ref['trip_up_v']:.3f}", f"{ref['trip_dn_v']:.3f}",
                         f"{ref['width_min_ps']:.0f} to {ref['width_max_ps']:.0f}",
                         f"{min(w['width_min_ps'] for w in widths):.0f} to {max(w['width_max_ps'] for w in widths):.0f}",
                         f"{ref['energy_j'] * 1e15:.1f}",
                         f"{max(w['overlap_a'] for w in widths) * 1e6:.3f}",
                         f"{band['trip_b_v']:.3f}", f"{band['trip_c_v']:.3f}"])
    add(table(["Cell", "Corner", "Trip rise (V)", "Trip fall (V)", "Width, 2 mm (ps)", "Width, all (ps)",
               "Energy/edge (fJ)", "Overlap (uA)", "DC B trip (V)", "DC C trip (V)"], rows))
    add("The DC trip points come from a sweep of A with D forced. Both halves fire where A lies "
        "between the B trip and the C trip with the B trip lower, so the band is empty when the "
        "B trip is the higher one. "
        + band_sentence(cells) + "\n")

    add("The DC hold bench was run with each holding inverter below. The table gives the most D edges "
        "in one 10 ns step over both held levels and both polarities, and the largest step of A "
        "between quiet steps.\n")
    rows = []
    for name, cell in cells:
        for holder in HOLDERS:
            for corner in CORNERS:
                jobs = [j for j in cell["hold"][holder] if j["corner"] == corner]
                edges = max(j["result"]["d_edges"] for j in jobs)
                step = max(j["result"]["a_step_v"] for j in jobs)
                rows.append([name, holder, corner, edges, f"{step * 1000:.1f}", "holds" if edges <= 1 else "oscillates"])
    add(table(["Cell", "Holder", "Corner", "Most D edges", "Largest A step (mV)", "Result"], rows))
    steps = [j["result"]["a_step_v"] for _, cell in cells for holder in HOLDERS for j in cell["hold"][holder]]
    over = [x for x in steps if x > HOLD_STEP_V * 1.01]
    add(holder_sentence(sweep, cells) + " " + (
        f"In {len(over)} of the {len(steps)} hold runs A moved by more than {HOLD_STEP_V * 1000:g} mV "
        f"between two quiet steps, by at most {max(over) * 1000:.1f} mV, so the step aim was missed there."
        if over else f"Every hold run moved A by at most {HOLD_STEP_V * 1000:g} mV between quiet steps.") + "\n")

    # lines
    add("6. Line delays\n--------------\n")
    add("The table below compares the bare line, the best STR line of each cell and the best kit "
        "repeater line at each length and corner. Delays are in ps, rise and fall by the driver "
        "input edge.\n")
    rows = []
    for length in LENGTHS_UM:
        for corner in CORNERS:
            for driver in DRIVERS:
                rows.append(line_row("bare", corner, length,
                                     {"case": {"kind": "bare", "driver": driver},
                                      "result": sweep.bare[(corner, length, driver)]}))
            for name, cell in cells:
                rows.append(line_row(name, corner, length, cell[corner]["best"][length]))
            rows.append(line_row("repeaters", corner, length, best_repeater(sweep.repeaters, corner, length)))
    add(table(["mm", "Corner", "Line", "Best point", "Rise", "Fall", "Mean", "Far rise", "Far fall"], rows))
    add(verdict_sentence(sweep, cells) + "\n")

    with open(path, "w", encoding="utf-8", newline="\n") as stream:
        stream.write("\n".join(out))


def choice_sentence(selection):
    chosen, best, window = selection["chosen"], selection["best"], selection["window"]
    text = (f"chw_str_1 is point {chosen['tag']} ({axes_text(chosen['axes'])}), with {stages(chosen)} chain "
            f"stages and a tt score of {chosen['tt']['score']:.4f}. The best passing score is "
            f"{best['tt']['score']:.4f} (point {best['tag']}, {stages(best)} chain stages), and {len(window)} "
            f"points lie within {SELECT_WINDOW * 100:g} % of it.")
    if chosen is not best:
        margin = (chosen["tt"]["score"] - best["tt"]["score"]) / best["tt"]["score"] * 100
        return text + (f" Point {chosen['tag']} is chosen over point {best['tag']} because it has fewer chain "
                       f"stages, at a score {margin:.2f} % higher.")
    fewer = [p for p in window if stages(p) < stages(chosen)]
    if fewer:
        return text + " Every point of the window with fewer chain stages fails a check."
    return text + " No point of the window has fewer chain stages."


def second_sentence(second):
    faults = [f"{corner} {f}" for corner in CORNERS for f in second[corner]["faults"]]
    faults += [f"hold {f}" for f in hold_text(second, "sg13g2_inv_4")]
    if second["band"]["tt"]["band"] or second["band"]["ss"]["band"]:
        faults.append("band of A where both halves fire")
    if not faults:
        return "chw_str_2 passes every check of chw_str_1."
    return f"chw_str_2 fails {len(faults)} checks, the first being {faults[0]}."


def hold_text(point, holder):
    return [f"{job['corner']} A {job['level']} {job['polarity']:+d}: {job['result']['d_edges']} D edges"
            for job in point["hold"][holder] if job["result"]["d_edges"] > 1]


def axes_text(axes):
    parts = [f"P3 {axes['driver']:g}", f"N1 {axes['detector']:g}", f"ratio {RATIOS[axes['ratio']]}",
             f"P1=N4 {axes['weak']:g}", f"chain {axes['chain'][0]}x{axes['chain'][1]:g}",
             f"late {axes['late']:g}", f"N3/P6 {axes['setter']:g}"]
    return ", ".join(parts)


def ratio_sentence(best):
    low, high = best[0.2], best[1.5]
    if low is None and high is None:
        return "Neither reading left a point free of faults, so the sweep supports neither."
    if low is None or high is None:
        alone = "1.5" if low is None else "1:5"
        return f"Only the {alone} reading left points free of faults, so the sweep supports it."
    if low == high:
        return "Both readings reach the same best score, so the sweep does not tell them apart."
    winner, loser = ("1:5", "1.5") if low < high else ("1.5", "1:5")
    margin = abs(low - high) / max(low, high) * 100
    return (f"The {winner} reading reaches the lower best score, {margin:.1f} % below the {loser} "
            "reading, so the sweep supports it by that margin only.")


def edge_sentence(axes):
    values = {"driver": axes["driver"], "detector": axes["detector"],
              "weak_scale": round(axes["weak"] / axes["detector"], 3)}
    names = {"driver": "P3", "detector": "N1", "weak_scale": "P1/N1"}
    edges = []
    for key, value in values.items():
        grid = STAGE1_AXES[key]
        if value == min(grid):
            edges.append(f"{names[key]} ({value:g}, the smallest value swept)")
        elif value == max(grid):
            edges.append(f"{names[key]} ({value:g}, the largest value swept)")
    if not edges:
        return "The chosen point lies inside the first-stage grid on every axis."
    return ("The chosen point lies on the edge of the first-stage grid in " + " and ".join(edges) +
            ", so the optimum may lie beyond it.")


def bare_score(sweep):
    """Score of the best bare line on the scale of the STR points."""
    return sum(min(sweep.bare[("tt", length, d)]["delay_ps"] for d in DRIVERS) /
               sweep.bare[("tt", length, "sg13g2_inv_4")]["delay_ps"] for length in LENGTHS_UM) / len(LENGTHS_UM)


def band_sentence(cells):
    parts = []
    for name, cell in cells:
        for corner in CORNERS:
            band = cell["band"][corner]["band"]
            if band is None:
                margin = cell["band"][corner]["trip_b_v"] - cell["band"][corner]["trip_c_v"]
                parts.append(f"{name} has no band at {corner} (the B trip is {margin * 1000:.0f} mV above the C trip)")
            else:
                parts.append(f"{name} has a band from {band[0]:.3f} to {band[1]:.3f} V at {corner}")
    return "In the sweep, " + ", ".join(parts[:-1]) + " and " + parts[-1] + "."


def weakest_holder(cell):
    for holder in HOLDERS:
        if all(j["result"]["d_edges"] <= 1 for j in cell["hold"][holder]):
            return holder
    return None


def holder_sentence(sweep, cells):
    parts = []
    for name, cell in cells:
        holder = weakest_holder(cell)
        parts.append(f"{name} is held by {holder} and every stronger inverter tried" if holder
                     else f"no inverter tried holds {name}")
    return "At 1 mA and both corners, " + " and ".join(parts) + "."


def verdict_sentence(sweep, cells):
    parts = []
    for length in LENGTHS_UM:
        for corner in CORNERS:
            bare = min(sweep.bare[(corner, length, d)]["delay_ps"] for d in DRIVERS)
            rep = best_repeater(sweep.repeaters, corner, length)["result"]["delay_ps"]
            strs = min(cell[corner]["best"][length]["result"]["delay_ps"] for _, cell in cells)
            against_bare = "beats" if strs < bare else "does not beat"
            against_rep = "beats" if strs < rep else "loses to"
            parts.append(f"At {length / 1000:g} mm and {corner} the best STR line ({strs:.0f} ps) "
                         f"{against_bare} the best bare line ({bare:.0f} ps) and {against_rep} "
                         f"the best repeater line ({rep:.0f} ps).")
    return " ".join(parts)


def csv_rows(sweep, extra=()):
    for point in list(sweep.points) + list(extra):
        yield {"bench": "point", "tag": point["tag"], "corner": "tt",
               "score": f"{point['tt']['score']:.4f}" if point["tt"] else "",
               "sizes": size_label(point["sizes"]), "faults": point["rejected"] or ""}
    for job in sweep.rows:
        r = job["result"]
        row = {"bench": job["bench"], "tag": job["tag"], "corner": job["corner"]}
        if job["bench"] == "line":
            case = job["case"]
            row.update({"length_um": case["length_um"], "driver": case["driver"], "kind": case["kind"],
                        "count": case.get("count", 0), "repeater": case.get("repeater", ""),
                        "placement": case.get("placement", ""),
                        "rise_ps": f"{r['rise_ps']:.1f}", "fall_ps": f"{r['fall_ps']:.1f}",
                        "delay_ps": f"{r['delay_ps']:.1f}",
                        "far_rise_ps": f"{r['far_rise_ps']:.1f}", "far_fall_ps": f"{r['far_fall_ps']:.1f}"})
            if case["kind"] == "str":
                row["faults"] = "; ".join(line_faults(r))
                if not r.get("pulse_faults"):
                    row.update({"width_min_ps": f"{r['width_min_ps']:.1f}",
                                "width_max_ps": f"{r['width_max_ps']:.1f}",
                                "trip_up_v": f"{r['trip_up_v']:.3f}", "trip_dn_v": f"{r['trip_dn_v']:.3f}",
                                "overlap_ua": f"{r['overlap_a'] * 1e6:.4f}",
                                "energy_fj": f"{r['energy_j'] * 1e15:.2f}"})
        elif job["bench"] == "hold":
            row.update({"kind": f"hold_{job['level']}", "driver": job["holder"], "count": job["polarity"],
                        "d_edges": r["d_edges"], "a_step_mv": f"{r['a_step_v'] * 1000:.1f}",
                        "faults": "oscillates" if r["d_edges"] > 1 else ""})
        else:
            row.update({"kind": "threshold", "trip_up_v": f"{r['trip_b_v']:.3f}",
                        "trip_dn_v": f"{r['trip_c_v']:.3f}",
                        "faults": "" if r["band"] is None else "band"})
        yield row


CSV_FIELDS = ("bench", "tag", "corner", "score", "kind", "length_um", "driver", "count", "repeater", "placement",
              "rise_ps", "fall_ps", "delay_ps", "far_rise_ps", "far_fall_ps", "width_min_ps",
              "width_max_ps", "trip_up_v", "trip_dn_v", "overlap_ua", "energy_fj", "d_edges",
              "a_step_mv", "faults", "sizes")


def write_csv(path, sweep, command, extra=()):
    with open(path, "w", encoding="utf-8", newline="") as stream:
        stream.write(f"# generated by {GENERATOR}: {command}\n")
        writer = csv.DictWriter(stream, fieldnames=CSV_FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in csv_rows(sweep, extra):
            writer.writerow(row)


# ========================================================================
# command line
# ========================================================================

STATE = os.path.join(RUN_ROOT, "state.pickle")


class Saved:
    """Sweep data without the worker pool, for a report rerun."""

    def __init__(self, sweep):
        self.points, self.rows, self.bare = sweep.points, sweep.rows, sweep.bare
        self.checked, self.repeaters = sweep.checked, sweep.repeaters
        self.selection = sweep.selection
        self.runner = argparse.Namespace(count=sweep.runner.count, workers=sweep.runner.workers)


def save_state(sweep, chosen, second, command, wall):
    os.makedirs(RUN_ROOT, exist_ok=True)
    with open(STATE, "wb") as stream:
        pickle.dump({"sweep": Saved(sweep), "chosen": chosen, "second": second,
                     "command": command, "wall": wall, "state": git_state(), "date": run_date()}, stream)


def write_outputs(saved, rewritten=False):
    write_csv(RESULTS, saved["sweep"], saved["command"], extra=(saved["second"],))
    write_report(REPORT, saved["sweep"], saved["chosen"], saved["second"], saved["command"],
                 saved["state"], saved["date"], saved["wall"], rewritten)


def main(argv=None):
    parser = argparse.ArgumentParser(description="STR sizing sweep on the Metal3 ladder.")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the CSV and report from the last run's saved state")
    args = parser.parse_args(argv)
    if args.report_only:
        try:
            with open(STATE, "rb") as stream:
                saved = pickle.load(stream)
        except (OSError, pickle.UnpicklingError) as error:
            print(f"sweep: cannot read {STATE} ({error})", file=sys.stderr)
            return 1
        write_outputs(saved, rewritten=True)
        return 0
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")

    command = " ".join(["python3", GENERATOR] + [shlex.quote(a) for a in (sys.argv[1:] if argv is None else argv)])
    began = time.time()

    def log(text):
        print(f"[{time.time() - began:6.0f} s] {text}", flush=True)

    runner = Runner(args.workers)
    try:
        sweep = Sweep(runner, log)
        sweep.bare_lines()
        log("bare lines done")

        sweep.screen(STAGE1, "s1")
        base = sweep.choose("s1")
        log(f"stage 1 choice {base['tag']}")

        sweep.screen(stage2_points({k: base["axes"][k] for k in ("driver", "detector", "ratio", "weak")}), "s2")
        chosen = sweep.choose()
        log(f"final choice {chosen['tag']}")

        second = sweep.finish(chosen)
        runner.close()
        save_state(sweep, chosen, second, command, time.time() - began)
        with open(STATE, "rb") as stream:
            write_outputs(pickle.load(stream))
    except SweepError as error:
        runner.pool.terminate()
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    log(f"wrote {RESULTS} and {REPORT} after {runner.count} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
