# ========================================================================
# spice.py: characterisation decks, ngspice runs and their figures
# ========================================================================

import re
import subprocess
from pathlib import Path

from char import cells, corners, waveform
from char.waveform import LOWER_SHARE, UPPER_SHARE

SPICEINIT      = f"set num_threads=1\nosdi {corners.OSDI}\n"
OPTIONS        = "klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13"
LEAD_NS        = 0.05                 # input held low before the first edge
DELAY_SHARE    = 0.5
SETTLED_SHARE  = 1e-4                 # output this near its rail, so that the load's charge is all in
STEPS          = 400                  # most time steps per edge window
TAIL           = 0.02                 # run past the last window so that its end can be read
RUN_TIMEOUT_S  = 300
DONE           = "characterisation done"
ERROR_MARKERS  = ("error", "failed", "timestep too small", "singular matrix", "aborted", "fatal")
FIGURE_LINE    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
BLOCK_LINE     = re.compile(r"^\s*block (\S+)\s*$")

EDGE_FIGURES   = ("supply_charge", "supply_current", "input_charge", "input_current", "output")
LEAKAGE_NAMES  = ("supply_current", "input_current", "output")

# the kit's thresholds, which our tables must share
THRESHOLDS = {
    "input_threshold_pct_rise":      100 * DELAY_SHARE,
    "input_threshold_pct_fall":      100 * DELAY_SHARE,
    "output_threshold_pct_rise":     100 * DELAY_SHARE,
    "output_threshold_pct_fall":     100 * DELAY_SHARE,
    "slew_lower_threshold_pct_rise": 100 * LOWER_SHARE,
    "slew_lower_threshold_pct_fall": 100 * LOWER_SHARE,
    "slew_upper_threshold_pct_rise": 100 * UPPER_SHARE,
    "slew_upper_threshold_pct_fall": 100 * UPPER_SHARE,
    "slew_derate_from_library":      1,
}


class SpiceError(Exception):
    pass


# ========================================================================
# decks
# ========================================================================

def edge_names(cell):
    """Output edge made by the input's rising ("up") and falling ("down") edge."""
    return ("fall", "rise") if cells.inverting(cell) else ("rise", "fall")


def figure_names(cell):
    up, down = edge_names(cell)
    names = [f"cell_{up}", f"{up}_transition", f"cell_{down}", f"{down}_transition"]
    return names + [f"{name}_{way}" for way in ("up", "down") for name in EDGE_FIGURES]


def ports(netlist, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    try:
        text = Path(netlist).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{netlist}: cannot read the netlist ({error})") from None
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text)
    if len(found) != 1:
        raise SpiceError(f"{netlist}: {len(found)} .subckt {cell} lines, not one")
    names = found[0].split()
    facts = cells.TIMED[cell]
    wanted = {facts["input"], facts["output"], *cells.SUPPLIES}
    if set(names) != wanted or len(names) != len(wanted):
        raise SpiceError(f"{netlist}: {cell} has ports {' '.join(names)}, not {' '.join(sorted(wanted))}")
    return names


def deck_head(cell, corner, netlist, title):
    facts = corners.CORNERS[corner]
    nodes = [name.lower() for name in ports(netlist, cell)]
    return [f"* {title}",
            f".lib {corners.MODELS} {facts['models']}",
            f".include {Path(netlist).resolve()}",
            f".temp {facts['temp']}",
            f".option {OPTIONS}",
            f"vvdd vdd 0 {facts['vdd']}",
            f"vvss vss 0 0",
            f"xdut {' '.join(nodes)} {cell}"]


def block_name(load):
    return f"{load:g}pF"


def window_ns(slew, estimate, shape):
    """An edge's window: the whole input edge, then time to settle from the kit twin's delay and transition.

    The output must come to within SETTLED_SHARE of its rail, since the charge
    still owed to a heavy load would show as internal energy."""
    delay, transition = estimate
    return waveform.duration_ns(shape, slew) + 1.5 * (delay + 5 * transition) + 0.05


def points(slew, window, vdd, shape):
    """Input PWL: low, the rising edge at the lead, the falling edge one window later."""
    second = LEAD_NS + window
    return ([(0, 0)] + waveform.edge(shape, slew, LEAD_NS, vdd, True) +
            waveform.edge(shape, slew, second, vdd, False) + [(second + window, 0)])


