#!/usr/bin/env python3
# ========================================================================
# hand_checks.py: pin capacitance and delay of the combinational cells
# ========================================================================
"""Hand checks of chw_inv_4 and chw_buf_8 against their Liberty files.

Pin capacitance
    The Liberty capacitance of A at each corner against a hand sum: the gate
    capacitance of the devices gated by A, the junction capacitance of the
    devices with a drain or source on A, and the C elements of the extracted
    netlist that touch A, each counted once.

Delay
    cell_rise and cell_fall at table point [1][1] of the typical Liberty
    against a second ngspice run: a deck written here, the library's input
    waveform whose 20-80 % time is the table's slew, a capacitor of the
    table's load, the 50 % crossings by .meas and a quarter of the
    characteriser's largest time step. Of the characteriser it shares only
    the thresholds, the waveform's reading and scaling (char.waveform) and
    the running of ngspice (char.spice, through str_liberty's ngspice()), of
    str_liberty also the netlist reading and the per-um device figures.
"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.append(str(ROOT))

from char import waveform  # noqa: E402
from char.spice import DELAY_SHARE, ERROR_MARKERS, THRESHOLDS, SpiceError  # noqa: E402
from lefread import ReadError  # noqa: E402
from str_liberty import (MEAS, CheckError, gate_swing, net_capacitance, ngspice, number,  # noqa: E402
                         read_liberty, value)
from str_liberty import read_netlist as read_devices  # noqa: E402

PDK      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS   = PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
LIB_TT   = ROOT / "lib" / "chw_typ_1p20V_25C.lib"
LIB_SS   = ROOT / "lib" / "chw_slow_1p08V_125C.lib"
NETLISTS = ROOT / "build" / "extracted"
RUNS     = ROOT / "build" / "hand_checks"

CELLS = {
    "chw_inv_4": {"input": "A", "output": "Y", "inverting": True},
    "chw_buf_8": {"input": "A", "output": "X", "inverting": False},
}
SUPPLIES = ("VDD", "VSS")

# the corner each Liberty file must be written for
CORNERS = {
    "tt": {"models": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss": {"models": "mos_ss", "vdd": 1.08, "temp": 125},
}
DELAY_CORNER = "tt"
POINT        = (1, 1)

# Liberty over hand sum. The sums read 0.976 to 1.036 at both corners, so a
# doubled value (1.95 or more) or a halved one (0.52 or less) leaves the band,
# with room for what the sum leaves out: the gate figures are typical at
# 25 C also for ss, and the output's swing against A is counted once.
CAP_BAND = (0.8, 1.25)

# The second run agrees within 0.03 %. At [1][1] chw_inv_4's rise and fall
# differ by 11 % and chw_buf_8's by 1.6 %, so 1 % fails a swapped edge of
# either cell and a factor of 2.
DELAY_TOLERANCE = 0.01

# The characteriser steps at most its edge window over 400 at a point, at
# [1][1] 3.06 ps for chw_inv_4 and 3.13 ps for chw_buf_8; this is a quarter.
MAX_STEP_PS = 0.75

# deck times and limits
STEP_PS     = 0.1
LEAD_NS     = 0.1
SETTLE_NS   = 1.5                 # ramp end to the next edge, some 15 transitions
SETTLED     = 0.01                # share of VDD the output must settle within

# the models and channel length the per-um device figures were taken for
FIGURE_MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
FIGURE_LENGTH_UM = 0.13


# ========================================================================
# Liberty
# ========================================================================

def check_corner(library, corner):
    """Conditions and thresholds of the library against the corner."""
    spec = CORNERS[corner]
    for name, wanted in (("nom_voltage", spec["vdd"]), ("nom_temperature", spec["temp"]), *THRESHOLDS.items()):
        found = number(library, library.root, name, library.path)
        if abs(found - wanted) > 1e-9:
            raise CheckError(f"{library.path}: {name} is {found:g}, not {wanted:g} of corner {corner}")


def liberty_cell(library, cell):
    if cell not in library.cells:
        raise CheckError(f"{library.path}: cell {cell} is missing")
    return library.cells[cell]


def one_pin(library, cell, pin):
    pins = [group for group in liberty_cell(library, cell).children("pin") if group.name == pin]
    if len(pins) != 1:
        raise CheckError(f"{library.path}: {cell} has {len(pins)} pins {pin}, not one")
    return pins[0]


def pin_capacitance(library, cell):
    """pF of the cell's input pin."""
    name = CELLS[cell]["input"]
    return number(library, one_pin(library, cell, name), "capacitance", f"{library.path}: {cell} {name}")


