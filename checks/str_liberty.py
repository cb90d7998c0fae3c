# ========================================================================
# str_liberty.py: STR Liberty against a second ngspice run
# ========================================================================
"""Leakage and energies of the STR cells in a Liberty file, checked twice.

Second run
    Leakage comes from the end of a DC sweep of A from the other rail, so the
    cell reaches each held state by its own DC path with no .ic or .nodeset,
    and is the power every source delivers there: VDD times the current VDD
    gives plus v(a) times the current the source on A gives (VSS is at 0 V).
    Energy comes from one transient per slew that drives A up and then down
    with a PULSE source and a 2 ps step limit, integrates the VDD current of a
    wrdata table here, over a window that opens PRE_NS before the ramp and
    closes SETTLE_NS after it, less VDD's share of the leakage over the
    window. The energy is drawn from VDD alone, because the charge the line's
    source pushes through A belongs to the line, and so only VDD's share of
    the leakage is taken off it. Each figure must agree within its tolerance.

Hand sums
    The pin capacitance against the gate and junction capacitances of the
    devices on A plus every C element on A. The energy of both edges at the
    fastest slew and of the rise at the slowest against VDD^2 times the
    capacitance of the nets that switch in one pulse, plus VDD times the
    charge P3 pushes into A on a rising edge (the PSP channel current of the
    P3 fingers, from the second run). N6 pushes its charge from A into VSS,
    so it draws nothing from VDD.
"""

import argparse
import math
import os
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))
sys.path.append(str(ROOT))

from char.spice import SPICEINIT, SpiceError, simulate  # noqa: E402
from lefread import ReadError  # noqa: E402
from libread import Library    # noqa: E402
from wrdata import WaveError, read_blocks  # noqa: E402

PDK       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS    = PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
EXTRACTED = ROOT / "build" / "extracted"
RUN_ROOT  = ROOT / "build" / "char" / "str" / "check"

