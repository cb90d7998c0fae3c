# ========================================================================
# str_views.py: STR pin capacitance, leakage and passive energy
# ========================================================================
"""Figures of chw_str_1 and chw_str_2 for their sighold-style Liberty view.

Every figure comes from ngspice on the netlist of signoff extract.

capacitance
    A is held by a DC source at 0 V and then at VDD, with the cell in its
    held state (drivers P3 and N6 off), and an AC run gives
    C = Im(I_A) / (2 pi f) at 1 MHz. The same figure at 0.1 and 10 MHz must
    agree within FLAT_LIMIT. rise_capacitance is the figure about the low
    level, fall_capacitance the one about the high level, and capacitance
    their mean.

leakage
    The power every source delivers in the operating point of each held
    state, when "A" with A at VDD and when "!A" with A at 0 V, in pW: VDD
    times the current VDD gives plus the level of A times the current the
    source holding A gives (VSS is at 0 V), as the combinational cells count
    it. With A high, N6 (off) leaks from A to VSS, and that current comes from
    the source on A, not from VDD. cell_leakage_power is the mean of the two.

rise_power, fall_power
    A is driven from the held state by an ideal straight ramp whose 20 to
    80 % time is the slew index, so the full ramp lasts slew / 0.6. The
    energy is VDD times the charge drawn from VDD from the start of the ramp
    to SETTLE_NS after its end, less VDD's share of the leakage over that
    window (the old state's up to the ramp's midpoint, the new state's after
    it), in pJ. The energy is drawn from VDD alone, because the charge the
    line's source pushes through A belongs to the line; the leakage taken off
    is VDD's share alone, because the window holds VDD's current alone. P3
    fights the ideal source during its pulse with current from VDD, so that
    stays in; N6's pulse current runs from A into VSS and draws nothing from
    VDD. rise_power is the rising edge of A and fall_power the falling edge.
"""

import argparse
import json
import math
import os
import re
import sys
import time
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import cells, corners, spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
LEF_DIR   = ROOT / "lef"
RUN_ROOT  = ROOT / "build" / "char" / "str"
RESULTS   = ROOT / "build" / "char" / "results"

CELLS         = tuple(cells.STR)
SLEWS_NS      = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
RAMP_PER_SLEW = 1 / 0.6

# At ss the 0.1 and 10 MHz points read up to 1.9 % below and 1.5 % above the
# 1 MHz one, hence the 3 % flatness limit.
FREQUENCIES   = (1e5, 1e6, 1e7)
CAP_FREQUENCY = 1e6
FLAT_LIMIT    = 0.03

HOLD_NS       = 0.2
SETTLE_NS     = 3.0
STEP_PS       = 1
MAX_STEP_PS   = 5
TAIL_NS       = 1.0
TAIL_LIMIT    = 0.01
OVERRUN_NS    = 0.05
HELD_MARGIN   = 0.1

RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class ViewError(Exception):
    pass


# ========================================================================
# decks
# ========================================================================

def deck_head(title, corner, netlist):
    spec = corners.CORNERS[corner]
    return "\n".join([
        f"* {title}",
        f".lib {corners.MODELS} {spec['models']}",
        f".include {netlist}",
        f".temp {spec['temp']}",
        "",
    ]) + "\n"


def level_volts(level, vdd):
    return 0.0 if level == "low" else vdd


def held_nodes(level, vdd):
    """Held state of b, c, d with A low or high, from the CDL."""
    return {"b": vdd, "c": 0.0, "d": vdd if level == "low" else 0.0}


def ac_control():
    """Operating point then one AC point per frequency, each printed by name."""
    lines = [
        ".control",
        "op",
        "let supply_current = -i(vdd)",
        "let pin_current = -i(va)",
        "let held_b = v(xdut.b)",
        "let held_c = v(xdut.c)",
        "let held_d = v(xdut.d)",
        "print supply_current pin_current held_b held_c held_d",
    ]
    for frequency in FREQUENCIES:
        name = frequency_name(frequency)
        lines += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let current_imag_{name} = imag(i(va))",
            f"print current_imag_{name}",
        ]
    return lines + [".endc", ".end"]


def frequency_name(frequency):
    return f"{frequency:.0e}".replace("+0", "").replace("+", "")