def timing_deck(cell, corner, netlist, slew, loads, estimates, shape):
    """One ngspice run: a rising and a falling input edge at each load, at one slew.

    loads in pF, estimates [(delay, transition) ns] of the kit twin at each load, shape the
    library's input waveform [(time, share)]."""
    facts, vdd = cells.TIMED[cell], corners.CORNERS[corner]["vdd"]
    node_in, node_out = facts["input"].lower(), facts["output"].lower()
    up, down = edge_names(cell)
    lines = deck_head(cell, corner, netlist, f"{cell} {corner} slew {slew:g} ns: delay, transition, supply "
                      f"and input charge at {len(loads)} loads")
    lines += [f"vin {node_in} 0 pwl(0 0 1 0)", f"cload {node_out} 0 1f", ".control"]
    for load, estimate in zip(loads, estimates):
        window = window_ns(slew, estimate, shape)
        pwl = " ".join(f"{time:.9g}n {volts:.9g}" for time, volts in points(slew, window, vdd, shape))
        first, second, end = LEAD_NS, LEAD_NS + window, LEAD_NS + 2 * window
        lines += [f"echo \"block {block_name(load)}\"",
                  f"alter @vin[pwl] = [ {pwl} ]",
                  f"alter cload = {load:.9g}p",
                  f"tran {window / STEPS / 10:.6g}n {end + TAIL * window:.9g}n 0 {window / STEPS:.6g}n"]
        for way, edge, start, stop in (("up", up, first, second), ("down", down, second, end)):
            trig_edge = "rise" if way == "up" else "fall"
            low, high = (LOWER_SHARE, UPPER_SHARE) if edge == "rise" else (UPPER_SHARE, LOWER_SHARE)
            lines += [f"meas tran cell_{edge} trig v({node_in}) val={DELAY_SHARE * vdd:.9g} {trig_edge}=1 "
                      f"targ v({node_out}) val={DELAY_SHARE * vdd:.9g} {edge}=1",
                      f"meas tran {edge}_transition trig v({node_out}) val={low * vdd:.9g} {edge}=1 "
                      f"targ v({node_out}) val={high * vdd:.9g} {edge}=1",
                      f"meas tran supply_charge_{way} integ i(vvdd) from={start:.9g}n to={stop:.9g}n",
                      f"meas tran supply_current_{way} find i(vvdd) at={stop:.9g}n",
                      f"meas tran input_charge_{way} integ i(vin) from={start:.9g}n to={stop:.9g}n",
                      f"meas tran input_current_{way} find i(vin) at={stop:.9g}n",
                      f"meas tran output_{way} find v({node_out}) at={stop:.9g}n"]
        lines += ["destroy all"]
    return "\n".join(lines + [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""])


def leakage_deck(cell, corner, netlist):
    """One ngspice run: operating points with the input low and high."""
    facts, vdd = cells.TIMED[cell], corners.CORNERS[corner]["vdd"]
    lines = deck_head(cell, corner, netlist, f"{cell} {corner}: supply current with {facts['input']} low and high")
    lines += [f"vin {facts['input'].lower()} 0 dc 0", ".control"]
    for block, volts in (("low", 0), ("high", vdd)):
        lines += [f"alter vin dc = {volts}", "op", f"echo \"block {block}\"",
                  "let supply_current = i(vvdd)", "let input_current = i(vin)",
                  f"let output = v({facts['output'].lower()})",
                  "print supply_current", "print input_current", "print output"]
    return "\n".join(lines + [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""])


# ========================================================================
# runs
# ========================================================================