CELLS   = ("chw_str_1", "chw_str_2")
CORNERS = {
    "tt": {"models": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss": {"models": "mos_ss", "vdd": 1.08, "temp": 125},
}
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# The second run agrees within 0.3 % on leakage and 0.6 % on energy, and the
# two leakage states differ by 12 % or more (chw_str_1 at tt, where N6 adds
# 63 pW from A to the "A" state), so 2 % catches a swap.
LEAKAGE_TOLERANCE = 0.02
ENERGY_TOLERANCE  = 0.02

# Liberty over hand sum. The pin sum reads 0.87 to 0.89, the energy sums 0.94
# to 1.31, so a doubled or halved value leaves its band either way. The
# energy band reaches higher because the sum leaves out crowbar current and
# the double swing of coupling to nets that move against A.
CAP_BAND          = (0.7, 1.4)
ENERGY_BAND       = (0.75, 1.6)

LEAKAGE_NAMES = ("supply_current", "pin_current", "pin_volts", "state_d")
SWEEP_STEP_V  = 0.01
LEAD_NS       = 1.0
PRE_NS        = 0.5
SETTLE_NS     = 5.0
STEP_PS       = 0.5
MAX_STEP_PS   = 2

# per-um device capacitance, fF, from ngspice .ac at 1 MHz of one device
# (sg13_lv_nmos or sg13_lv_pmos, w=1u l=0.13u ng=1, mos_tt, 25 C, 1.2 V),
# as device_figures() derives them again (--device-figures). Gate: drain,
# source and bulk on the source rail, the gate at that rail (off) or the
# other (on). Drain: gate off, drain at 0 V and at VDD and the mean taken,
# with ad and pd zero, 1 um2 and 10 um to split the gate-edge, area and
# perimeter parts. mos_ss at 125 C gives gate and edge parts within 5 % and
# area and perimeter parts up to 18 % higher.
DEVICE_FF = {
    "nmos": {"gate_off": 1.312, "gate_on": 2.003, "edge": 0.5942, "area": 0.8588, "perimeter": 0.02047},
    "pmos": {"gate_off": 1.084, "gate_on": 1.642, "edge": 0.4555, "area": 0.7519, "perimeter": 0.02732},
}

# nets that draw C VDD^2 from VDD in one pulse
# A net that goes and returns, or only rises, draws C VDD^2 once, and one that
# only falls draws nothing. On a rising edge the B chain goes and returns and
# dn, dl1, n1 and p4 rise (n1 and p4 by less than VDD, counted in full). On
# a falling edge the C chain goes and returns and d and dl rise.
SWITCHED = {
    "rise": ("b", "b1", "b2", "bq", "dn", "dl1", "n1", "p4"),
    "fall": ("c", "c1", "c2", "cq", "d", "dl"),
}

# hand energy points: both edges at the fastest slew, and the rise at the
# slowest, where P3's push into A is most of the energy. The slow fall is
# left out, because current through P4, P5 and N4 while A crosses mid-rail
# adds up to 20 % there and a switched-capacitance sum has no term for it.
HAND_POINTS = (("rise", 0), ("fall", 0), ("rise", len(SLEWS_NS) - 1))

SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
MEAS   = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class CheckError(Exception):
    pass


# ========================================================================
# Liberty
# ========================================================================

@dataclass
class LibertyCell:
    name:              str
    capacitance:       float
    rise_capacitance:  float
    fall_capacitance:  float
    rise_power:        list
    fall_power:        list
    leakage:           dict
    cell_leakage:      float


def read_liberty(path):
    try:
        return Library(path)
    except ReadError as error:
        raise CheckError(f"unparsed Liberty: {error}") from None


def liberty_cell(library, name):
    """The figures of one STR cell; a missing cell, pin, table or state fails."""
    if name not in library.cells:
        raise CheckError(f"{library.path}: cell {name} is missing")
    cell = library.cells[name]
    where = f"{library.path}: {name}"

    pins = [pin for pin in cell.children("pin") if pin.name == "A"]
    if len(pins) != 1:
        raise CheckError(f"{where}: {'no' if not pins else 'more than one'} pin A")
    pin = pins[0]
    if pin.attributes.get("direction") != "inout":
        raise CheckError(f"{where}: pin A is not inout")

    # internal power tables
    powers = pin.children("internal_power")
    if len(powers) != 1:
        raise CheckError(f"{where}: pin A has {len(powers)} internal_power groups, not one")
    tables = {}
    for kind in ("rise_power", "fall_power"):
        found = powers[0].children(kind)
        if len(found) != 1:
            raise CheckError(f"{where}: pin A has {len(found)} {kind} tables, not one")
        tables[kind] = passive_table(library, found[0], f"{where} {kind}")

    # leakage states
    leakage = {}
    for group in cell.children("leakage_power"):
        when = group.attributes.get("when")
        if when in leakage:
            raise CheckError(f"{where}: leakage state when \"{when}\" is given twice")
        leakage[when] = number(library, group, "value", where)
    for when in ("A", "!A"):
        if when not in leakage:
            raise CheckError(f"{where}: no leakage_power when \"{when}\"")

    return LibertyCell(name, number(library, pin, "capacitance", where),
                       number(library, pin, "rise_capacitance", where),
                       number(library, pin, "fall_capacitance", where),
                       tables["rise_power"], tables["fall_power"], leakage,
                       number(library, cell, "cell_leakage_power", where))


def number(library, group, name, where):
    if name not in group.attributes:
        raise CheckError(f"{where}: {group.kind} has no {name}")
    try:
        value = float(group.attributes[name])
    except ValueError:
        raise CheckError(f"{where}: {name} '{group.attributes[name]}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {name} is not finite")
    return value


def passive_table(library, group, where):
    """Seven values over the kit's slew index."""
    for name in ("index_1", "values"):
        if name not in group.complex:
            raise CheckError(f"{where}: no {name}")
    try:
        args, line = group.complex["index_1"][-1]
        index = library.numbers(" ".join(args), line)
        args, line = group.complex["values"][-1]
        values = library.numbers(" ".join(args), line)
    except ReadError as error:
        raise CheckError(f"unparsed Liberty: {error}") from None
    if len(index) != len(SLEWS_NS) or any(abs(a - b) > 1e-9 for a, b in zip(index, SLEWS_NS)):
        raise CheckError(f"{where}: index_1 is {index}, not the kit's {list(SLEWS_NS)}")
    if len(values) != len(SLEWS_NS):
        raise CheckError(f"{where}: {len(values)} values, not {len(SLEWS_NS)}")
    if not all(math.isfinite(value) for value in values):
        raise CheckError(f"{where}: a value is not finite")
    return values


# ========================================================================
# netlist
# ========================================================================

@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    kind:   str
    params: dict


def value(word, where):
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise CheckError(f"{where}: '{word}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_netlist(path):
    """Devices and capacitors of a flat extracted subcircuit, nets in lower case."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read netlist {path} ({error})") from None
    devices, capacitors = [], []
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        where  = f"{path}:{line_number}"
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        head = fields[0][0].upper()
        if head == "X" and len(fields) >= 6 and fields[5].endswith(("nmos", "pmos")):
            params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            for key in ("w", "ad", "as", "pd", "ps"):
                if key not in params:
                    raise CheckError(f"{where}: device {fields[0]} has no {key}")
            sizes = {key: value(params[key], where) for key in ("w", "ad", "as", "pd", "ps")}
            devices.append(Device(fields[0].lower(), fields[1].lower(), fields[2].lower(), fields[3].lower(),
                                  fields[5][-4:], sizes))
        elif head == "C" and len(fields) == 4:
            capacitors.append((fields[1].lower(), fields[2].lower(), value(fields[3], where)))
        else:
            raise CheckError(f"{where}: unparsed line '{line.strip()}'")
    if not devices:
        raise CheckError(f"{path}: no devices")
    return devices, capacitors


def net_capacitance(devices, capacitors, gate_figure):
    """Hand capacitance of every net in F, split into wire, gate and junction."""
    parts = {"wire": Counter(), "gate": Counter(), "junction": Counter()}
    for a, b, c in capacitors:
        parts["wire"][a] += c
        parts["wire"][b] += c
    for device in devices:
        figures = DEVICE_FF[device.kind]
        w_um    = device.params["w"] * 1e6
        parts["gate"][device.gate] += gate_figure(figures) * w_um * 1e-15
        for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            parts["junction"][net] += (figures["edge"] * w_um + figures["area"] * device.params[area] * 1e12 +
                                       figures["perimeter"] * device.params[perimeter] * 1e6) * 1e-15
    return parts


def gate_held(figures):
    return figures["gate_off"]


def gate_swing(figures):
    return (figures["gate_off"] + figures["gate_on"]) / 2


def p3_fingers(devices):
    """P3: the PMOS fingers from VDD to A gated by b."""
    found = [device.name for device in devices
             if device.kind == "pmos" and device.gate == "b" and {device.drain, device.source} == {"a", "vdd"}]
    if not found:
        raise CheckError("no P3 finger (PMOS from VDD to A gated by b) in the netlist")
    return found


# ========================================================================
# second run
# ========================================================================

def deck_head(title, corner, netlist):
    spec = CORNERS[corner]
    return (f"* {title}\n"
            f".lib {MODELS} {spec['models']}\n"
            f".include {netlist}\n"
            f".temp {spec['temp']}\n\n")


def leakage_deck(cell, corner, level, netlist):
    """DC sweep of A from the other rail into the held level."""
    vdd = CORNERS[corner]["vdd"]
    start, stop, step = (0.0, vdd, SWEEP_STEP_V) if level == "high" else (vdd, 0.0, -SWEEP_STEP_V)
    return deck_head(f"{cell} {corner}: leakage at the end of a DC sweep of A to the {level} level",
                     corner, netlist) + "\n".join([
        f"VDD  vdd 0 {vdd}",
        f"VA   a   0 {start}",
        f"XDUT a vdd 0 {cell}",
        f".dc VA {start} {stop} {step}",
        f".meas dc supply_current FIND i(vdd) AT={stop}",
        f".meas dc pin_current    FIND i(va) AT={stop}",
        f".meas dc pin_volts      FIND v(a) AT={stop}",
        f".meas dc state_d        FIND v(xdut.d) AT={stop}",
        ".end",
    ]) + "\n"


def edge_times(slew_ns):
    """Rise and fall ramp starts and the two windows, ns."""
    ramp      = slew_ns / 0.6
    rise      = LEAD_NS
    rise_stop = rise + ramp + SETTLE_NS
    fall      = rise_stop + PRE_NS
    fall_stop = fall + ramp + SETTLE_NS
    return {"ramp": ramp, "rise": rise, "fall": fall,
            "windows": {"rise": (rise - PRE_NS, rise_stop), "fall": (fall - PRE_NS, fall_stop)}}


def probe(finger):
    return f"@n.xdut.{finger}.nsg13_lv_pmos[ids]"


def energy_deck(cell, corner, slew_ns, netlist, fingers):
    """One rise and one fall of A, the VDD current written as a table."""
    vdd     = CORNERS[corner]["vdd"]
    times   = edge_times(slew_ns)
    stop    = times["windows"]["fall"][1] + 0.1
    width   = times["fall"] - times["rise"] - times["ramp"]
    vectors = ["i(vdd)", "v(xdut.b)", "v(xdut.c)", "v(xdut.d)"] + [probe(f) for f in fingers]
    title   = f"{cell} {corner}: VDD current over one rise and one fall of A, {slew_ns:g} ns slew"
    return deck_head(title, corner, netlist) + "\n".join([
        f"VDD  vdd 0 {vdd}",
        f"VA   a   0 PULSE(0 {vdd} {times['rise']:.6f}n {times['ramp']:.6f}n {times['ramp']:.6f}n "
        f"{width:.6f}n {2 * stop:.6f}n)",
        f"XDUT a vdd 0 {cell}",
        f".ic v(xdut.d)={vdd}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(vectors),
        f"tran {STEP_PS}p {stop:.6f}n 0 {MAX_STEP_PS}p",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"


def ngspice(folder, deck):
    """ngspice's log of one deck in its own folder, with no wave table left from before."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "wave.txt").unlink(missing_ok=True)
    return simulate(deck, folder)


def measured(text, names, where):
    found = {}
    for name, word in MEAS.findall(text):
        if name in names and name not in found:
            try:
                found[name] = float(word)
            except ValueError:
                raise CheckError(f"{where}: {name} is '{word}', not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)} in the ngspice output")
    return found


def integral(times, values, start, stop):
    """Trapezoid integral of a sampled waveform from start to stop."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise CheckError(f"window {start:.4g} to {stop:.4g} s is not inside the run "
                         f"({times[0]:.4g} to {times[-1]:.4g} s)")

    def at(t):
        for i in range(1, len(times)):
            if times[i] >= t:
                span = times[i] - times[i - 1]
                part = (t - times[i - 1]) / span if span > 0 else 1.0
                return values[i - 1] + part * (values[i] - values[i - 1])
        return values[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < stop] + [(stop, at(stop))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def run_job(job):
    """One second-run deck; returns (job, values or error text)."""
    cell, corner, kind, point, netlist = job
    folder = RUN_ROOT / corner / cell / (f"leak_{point}" if kind == "leakage" else f"edges_{point:g}ns")
    label  = f"{cell} {corner} " + (f"leakage with A {point}" if kind == "leakage" else f"energy at {point:g} ns")
    try:
        if kind == "leakage":
            text = ngspice(folder, leakage_deck(cell, corner, point, netlist))
            return job, measured(text, LEAKAGE_NAMES, folder)
        devices, _ = read_netlist(netlist)
        fingers = p3_fingers(devices)
        ngspice(folder, energy_deck(cell, corner, point, netlist, fingers))
        blocks = read_blocks(folder / "wave.txt")
        if len(blocks) != 1:
            raise CheckError(f"{folder}: {len(blocks)} wrdata blocks, not one")
        return job, edge_figures(corner, point, blocks[0], fingers)
    except (CheckError, SpiceError, WaveError) as error:
        return job, f"{label}: {error}"


def edge_figures(corner, slew_ns, wave, fingers):
    """VDD charge, P3 charge and pulse levels in each window of one run."""
    vdd     = CORNERS[corner]["vdd"]
    times   = wave["time"]
    columns = ["i(vdd)", "v(xdut.b)", "v(xdut.c)", "v(xdut.d)"] + [probe(f) for f in fingers]
    missing = [name for name in columns if name not in wave]
    if missing:
        raise CheckError(f"no {', '.join(missing)} in the wrdata table")
    figures = {}
    for edge, (start, stop) in edge_times(slew_ns)["windows"].items():
        start, stop = start * 1e-9, stop * 1e-9
        inside = [i for i, t in enumerate(times) if start <= t <= stop]
        if not inside:
            raise CheckError(f"no time point in the {edge} window")
        last   = inside[-1]

        # PSP gives ids from whichever terminal it takes as source, so the sign
        # follows each finger's orientation and only the magnitude is summed
        figures[edge] = {
            "charge":    -integral(times, wave["i(vdd)"], start, stop),
            "p3_charge": sum(abs(integral(times, wave[probe(f)], start, stop)) for f in fingers),
            "b_min":     min(wave["v(xdut.b)"][i] for i in inside),
            "c_max":     max(wave["v(xdut.c)"][i] for i in inside),
            "end":       {net: wave[f"v(xdut.{net})"][last] for net in ("b", "c", "d")},
        }
        fired = figures[edge]["b_min"] < vdd / 2 if edge == "rise" else figures[edge]["c_max"] > vdd / 2
        if not fired:
            raise CheckError(f"no {'B' if edge == 'rise' else 'C'} pulse in the {edge} window")
        held = {"b": vdd, "c": 0.0, "d": 0.0 if edge == "rise" else vdd}
        for net, level in held.items():
            if abs(figures[edge]["end"][net] - level) > 0.1 * vdd:
                raise CheckError(f"{net} is at {figures[edge]['end'][net]:.3f} V at the end of the {edge} "
                                 f"window, not back at {level:g} V")
    return figures


# ========================================================================
# comparison
# ========================================================================

def relative(value, reference):
    return (value - reference) / abs(reference)


def compare(label, liberty, second, tolerance, unit, scale=1.0):
    """One line for a figure against the second run; True when within tolerance."""
    difference = relative(liberty, second)
    ok = abs(difference) <= tolerance
    print(f"{label:<38} liberty {liberty * scale:11.5g} {unit:<3} second run {second * scale:11.5g} {unit:<3} "
          f"diff {difference * 100:+7.3f} %  limit {tolerance * 100:g} %  {'ok' if ok else 'MISMATCH'}")
    return ok


def in_band(label, liberty, hand, band, unit, detail, scale=1.0):
    ratio = liberty / hand
    ok = band[0] <= ratio <= band[1]
    print(f"{label:<38} liberty {liberty * scale:11.5g} {unit:<3} hand sum   {hand * scale:11.5g} {unit:<3} "
          f"ratio {ratio:6.3f}  band {band[0]:g} to {band[1]:g}  {'ok' if ok else 'MISMATCH'}  ({detail})")
    return ok


def supply_watts(leakage, vdd):
    """VDD's share of each state's leakage, W."""
    return {"A": -leakage["high"]["supply_current"] * vdd, "!A": -leakage["low"]["supply_current"] * vdd}


def leakage_watts(leakage, vdd):
    """Each state's leakage, W: VDD's share plus the power of the source on A.

    ngspice counts a source's current from its + node through the source, so
    what a source gives is -I.
    """
    supply = supply_watts(leakage, vdd)
    return {when: supply[when] - leakage[level]["pin_current"] * leakage[level]["pin_volts"]
            for when, level in (("A", "high"), ("!A", "low"))}


def second_energy(edges, supply_w, slew_ns, vdd):
    """Energy per edge in J, VDD's share of the leakage split at the ramp's midpoint as the Liberty definition."""
    times  = edge_times(slew_ns)
    energy = {}
    for edge, (start, stop) in times["windows"].items():
        middle = times[edge] + times["ramp"] / 2
        old, new = ("!A", "A") if edge == "rise" else ("A", "!A")
        leak = (supply_w[old] * (middle - start) + supply_w[new] * (stop - middle)) * 1e-9
        energy[edge] = edges[edge]["charge"] * vdd - leak
    return energy


def check_second_run(cell, corner, lib_cell, leakage, edges):
    """Leakage states and every energy against the second run; returns the mismatches."""
    vdd   = CORNERS[corner]["vdd"]
    fails = 0

    # held states reached by the DC sweeps
    for level, d_level in (("high", 0.0), ("low", vdd)):
        if abs(leakage[level]["state_d"] - d_level) > 0.1 * vdd:
            print(f"{cell} {corner}: the DC sweep to A {level} left d at {leakage[level]['state_d']:.3f} V, "
                  f"not {d_level:g} V, MISMATCH")
            fails += 1

    # leakage
    leak_w = leakage_watts(leakage, vdd)
    for when in ("A", "!A"):
        fails += not compare(f"{cell} {corner} leakage \"{when}\"", lib_cell.leakage[when] * 1e-12, leak_w[when],
                             LEAKAGE_TOLERANCE, "pW", 1e12)
    fails += not compare(f"{cell} {corner} cell_leakage_power", lib_cell.cell_leakage * 1e-12,
                         (leak_w["A"] + leak_w["!A"]) / 2, LEAKAGE_TOLERANCE, "pW", 1e12)

    # energies
    supply_w = supply_watts(leakage, vdd)
    second   = {slew: second_energy(edges[slew], supply_w, slew, vdd) for slew in SLEWS_NS}
    for edge, table in (("rise", lib_cell.rise_power), ("fall", lib_cell.fall_power)):
        for slew, liberty in zip(SLEWS_NS, table):
            fails += not compare(f"{cell} {corner} {edge}_power {slew:g} ns", liberty * 1e-12, second[slew][edge],
                                 ENERGY_TOLERANCE, "fJ", 1e15)
    return fails


def check_hand(cell, corner, lib_cell, netlist, p3_charge):
    """Pin capacitance and energy against hand sums; p3_charge by (edge, slew index) in C."""
    vdd   = CORNERS[corner]["vdd"]
    fails = 0
    devices, capacitors = read_netlist(netlist)

    # pin capacitance
    held = net_capacitance(devices, capacitors, gate_held)
    pin  = {part: held[part]["a"] for part in held}
    fails += not in_band(f"{cell} {corner} capacitance, hand", lib_cell.capacitance * 1e-12, sum(pin.values()),
                         CAP_BAND, "fF", ", ".join(f"{part} {c * 1e15:.2f} fF" for part, c in pin.items()), 1e15)

    # switched capacitance and P3
    swing = net_capacitance(devices, capacitors, gate_swing)
    for edge, index in HAND_POINTS:
        table    = lib_cell.rise_power if edge == "rise" else lib_cell.fall_power
        switched = sum(swing[part][net] for part in swing for net in SWITCHED[edge])
        push     = p3_charge[(edge, index)] if edge == "rise" else 0.0
        hand     = switched * vdd ** 2 + push * vdd
        detail   = f"switched {switched * 1e15:.2f} fF, P3 {push * 1e15:.2f} fC"
        fails += not in_band(f"{cell} {corner} {edge}_power {SLEWS_NS[index]:g} ns, hand", table[index] * 1e-12,
                             hand, ENERGY_BAND, "fJ", detail, 1e15)
    return fails


# ========================================================================
# device figures
# ========================================================================

def device_deck(corner, kind, figure, bias):
    """One device with 1 V AC on the gate or the drain, the rest AC grounds."""
    spec  = CORNERS[corner]
    vdd   = spec["vdd"]
    rail  = 0.0 if kind == "nmos" else vdd
    other = vdd - rail
    geometry = {"edge": "ad=1e-18 pd=0", "area": "ad=1e-12 pd=0", "perimeter": "ad=1e-18 pd=10u"}
    if figure.startswith("gate"):
        gate, drain, terminal, extra = (other if figure == "gate_on" else rail), rail, "g", ""
    else:
        gate, drain, terminal, extra = rail, (rail if bias == 0 else other), "d", geometry[figure]
    return "\n".join([
        f"* {kind} {figure} capacitance per um, drain bias {bias}",
        f".lib {MODELS} {spec['models']}",
        f".temp {spec['temp']}",
        f"VR r 0 {rail}",
        f"VG g 0 DC {gate} AC {1 if terminal == 'g' else 0}",
        f"VD d 0 DC {drain} AC {1 if terminal == 'd' else 0}",
        f"XM d g r r sg13_lv_{kind} w=1u l=0.13u ng=1 " + (f"as=1e-18 ps=0 {extra}" if extra else ""),
        ".control",
        "ac lin 1 1e6 1e6",
        f"let terminal_imag = imag(i(v{terminal}))",
        "print terminal_imag",
        ".endc",
        ".end",
    ]) + "\n"


def device_figures(corner, folder=RUN_ROOT / "device"):
    """DEVICE_FF again from ngspice, fF per um, um2 or um of perimeter."""
    figures = {}
    for kind in ("nmos", "pmos"):
        raw = {}
        for figure in ("gate_off", "gate_on", "edge", "area", "perimeter"):
            biases = (0,) if figure.startswith("gate") else (0, 1)
            values = []
            for bias in biases:
                text = ngspice(Path(folder) / corner / f"{kind}_{figure}_{bias}",
                               device_deck(corner, kind, figure, bias))
                current = measured(text, ("terminal_imag",), folder)["terminal_imag"]
                values.append(-current / (2 * math.pi * 1e6) * 1e15)
            raw[figure] = sum(values) / len(values)
        figures[kind] = {"gate_off": raw["gate_off"], "gate_on": raw["gate_on"], "edge": raw["edge"],
                         "area": raw["area"] - raw["edge"], "perimeter": (raw["perimeter"] - raw["edge"]) / 10}
    return figures


# ========================================================================
# command line
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="STR Liberty leakage and energy against a second ngspice run.")
    parser.add_argument("--lib", help="Liberty file")
    parser.add_argument("--corner", required=True, choices=tuple(CORNERS))
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--device-figures", action="store_true",
                        help="derive the per-um device capacitances again and print them")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    began = time.time()

    if args.device_figures:
        try:
            figures = device_figures(args.corner)
        except (CheckError, SpiceError) as error:
            print(f"str_liberty: FAIL: {error}", file=sys.stderr)
            return 1
        for kind, row in figures.items():
            print(f"{kind}: " + ", ".join(f"{name} {row[name]:.4g} (in use {DEVICE_FF[kind][name]:g})"
                                          for name in row))
        return 0
    if not args.lib:
        parser.error("--lib is required")

    # inputs before any run
    try:
        library   = read_liberty(args.lib)
        lib_cells = {cell: liberty_cell(library, cell) for cell in CELLS}
        netlists  = {cell: Path(args.netlists) / f"{cell}.spice" for cell in CELLS}
        for cell, netlist in netlists.items():
            if not netlist.is_file():
                raise CheckError(f"{cell}: no extracted netlist {netlist}")
            p3_fingers(read_netlist(netlist)[0])
    except CheckError as error:
        print(f"str_liberty: FAIL: {error}", file=sys.stderr)
        return 1

    jobs = []
    for cell in CELLS:
        jobs += [(cell, args.corner, "leakage", level, netlists[cell]) for level in ("low", "high")]
        jobs += [(cell, args.corner, "edges", slew, netlists[cell]) for slew in SLEWS_NS]
    with Pool(args.jobs) as pool:
        done = pool.map(run_job, jobs, chunksize=1)

    errors  = [values for _, values in done if isinstance(values, str)]
    if errors:
        for error in errors:
            print(f"str_liberty: FAIL: {error}", file=sys.stderr)
        return 1
    results = {(cell, kind, point): values for (cell, _, kind, point, _), values in done}

    fails = 0
    for cell in CELLS:
        leakage = {level: results[(cell, "leakage", level)] for level in ("low", "high")}
        edges   = {slew: results[(cell, "edges", slew)] for slew in SLEWS_NS}
        pushed  = {(edge, index): edges[SLEWS_NS[index]][edge]["p3_charge"] for edge, index in HAND_POINTS}
        try:
            fails += check_second_run(cell, args.corner, lib_cells[cell], leakage, edges)
            fails += check_hand(cell, args.corner, lib_cells[cell], netlists[cell], pushed)
        except CheckError as error:
            print(f"str_liberty: FAIL: {cell} {args.corner}: {error}", file=sys.stderr)
            return 1

    if fails:
        print(f"str_liberty: FAIL: {fails} figures of {args.lib} at {args.corner} do not match", file=sys.stderr)
        return 1
    print(f"str_liberty: {args.lib} at {args.corner} matches, {len(jobs)} runs in {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
