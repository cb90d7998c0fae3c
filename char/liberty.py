#!/usr/bin/env python3
# ========================================================================
# liberty.py: chw Liberty libraries from characterisation results
# ========================================================================
"""Writes lib/chw_SUFFIX.lib and lib/central/chw_central_SUFFIX.lib per corner
from build/char/results/CORNER/CELL.json. Units: ns, pF, pJ (V^2*pF), pW.

Combinational record (char/characterise.py):
    cell, corner, kind = "combinational", vdd, temp, kit_cell, area_um2
    pins: {NAME: {direction: "input", capacitance, rise_capacitance, fall_capacitance,
                  rise_capacitance_range: [low, high], fall_capacitance_range: [low, high]}
           NAME: {direction: "output", function, max_capacitance}}
    arc: {pin, related_pin, timing_sense, index_1: [7 slews], index_2: [7 loads],
          cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power:
          7 rows (index_1) of 7 values (index_2); power is per output edge}
    leakage: [{when, value}], cell_leakage_power

Sighold record (the STR cells, written elsewhere):
    cell, corner, kind = "sighold", area_um2, pin, capacitance, rise_capacitance,
    fall_capacitance, index_1: [7 slews], rise_power: [7], fall_power: [7],
    leakage: [{when, value}], cell_leakage_power
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import cells, corners, kit  # noqa: E402

RESULTS   = ROOT / "build" / "char" / "results"
OUT       = ROOT / "lib"
GENERATOR = "char/liberty.py"
TIMING    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER     = ("rise_power", "fall_power")
COMMENT   = ("chase-wire cells, characterised in ngspice on their extracted netlists, with timing inputs "
             "driven by the output edge of a kit inverter at a fan-out of four")


class WriterError(Exception):
    pass


# ========================================================================
# records
# ========================================================================

def field(record, key, where, kind=None):
    if key not in record:
        raise WriterError(f"{where}: no {key}")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise WriterError(f"{where}: {key} is {value!r}, no number")
        return float(value)
    if kind is not None and not isinstance(value, kind):
        raise WriterError(f"{where}: {key} is {value!r}, no {kind.__name__}")
    return value


def row(record, key, where, count=kit.POINTS):
    values = field(record, key, where, list)
    if len(values) != count:
        raise WriterError(f"{where}: {key} has {len(values)} values, not {count}")
    return [field({key: value}, key, where, float) for value in values]


def grid(record, key, where):
    rows = field(record, key, where, list)
    if len(rows) != kit.POINTS:
        raise WriterError(f"{where}: {key} has {len(rows)} rows, not {kit.POINTS}")
    return [row({key: values}, key, where) for values in rows]


def index(record, key, where):
    values = row(record, key, where)
    if values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise WriterError(f"{where}: {key} is not increasing and positive: {values}")
    return values


def leakage(record, where):
    states = field(record, "leakage", where, list)
    if not states:
        raise WriterError(f"{where}: no leakage states")
    return [(field(state, "when", where, str), field(state, "value", where, float)) for state in states]


def read_record(path, cell, corner):
    """The JSON of one cell at one corner, every field the writer uses checked."""
    where = str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise WriterError(f"{where} is missing (leave {cell} out with --cells)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WriterError(f"{where}: cannot read ({error})") from None
    if not isinstance(record, dict):
        raise WriterError(f"{where}: not a JSON object")
    for key, wanted in (("cell", cell), ("corner", corner)):
        if field(record, key, where) != wanted:
            raise WriterError(f"{where}: {key} is {record[key]!r}, not {wanted!r}")
    kind = field(record, "kind", where, str)
    facts = {"cell": cell, "area": field(record, "area_um2", where, float), "leakage": leakage(record, where),
             "cell_leakage_power": field(record, "cell_leakage_power", where, float), "kind": kind}
    if kind == "sighold":
        if cell not in cells.STR:
            raise WriterError(f"{where}: {cell} is no STR cell of char/cells.py")
        facts |= {"pin": field(record, "pin", where, str), "index_1": index(record, "index_1", where)}
        if facts["pin"] != cells.STR[cell]["pin"]:
            raise WriterError(f"{where}: pin {facts['pin']} is not {cell}'s {cells.STR[cell]['pin']}")
        facts |= {key: field(record, key, where, float) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
        facts |= {key: row(record, key, where) for key in POWER}
        return facts
    if kind != "combinational":
        raise WriterError(f"{where}: kind is {kind!r}, not 'combinational' or 'sighold'")
    if cell not in cells.TIMED:
        raise WriterError(f"{where}: {cell} is no combinational cell of char/cells.py")
    conditions = corners.CORNERS[corner]
    for key in ("vdd", "temp"):
        if abs(field(record, key, where, float) - conditions[key]) > 1e-9:
            raise WriterError(f"{where}: {key} is {record[key]}, and corner {corner} has {conditions[key]}")
    pins = field(record, "pins", where, dict)
    arc = field(record, "arc", where, dict)
    output, related = field(arc, "pin", f"{where} arc", str), field(arc, "related_pin", f"{where} arc", str)
    for name, direction in ((output, "output"), (related, "input")):
        pin = field(pins, name, f"{where} pins", dict)
        if field(pin, "direction", f"{where} pin {name}", str) != direction:
            raise WriterError(f"{where}: pin {name} is {pin['direction']}, not {direction}")
    if set(pins) != {output, related}:
        raise WriterError(f"{where}: pins {sorted(pins)} are not the arc's {output} and {related}")
    here = f"{where} pin {related}"
    facts["input"] = {"name": related, **{key: field(pins[related], key, here, float)
                                          for key in ("capacitance", "rise_capacitance", "fall_capacitance")}}
    for key in ("rise_capacitance_range", "fall_capacitance_range"):
        facts["input"][key] = row(pins[related], key, here, 2)
    here = f"{where} pin {output}"
    facts["output"] = {"name": output, "function": field(pins[output], "function", here, str),
                       "max_capacitance": field(pins[output], "max_capacitance", here, float)}
    here = f"{where} arc"
    facts["arc"] = {"related_pin": related, "timing_sense": field(arc, "timing_sense", here, str),
                    "index_1": index(arc, "index_1", here), "index_2": index(arc, "index_2", here)}
    if facts["arc"]["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise WriterError(f"{here}: timing_sense {facts['arc']['timing_sense']!r} is not unate")
    facts["arc"] |= {key: grid(arc, key, here) for key in TIMING + POWER}
    return facts


# ========================================================================
# text
# ========================================================================

def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, indexes, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    lines += [f'{pad}  index_{at} ("{numbers(values)}");' for at, values in enumerate(indexes, 1)]
    lines += [f"{pad}  values ( \\"]
    lines += [f'{pad}    "{numbers(values)}"' + (", \\" if at < len(rows) - 1 else " \\") for at, values in enumerate(rows)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def group_lines(group, indent):
    """A kit group as the kit writes it."""
    pad = " " * indent
    lines = [f"{pad}{group.kind} ({', '.join(group.args)}) {{"]
    lines += [f"{pad}  {key} : {group.raw[key]};" for key in group.attributes]
    lines += [f"{pad}  {name} ({raw});" for name, _, raw in group.complex]
    for child in group.groups:
        lines += group_lines(child, indent + 2)
    return lines + [f"{pad}}}"]


def header_lines(library, name, source):
    """The library's opening: the kit's units, thresholds, conditions and templates."""
    header = library.header
    lines = [f"/* generated by {GENERATOR} from {source}; do not edit */", f"library ({name}) {{",
             f'  comment : "{COMMENT}";']
    lines += [f"  delay_model : {header.raw['delay_model']};",
              f"  capacitive_load_unit ({header.written('capacitive_load_unit')});"]
    lines += [f"  {key} : {header.raw[key]};" for key in kit.UNITS + kit.THRESHOLDS + kit.NOMINAL]
    lines += [f"  operating_conditions ({name}) {{"]
    lines += [f"    {key} : {library.conditions.raw[key]};" for key in kit.CONDITIONS]
    lines += ["  }", f"  default_operating_conditions : {name};"]
    for kind, template, _ in kit.TEMPLATES:
        lines += group_lines(library.templates[template], 2)
    return lines


def leakage_lines(facts):
    lines = [f"    cell_leakage_power : {number(facts['cell_leakage_power'])};"]
    for when, value in facts["leakage"]:
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    return lines


def combinational_lines(facts):
    spec, arc, pin_in, pin_out = cells.TIMED[facts["cell"]], facts["arc"], facts["input"], facts["output"]
    indexes = (arc["index_1"], arc["index_2"])
    lines = [f"  cell ({facts['cell']}) {{", f"    area : {number(facts['area'])};",
             f'    cell_footprint : "{spec["footprint"]}";']
    lines += leakage_lines(facts)
    lines += [f"    pin ({pin_out['name']}) {{", '      direction : "output";',
              f'      function : "{pin_out["function"]}";',
              f"      max_capacitance : {number(pin_out['max_capacitance'])};",
              "      timing () {", f'        related_pin : "{arc["related_pin"]}";',
              f"        timing_sense : {arc['timing_sense']};", "        timing_type : combinational;"]
    for kind in TIMING:
        lines += table_lines(kind, kit.SLEW_TEMPLATE, indexes, arc[kind], 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related_pin"]}";']
    for kind in POWER:
        lines += table_lines(kind, kit.POWER_TEMPLATE, indexes, arc[kind], 8)
    lines += ["      }", "    }", f"    pin ({pin_in['name']}) {{", '      direction : "input";',
              f"      max_transition : {number(arc['index_1'][-1])};",
              f"      capacitance : {number(pin_in['capacitance'])};"]
    for edge in ("rise", "fall"):
        lines += [f"      {edge}_capacitance : {number(pin_in[f'{edge}_capacitance'])};",
                  f"      {edge}_capacitance_range ({numbers(pin_in[f'{edge}_capacitance_range'])});"]
    return lines + ["    }", "  }"]


def sighold_lines(facts):
    """As the kit's sg13g2_sighold, without its driver_type bus_hold: an STR drives A
    in pulses and then releases it, so it holds no level of an undriven net."""
    lines = [f"  cell ({facts['cell']}) {{", f"    area : {number(facts['area'])};",
             f'    cell_footprint : "{cells.STR[facts["cell"]]["footprint"]}";']
    lines += leakage_lines(facts)[:1] + ["    dont_touch : true;", "    dont_use : true;"] + leakage_lines(facts)[1:]
    lines += [f"    pin ({facts['pin']}) {{", '      direction : "inout";',
              f"      capacitance : {number(facts['capacitance'])};"]
    for edge in ("rise", "fall"):
        value = facts[f"{edge}_capacitance"]
        lines += [f"      {edge}_capacitance : {number(value)};",
                  f"      {edge}_capacitance_range ({number(value)}, {number(value)});"]
    lines += ["      internal_power () {"]
    for kind in POWER:
        lines += table_lines(kind, kit.PIN_TEMPLATE, (facts["index_1"],), [facts[kind]], 8)
    return lines + ["      }", "    }", "  }"]


def library_text(library, name, source, records):
    lines = header_lines(library, name, source)
    for facts in records:
        lines += sighold_lines(facts) if facts["kind"] == "sighold" else combinational_lines(facts)
    return "\n".join(lines + ["}", ""])


# ========================================================================
# libraries
# ========================================================================

def check_index(facts, library, where):
    """A table's slews must be the template's, which the kit's cells share."""
    slews = facts["index_1"] if facts["kind"] == "sighold" else facts["arc"]["index_1"]
    if any(abs(mine - theirs) > 1e-9 for mine, theirs in zip(slews, library.slews)):
        raise WriterError(f"{where}: index_1 {slews} is not the kit's {library.slews}")