def delay_tables(library, cell):
    """{cell_rise, cell_fall: Table} of the arc from the input to the output."""
    facts  = CELLS[cell]
    where  = f"{library.path}: {cell} {facts['input']} -> {facts['output']}"
    pin    = one_pin(library, cell, facts["output"])
    arcs   = [group for group in pin.children("timing") if group.attributes.get("related_pin") == facts["input"]]
    if len(arcs) != 1:
        raise CheckError(f"{where}: {len(arcs)} timing groups, not one")
    sense  = "negative_unate" if facts["inverting"] else "positive_unate"
    if arcs[0].attributes.get("timing_sense") != sense:
        raise CheckError(f"{where}: timing_sense is {arcs[0].attributes.get('timing_sense')}, not {sense}")
    tables = {}
    for name in ("cell_rise", "cell_fall"):
        found = arcs[0].children(name)
        if len(found) != 1:
            raise CheckError(f"{where}: {len(found)} {name} tables, not one")
        try:
            tables[name] = library.table(found[0])
        except ReadError as error:
            raise CheckError(f"unparsed Liberty: {error}") from None
        row, column = POINT
        table = tables[name]
        if len(table.index_1) <= row or len(table.index_2) <= column:
            raise CheckError(f"{where}: {name} has no point [{row}][{column}]")
        if table.index_1[row] <= 0 or table.index_2[column] <= 0 or table.values[row][column] <= 0:
            raise CheckError(f"{where}: {name} [{row}][{column}] is not positive")
    if tables["cell_rise"].index_1 != tables["cell_fall"].index_1 or \
       tables["cell_rise"].index_2 != tables["cell_fall"].index_2:
        raise CheckError(f"{where}: cell_rise and cell_fall have different indices")
    return tables


# ========================================================================
# netlist
# ========================================================================

@dataclass
class Netlist:
    ports:      list
    devices:    list
    capacitors: list


def check_device(fields, where):
    """A MOSFET line the per-um figures hold for: name drain gate source bulk model key=value..."""
    if fields[5].lower() not in FIGURE_MODELS:
        raise CheckError(f"{where}: no device figures for model {fields[5]}")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise CheckError(f"{where}: unparsed parameter '{field}'")
        key, text = field.lower().split("=", 1)
        params[key] = text
    if "l" not in params:
        raise CheckError(f"{where}: device {fields[0]} has no l")
    for key in ("m", "ng", "nf"):
        if key in params and value(params[key], where) != 1:
            raise CheckError(f"{where}: device {fields[0]} has {key}={params[key]}, and the sum counts one")
    if abs(value(params["l"], where) * 1e6 - FIGURE_LENGTH_UM) > 1e-6:
        raise CheckError(f"{where}: device {fields[0]} has l={params['l']}, and the figures hold "
                         f"for {FIGURE_LENGTH_UM} um")


def subcircuit_ports(path, cell):
    """Ports of the file's one .subckt, the cell's, nets in lower case.

    Nothing may stand outside it, and every device must be one the figures
    hold for; str_liberty's reader checks neither."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {path} ({error})") from None
    ports, inside = None, False
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        where  = f"{path}:{line_number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside or ports is not None or len(fields) < 2 or fields[1] != cell:
                raise CheckError(f"{where}: a second subcircuit or not {cell}")
            ports, inside = [name.lower() for name in fields[2:]], True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            raise CheckError(f"{where}: unparsed line outside .subckt '{line.strip()}'")
        elif keyword.startswith("x") and len(fields) >= 6:
            check_device(fields, where)
    if ports is None or inside:
        raise CheckError(f"{path}: no complete .subckt {cell}")
    facts  = CELLS[cell]
    wanted = {facts["input"].lower(), facts["output"].lower(), *(name.lower() for name in SUPPLIES)}
    if set(ports) != wanted or len(ports) != len(wanted):
        raise CheckError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")
    return ports


def read_netlist(path, cell):
    """Ports, devices and capacitors of the cell's flat subcircuit, nets in lower case."""
    ports = subcircuit_ports(path, cell)
    return Netlist(ports, *read_devices(path))


# ========================================================================
# hand sum
# ========================================================================

def wire_capacitance(capacitors, net):
    """F of the C elements touching net, each counted once."""
    return sum(farads for a, b, farads in capacitors if net in (a, b))


def hand_capacitance(netlist, net):
    """{gate, junction, wire: F} on net.

    The input's charge is taken over a full swing, over which each gate
    spends about half the way off and half on."""
    parts = net_capacitance(netlist.devices, netlist.capacitors, gate_swing)
    return {"gate": parts["gate"][net], "junction": parts["junction"][net],
            "wire": wire_capacitance(netlist.capacitors, net)}