def capacitance_deck(cell, corner, level, netlist):
    """Small-signal current into A about one held level, drivers off."""
    vdd   = corners.CORNERS[corner]["vdd"]
    volts = level_volts(level, vdd)
    held  = held_nodes(level, vdd)
    return deck_head(f"{cell} {corner}: pin capacitance and leakage, A held {level}", corner, netlist) + "\n".join([
        f"VDD  vdd 0 {vdd}",
        f"VA   a   0 DC {volts} AC 1",
        f"XDUT a vdd 0 {cell}",
        ".nodeset " + " ".join(f"v(xdut.{net})={value}" for net, value in held.items()),
    ] + ac_control()) + "\n"


def ramp_ns(slew_ns):
    return slew_ns * RAMP_PER_SLEW


def window_ns(slew_ns):
    return HOLD_NS, HOLD_NS + ramp_ns(slew_ns) + SETTLE_NS


def energy_deck(cell, corner, edge, slew_ns, netlist):
    """Charge drawn from VDD for one edge of A by an ideal ramp.

    The run goes OVERRUN_NS past the window, because a FIND at the very last
    time point can fall outside the run by rounding.
    """
    vdd          = corners.CORNERS[corner]["vdd"]
    start, stop  = window_ns(slew_ns)
    first, last  = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    held         = held_nodes("low" if edge == "rise" else "high", vdd)
    ramp_end     = HOLD_NS + ramp_ns(slew_ns)
    title        = f"{cell} {corner}: passive energy, A {edge}, {slew_ns:g} ns slew"
    return deck_head(title, corner, netlist) + "\n".join([
        f"VDD  vdd 0 {vdd}",
        f"VA   a   0 PWL(0 {first} {HOLD_NS}n {first} {ramp_end:.6f}n {last})",
        f"XDUT a vdd 0 {cell}",
        ".ic " + " ".join(f"v(xdut.{net})={value}" for net, value in held.items()),
        f".tran {STEP_PS}p {stop + OVERRUN_NS:.6f}n 0 {MAX_STEP_PS}p",
        f".meas tran supply_charge INTEG i(vdd) FROM={start:.6f}n TO={stop:.6f}n",
        f".meas tran tail_charge   INTEG i(vdd) FROM={stop - TAIL_NS:.6f}n TO={stop:.6f}n",
        ".meas tran pulse_b_min   MIN v(xdut.b)",
        ".meas tran pulse_c_max   MAX v(xdut.c)",
        f".meas tran end_b         FIND v(xdut.b) AT={stop:.6f}n",
        f".meas tran end_c         FIND v(xdut.c) AT={stop:.6f}n",
        f".meas tran end_d         FIND v(xdut.d) AT={stop:.6f}n",
        ".end",
    ]) + "\n"


# ========================================================================
# runs
# ========================================================================

def run_deck(folder, deck, names):
    """Run one deck in its own folder; the named values it prints, all finite."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    return parse_values(spice.simulate(deck, folder), names, folder)


def parse_values(text, names, where):
    """Values printed as 'name = value'; a missing, repeated or unfinished one fails."""
    found = {}
    for name, value in RESULT_LINE.findall(text):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise ViewError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(value.rstrip(","))
        except ValueError:
            raise ViewError(f"{where}: {name} is '{value}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ViewError(f"{where}: no {', '.join(missing)} in the ngspice output")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ViewError(f"{where}: {', '.join(bad)} is not finite")
    return found


def capacitance(current_imag, frequency):
    """Capacitance from the imaginary part of the current drawn by 1 V AC.

    ngspice counts a source's current from its + node through the source,
    so the current into the circuit is -I.
    """
    return -current_imag / (2 * math.pi * frequency)


CAP_NAMES    = ["supply_current", "pin_current", "held_b", "held_c", "held_d"] + \
               [f"current_imag_{frequency_name(f)}" for f in FREQUENCIES]
ENERGY_NAMES = ["supply_charge", "tail_charge", "pulse_b_min", "pulse_c_max", "end_b", "end_c", "end_d"]


def run_job(job):
    """One ngspice run of the job list; returns (job, values or error text)."""
    cell, corner, kind, point = job
    netlist = EXTRACTED / f"{cell}.spice"
    folder  = RUN_ROOT / corner / cell / run_name(kind, point)
    try:
        if kind == "held":
            return job, run_deck(folder, capacitance_deck(cell, corner, point, netlist), CAP_NAMES)
        edge, slew = point
        return job, run_deck(folder, energy_deck(cell, corner, edge, slew, netlist), ENERGY_NAMES)
    except (ViewError, spice.SpiceError) as error:
        return job, f"{cell} {corner} {figure_name(kind, point)}: {error}"


def run_name(kind, point):
    if kind == "held":
        return f"held_{point}"
    edge, slew = point
    return f"{edge}_{slew:g}ns"


def figure_name(kind, point):
    if kind == "held":
        return f"capacitance and leakage with A {point}"
    edge, slew = point
    return f"{edge}_power at {slew:g} ns"


# ========================================================================
# figures
# ========================================================================

def held_figures(cell, corner, level, values):
    """Capacitance (pF), leakage of every source and VDD's share of it (pW) about one held level."""
    vdd  = corners.CORNERS[corner]["vdd"]
    held = held_nodes(level, vdd)
    for net, value in held.items():
        if abs(values[f"held_{net}"] - value) > HELD_MARGIN * vdd:
            raise ViewError(f"{cell} {corner} capacitance with A {level}: {net} is at "
                            f"{values[f'held_{net}']:.3f} V, not held at {value:g} V")

    caps = {f: capacitance(values[f"current_imag_{frequency_name(f)}"], f) for f in FREQUENCIES}
    at   = caps[CAP_FREQUENCY]
    if at <= 0:
        raise ViewError(f"{cell} {corner} capacitance with A {level}: {at:.4g} F is not positive")
    spread = max(abs(c - at) for c in caps.values()) / at
    if spread > FLAT_LIMIT:
        raise ViewError(f"{cell} {corner} capacitance with A {level}: varies by {spread * 100:.1f} % "
                        f"from 0.1 to 10 MHz, more than {FLAT_LIMIT * 100:g} %")

    # VDD and the source on A; VSS is at 0 V
    supply  = values["supply_current"] * vdd
    leakage = supply + values["pin_current"] * level_volts(level, vdd)
    if supply <= 0 or leakage <= 0:
        raise ViewError(f"{cell} {corner} leakage with A {level}: VDD gives {supply:.4g} W and every source "
                        f"{leakage:.4g} W, not both positive")
    return {"capacitance_pf": at * 1e12, "spread": spread, "leakage_pw": leakage * 1e12,
            "supply_leakage_pw": supply * 1e12}