def write(results, out, cell_names, central_names, corner_names):
    """{path: text} of every library, written only when all could be made."""
    source = Path(results)
    shown = source.relative_to(ROOT) if source.is_absolute() and source.is_relative_to(ROOT) else source
    texts = {}
    for corner in corner_names:
        try:
            library = kit.open_corner(corner)
        except kit.LibertyError as error:
            raise WriterError(f"corner {corner}: {error}") from None
        records = {}
        for cell in cell_names:
            path = source / corner / f"{cell}.json"
            records[cell] = read_record(path, cell, corner)
            check_index(records[cell], library, path)
        for central, names in ((False, cell_names), (True, central_names)):
            name = corners.library_name(corner, central)
            path = Path(out) / ("central" if central else "") / f"{name}.lib"
            texts[path] = library_text(library, name, shown, [records[cell] for cell in names])
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the chw Liberty libraries from build/char/results.")
    parser.add_argument("--results", default=str(RESULTS), help="folder of CORNER/CELL.json")
    parser.add_argument("--out", default=str(OUT), help="folder of the libraries; central ones go in OUT/central")
    parser.add_argument("--cells", nargs="+", default=list(cells.ALL), choices=[*cells.ALL, *cells.REFERENCE])
    parser.add_argument("--central", nargs="+", choices=[*cells.ALL, *cells.REFERENCE],
                        help="cells of the central libraries (default: the central cells among --cells)")
    parser.add_argument("--corners", nargs="+", default=list(corners.CORNERS), choices=list(corners.CORNERS))
    args = parser.parse_args(argv)
    args.cells, args.corners = list(dict.fromkeys(args.cells)), list(dict.fromkeys(args.corners))
    central = list(dict.fromkeys(args.central or [cell for cell in cells.CENTRAL if cell in args.cells]))
    if stray := [cell for cell in central if cell not in args.cells]:
        parser.error(f"--central names {' '.join(stray)}, which --cells leaves out")
    if not central:
        parser.error("the central libraries would hold no cell")

    try:
        texts = write(args.results, args.out, args.cells, central, args.corners)
    except WriterError as error:
        print(f"liberty: FAILED: {error}", file=sys.stderr)
        return 1
    for path in texts:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