def compare_capacitance(label, liberty_pf, parts):
    """One line of the Liberty capacitance against the hand sum; True when in the band."""
    hand   = sum(parts.values()) * 1e12
    if hand <= 0:
        raise CheckError(f"{label}: the hand sum is {hand:g} pF")
    ratio  = liberty_pf / hand
    ok     = CAP_BAND[0] <= ratio <= CAP_BAND[1]
    detail = ", ".join(f"{part} {farads * 1e15:.3f}" for part, farads in parts.items())
    print(f"{label:<30} liberty {liberty_pf * 1e3:8.4f} fF  hand {hand * 1e3:8.4f} fF  ratio {ratio:6.4f}  "
          f"band {CAP_BAND[0]:g} to {CAP_BAND[1]:g}  {'ok' if ok else 'MISMATCH'}  ({detail} fF)")
    return ok


# ========================================================================
# second run
# ========================================================================

def edge_names(cell):
    """Output edge made by the input's rising and its falling edge."""
    return ("cell_fall", "cell_rise") if CELLS[cell]["inverting"] else ("cell_rise", "cell_fall")


def delay_deck(cell, netlist_path, ports, slew_ns, load_pf, shape):
    """A rising and then a falling input edge of the waveform shape into a load capacitor."""
    spec     = CORNERS[DELAY_CORNER]
    vdd      = spec["vdd"]
    node_in  = CELLS[cell]["input"].lower()
    node_out = CELLS[cell]["output"].lower()
    length   = waveform.duration_ns(shape, slew_ns)
    down     = LEAD_NS + length + SETTLE_NS
    stop     = down + length + SETTLE_NS
    middle   = DELAY_SHARE * vdd
    edges    = waveform.edge(shape, slew_ns, LEAD_NS, vdd, True) + waveform.edge(shape, slew_ns, down, vdd, False)
    pwl      = " ".join(f"{time:.6f}n {volts:.6g}" for time, volts in edges)
    up_edge, down_edge = edge_names(cell)
    up_out,  down_out  = up_edge.split("_")[1].upper(), down_edge.split("_")[1].upper()
    return "\n".join([
        f"* {cell} {DELAY_CORNER}: cell_rise and cell_fall at {slew_ns:g} ns slew and {load_pf:g} pF, "
        f"{MAX_STEP_PS:g} ps step limit",
        f".lib {MODELS} {spec['models']}",
        f".include {Path(netlist_path).resolve()}",
        f".temp {spec['temp']}",
        "",
        f"VDD   vdd 0 {vdd}",
        "VSS   vss 0 0",
        f"VIN   {node_in} 0 PWL(0 0 {pwl})",
        f"XDUT  {' '.join(ports)} {cell}",
        f"CLOAD {node_out} 0 {load_pf:.9g}p",
        "",
        f".tran {STEP_PS:g}p {stop:.6f}n 0 {MAX_STEP_PS:g}p",
        f".meas tran {up_edge} TRIG v({node_in}) VAL={middle:g} RISE=1 TARG v({node_out}) VAL={middle:g} {up_out}=1",
        f".meas tran {down_edge} TRIG v({node_in}) VAL={middle:g} FALL=1 TARG v({node_out}) VAL={middle:g} "
        f"{down_out}=1",
        f".meas tran output_end_up FIND v({node_out}) AT={down:.6f}n",
        f".meas tran output_end_down FIND v({node_out}) AT={stop:.6f}n",
        ".end",
    ]) + "\n"