def simulate(deck, folder):
    """ngspice's log of one run in folder, which holds the .spiceinit."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck, encoding="utf-8")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {RUN_TIMEOUT_S} s in {folder}") from None
    except OSError as error:
        raise SpiceError(f"ngspice did not start ({error})") from None
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log, encoding="utf-8")
    if run.returncode != 0:
        raise SpiceError(f"ngspice failed with exit {run.returncode} in {folder}: {log[-400:].strip()}")
    return log


def read_figures(log, blocks, names):
    """{block: {name: value}} from a log whose deck echoes 'block NAME' before each block's figures."""
    found, block = {}, None
    for line in log.splitlines():
        if any(marker in line.lower() for marker in ERROR_MARKERS):
            raise SpiceError(f"ngspice reported: {line.strip()}")
        if match := BLOCK_LINE.match(line):
            block = match.group(1)
            if block not in blocks or block in found:
                raise SpiceError(f"unexpected block '{block}' in the log")
            found[block] = {}
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if block is None:
            raise SpiceError(f"{match.group(1)} printed before any block")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"block {block}: {match.group(1)} is '{match.group(2)}', no number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SpiceError(f"block {block}: {match.group(1)} is {value}")
        if match.group(1) in found[block]:
            raise SpiceError(f"block {block}: {match.group(1)} printed twice")
        found[block][match.group(1)] = value
    if DONE not in log:
        raise SpiceError("the log ends before the deck's last line")
    for block in blocks:
        if block not in found:
            raise SpiceError(f"block {block} is missing from the log")
        if missing := [name for name in names if name not in found[block]]:
            raise SpiceError(f"block {block}: no value for {', '.join(missing)}")
    return found


# ========================================================================
# figures
# ========================================================================

def internal_energy(charge, current, window, vdd, load, charging):
    """pJ over one output edge: what VDD gives (C, A, s), less leakage over the window
    and less the load's C*V^2 (pF) on the edge where VDD charges the load."""
    drawn = vdd * (charge - current * window) * 1e12
    return drawn - (load * vdd ** 2 if charging else 0.0)


def pin_capacitance(charge, current, window, vdd):
    """pF: what the input source gave over its edge (C), less its standing current, over the swing."""
    return abs(charge - current * window) / vdd * 1e12


def settled(volts, rail, vdd):
    if abs(volts - rail) > SETTLED_SHARE * vdd:
        raise SpiceError(f"the output is at {volts:.6g} V at the end of its window, not within "
                         f"{SETTLED_SHARE * 100:g} % of VDD of {rail:g} V")


def check_thresholds(header):
    """The kit header's thresholds against the ones the decks measure at."""
    for key, wanted in THRESHOLDS.items():
        if abs(header.number(key) - wanted) > 1e-9:
            raise SpiceError(f"{header.where}: {key} is {header.number(key):g}, and the decks measure at {wanted:g}")


def timing_point(cell, corner, figures, slew, load, estimate, shape):
    """Liberty figures of one (slew, load) point: ns, pJ and pF."""
    vdd, window = corners.CORNERS[corner]["vdd"], window_ns(slew, estimate, shape) * 1e-9
    up, down = edge_names(cell)
    point = {}
    for way, edge, level in (("up", up, vdd if up == "rise" else 0.0), ("down", down, vdd if down == "rise" else 0.0)):
        settled(figures[f"output_{way}"], level, vdd)
        delay, transition = figures[f"cell_{edge}"], figures[f"{edge}_transition"]
        if delay <= 0 or transition <= 0:
            raise SpiceError(f"cell_{edge} {delay:.4g} s and {edge}_transition {transition:.4g} s must be positive")
        point[f"cell_{edge}"] = delay * 1e9
        point[f"{edge}_transition"] = transition * 1e9
        # ngspice counts a source's current from its + node through it, so what a source gives is negative
        point[f"{edge}_power"] = internal_energy(-figures[f"supply_charge_{way}"], -figures[f"supply_current_{way}"],
                                                 window, vdd, load, edge == "rise")
        point[f"{'rise' if way == 'up' else 'fall'}_capacitance"] = pin_capacitance(
            -figures[f"input_charge_{way}"], -figures[f"input_current_{way}"], window, vdd)
    return point


def leakage_states(cell, corner, figures):
    """[{when, value pW}] for the input low and high."""
    facts, vdd = cells.TIMED[cell], corners.CORNERS[corner]["vdd"]
    states = []
    for level in ("low", "high"):
        rail = vdd if (level == "low") == cells.inverting(cell) else 0.0
        settled(figures[level]["output"], rail, vdd)
        # every source counts, as in the kit's Liberty: with the input high, its gate leakage too
        volts = vdd if level == "high" else 0.0
        supply = -figures[level]["supply_current"] * vdd * 1e12
        if supply <= 0:
            raise SpiceError(f"{level} input: VDD gives {supply:.4g} pW, not a positive leakage")
        power = supply - figures[level]["input_current"] * volts * 1e12
        states.append({"when": facts["when"][level], "value": power})
    return states