def edge_energy(cell, corner, edge, slew_ns, values, supply_leakage_pw):
    """Energy of one edge in pJ, checked for one whole pulse in the window.

    supply_leakage_pw is VDD's share of each state's leakage, as the window
    integrates VDD's current alone.
    """
    vdd  = corners.CORNERS[corner]["vdd"]
    name = f"{cell} {corner} {edge}_power at {slew_ns:g} ns"

    # pulse fired and ended
    if edge == "rise" and values["pulse_b_min"] > vdd / 2:
        raise ViewError(f"{name}: B never fell below VDD/2, so no pulse fired")
    if edge == "fall" and values["pulse_c_max"] < vdd / 2:
        raise ViewError(f"{name}: C never rose above VDD/2, so no pulse fired")
    ends = {"b": vdd, "c": 0.0, "d": 0.0 if edge == "rise" else vdd}
    for net, value in ends.items():
        if abs(values[f"end_{net}"] - value) > HELD_MARGIN * vdd:
            raise ViewError(f"{name}: {net} is at {values[f'end_{net}']:.3f} V at the window's end, "
                            f"not back at {value:g} V")

    charge = -values["supply_charge"]
    if charge <= 0:
        raise ViewError(f"{name}: the cell drew no charge from VDD ({charge:.4g} C)")
    if abs(values["tail_charge"]) > TAIL_LIMIT * charge:
        raise ViewError(f"{name}: the last {TAIL_NS:g} ns of the window still draws "
                        f"{abs(values['tail_charge']) / charge * 100:.1f} % of the charge")

    # leakage split at the ramp's midpoint
    start, stop = window_ns(slew_ns)
    middle      = HOLD_NS + ramp_ns(slew_ns) / 2
    old, new    = ("!A", "A") if edge == "rise" else ("A", "!A")
    leak_j      = (supply_leakage_pw[old] * (middle - start) +
                   supply_leakage_pw[new] * (stop - middle)) * 1e-12 * 1e-9
    return (charge * vdd - leak_j) * 1e12


def cell_area(cell, lef_dir=LEF_DIR):
    path = Path(lef_dir) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise ViewError(f"{cell}: cannot read {path} ({error})") from None
    macro = re.search(rf"^\s*MACRO\s+{cell}\b(.*?)^\s*END\s+{cell}\b", text, re.S | re.M)
    size  = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise ViewError(f"{cell}: {path} has no SIZE for MACRO {cell}")
    return float(size[1]) * float(size[2])