def measured(log, names, where):
    """{name: value} of the .meas lines; an error line or a missing value fails."""
    for line in log.splitlines():
        if any(marker in line.lower() for marker in ERROR_MARKERS):
            raise CheckError(f"{where}: ngspice reported '{line.strip()}'")
    found = {}
    for name, word in MEAS.findall(log):
        if name not in names:
            continue
        if name in found:
            raise CheckError(f"{where}: {name} printed twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise CheckError(f"{where}: {name} is '{word}', not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise CheckError(f"{where}: no finite {', '.join(missing)} in the ngspice output")
    return found


def second_run(cell, netlist_path, ports, tables, folder, shape):
    """{cell_rise, cell_fall: ns} of the cell at POINT."""
    row, column = POINT
    slew_ns, load_pf = tables["cell_rise"].index_1[row], tables["cell_rise"].index_2[column]
    log    = ngspice(folder, delay_deck(cell, netlist_path, ports, slew_ns, load_pf, shape))
    names  = ("cell_rise", "cell_fall", "output_end_up", "output_end_down")
    found  = measured(log, names, folder)
    vdd    = CORNERS[DELAY_CORNER]["vdd"]
    levels = (0.0, vdd) if CELLS[cell]["inverting"] else (vdd, 0.0)
    for name, level in zip(("output_end_up", "output_end_down"), levels):
        if abs(found[name] - level) > SETTLED * vdd:
            raise CheckError(f"{folder}: {name} is {found[name]:.4g} V, not within {SETTLED * 100:g} % "
                             f"of VDD of {level:g} V")
    for name in ("cell_rise", "cell_fall"):
        if found[name] <= 0:
            raise CheckError(f"{folder}: {name} is {found[name]:.4g} s, not positive")
    return {name: found[name] * 1e9 for name in ("cell_rise", "cell_fall")}


def compare_delay(label, liberty_ns, simulated_ns):
    """One line of a Liberty delay against the second run; True when within tolerance."""
    ratio = liberty_ns / simulated_ns
    ok    = abs(ratio - 1) <= DELAY_TOLERANCE
    print(f"{label:<30} liberty {liberty_ns:9.6f} ns  ngspice {simulated_ns:9.6f} ns  ratio {ratio:7.5f}  "
          f"limit {DELAY_TOLERANCE * 100:g} %  {'ok' if ok else 'MISMATCH'}")
    return ok


def check_delays(cell, tables, simulated):
    """cell_rise and cell_fall at POINT against the second run; returns the mismatches."""
    row, column = POINT
    fails = 0
    for name in ("cell_rise", "cell_fall"):
        fails += not compare_delay(f"{cell} {DELAY_CORNER} {name} [{row}][{column}]",
                                   tables[name].values[row][column], simulated[name])
    return fails


# ========================================================================
# command line
# ========================================================================

def inputs(libraries, netlists, config):
    """Every Liberty figure, netlist and the waveform the checks use, read before any run."""
    try:
        shape = waveform.read(config)
    except waveform.WaveformError as error:
        raise CheckError(str(error)) from None
    found = {"capacitance": {}, "tables": {}, "netlists": {}, "shape": shape}
    for corner, path in libraries.items():
        if not Path(path).is_file():
            raise CheckError(f"no Liberty file {path}")
        library = read_liberty(path)
        check_corner(library, corner)
        for cell in CELLS:
            found["capacitance"][cell, corner] = pin_capacitance(library, cell)
            if corner == DELAY_CORNER:
                found["tables"][cell] = delay_tables(library, cell)
    for cell in CELLS:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise CheckError(f"{cell}: no extracted netlist {path} (signoff extract signoff/central.toml {cell})")
        found["netlists"][cell] = (path, read_netlist(path, cell))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand checks of the combinational cells' Liberty figures.")
    parser.add_argument("--lib-tt", default=str(LIB_TT), help="typical Liberty file")
    parser.add_argument("--lib-ss", default=str(LIB_SS), help="slow Liberty file")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted CELL.spice")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the ngspice runs")
    parser.add_argument("--config", default=str(waveform.CONFIG), help="sign-off configuration with the input waveform")
    args  = parser.parse_args(argv)
    began = time.monotonic()

    try:
        found = inputs({"tt": args.lib_tt, "ss": args.lib_ss}, args.netlists, args.config)
    except CheckError as error:
        print(f"hand_checks: FAIL: {error}", file=sys.stderr)
        return 1

    # second runs, one per cell, while the sums are made
    def run(cell):
        path, netlist = found["netlists"][cell]
        return second_run(cell, path, netlist.ports, found["tables"][cell], Path(args.runs) / cell, found["shape"])

    with ThreadPoolExecutor(len(CELLS)) as pool:
        runs = {cell: pool.submit(run, cell) for cell in CELLS}

        # pin capacitance
        fails = 0
        for cell in CELLS:
            netlist = found["netlists"][cell][1]
            parts   = hand_capacitance(netlist, CELLS[cell]["input"].lower())
            for corner in CORNERS:
                try:
                    fails += not compare_capacitance(f"{cell} {corner} capacitance {CELLS[cell]['input']}",
                                                     found["capacitance"][cell, corner], parts)
                except CheckError as error:
                    print(f"hand_checks: FAIL: {error}", file=sys.stderr)
                    return 1

        # delays
        for cell in CELLS:
            try:
                simulated = runs[cell].result()
            except (CheckError, SpiceError) as error:
                print(f"hand_checks: FAIL: {cell}: {error}", file=sys.stderr)
                return 1
            fails += check_delays(cell, found["tables"][cell], simulated)

    if fails:
        print(f"hand_checks: FAIL: {fails} of the figures do not match", file=sys.stderr)
        return 1
    print(f"hand_checks: all figures match, {len(CELLS)} ngspice runs in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