def cell_view(cell, corner, runs):
    """JSON view of one cell at one corner from its run values."""
    held = {level: held_figures(cell, corner, level, runs[("held", level)]) for level in ("low", "high")}
    leakage_pw = {"!A": held["low"]["leakage_pw"], "A": held["high"]["leakage_pw"]}
    supply_pw  = {"!A": held["low"]["supply_leakage_pw"], "A": held["high"]["supply_leakage_pw"]}
    energies = {edge: [edge_energy(cell, corner, edge, slew, runs[("edge", (edge, slew))], supply_pw)
                       for slew in SLEWS_NS]
                for edge in ("rise", "fall")}
    rise_cap = held["low"]["capacitance_pf"]
    fall_cap = held["high"]["capacitance_pf"]
    return {
        "cell":               cell,
        "corner":             corner,
        "kind":               "sighold",
        "area_um2":           round(cell_area(cell), 6),
        "pin":                cells.STR[cell]["pin"],
        "capacitance":        sig((rise_cap + fall_cap) / 2),
        "rise_capacitance":   sig(rise_cap),
        "fall_capacitance":   sig(fall_cap),
        "index_1":            list(SLEWS_NS),
        "rise_power":         [sig(value) for value in energies["rise"]],
        "fall_power":         [sig(value) for value in energies["fall"]],
        "leakage":            [{"when": "A", "value": sig(leakage_pw["A"])},
                               {"when": "!A", "value": sig(leakage_pw["!A"])}],
        "cell_leakage_power": sig((leakage_pw["A"] + leakage_pw["!A"]) / 2),
    }


def sig(value):
    return float(f"{value:.6g}")


# ========================================================================
# command line
# ========================================================================

def jobs_for(cell_list, corner_list):
    jobs = []
    for corner in corner_list:
        for cell in cell_list:
            jobs += [(cell, corner, "held", level) for level in ("low", "high")]
            jobs += [(cell, corner, "edge", (edge, slew)) for edge in ("rise", "fall") for slew in SLEWS_NS]
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description="STR pin capacitance, leakage and passive energy.")
    parser.add_argument("--cells", nargs="+", choices=CELLS, default=list(CELLS))
    parser.add_argument("--corners", nargs="+", choices=tuple(corners.CORNERS), default=list(corners.CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    began = time.time()

    # netlists and outlines first
    errors = []
    for cell in args.cells:
        netlist = EXTRACTED / f"{cell}.spice"
        if not netlist.is_file():
            errors.append(f"{cell}: no extracted netlist {netlist} (run signoff extract first)")
        try:
            cell_area(cell)
        except ViewError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"str_views: {error}", file=sys.stderr)
        return 1

    jobs = jobs_for(args.cells, args.corners)
    with Pool(args.jobs) as pool:
        done = pool.map(run_job, jobs, chunksize=1)

    runs = {}
    for (cell, corner, kind, point), values in done:
        if isinstance(values, str):
            errors.append(values)
        else:
            runs.setdefault((cell, corner), {})[(kind, point)] = values

    for corner in args.corners:
        for cell in args.cells:
            path = RESULTS / corner / f"{cell}.json"
            if any(error.startswith(f"{cell} {corner} ") for error in errors):
                path.unlink(missing_ok=True)
                continue
            try:
                view = cell_view(cell, corner, runs[(cell, corner)])
            except ViewError as error:
                errors.append(str(error))
                path.unlink(missing_ok=True)
                continue
            held = {level: held_figures(cell, corner, level, runs[(cell, corner)][("held", level)])
                    for level in ("low", "high")}
            spread = max(figures["spread"] for figures in held.values())
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(view, indent=2) + "\n")
            print(f"{cell} {corner}: C {view['capacitance'] * 1000:.3f} fF "
                  f"(rise {view['rise_capacitance'] * 1000:.3f}, fall {view['fall_capacitance'] * 1000:.3f}, "
                  f"within {spread * 100:.2f} % from 0.1 to 10 MHz), "
                  f"leakage A {view['leakage'][0]['value']:.1f} pW (VDD {held['high']['supply_leakage_pw']:.1f}), "
                  f"!A {view['leakage'][1]['value']:.1f} pW (VDD {held['low']['supply_leakage_pw']:.1f}), "
                  f"energy rise {view['rise_power'][0] * 1000:.1f} to {view['rise_power'][-1] * 1000:.1f} fJ, "
                  f"fall {view['fall_power'][0] * 1000:.1f} to {view['fall_power'][-1] * 1000:.1f} fJ")

    if errors:
        for error in errors:
            print(f"str_views: {error}", file=sys.stderr)
        return 1
    print(f"str_views: {len(jobs)} runs, {len(args.cells) * len(args.corners)} views in {RESULTS} "
          f"after {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
