#!/usr/bin/env python3
# ========================================================================
# kit_compare.py: chw cell Liberty figures against their kit cells
# ========================================================================

import argparse
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass, field

from area import PAIRS_FILE, read_pairs
from lefread import ReadError
from libread import Library

CORNERS      = ("tt", "ss")
DELAYS       = ("cell_rise", "cell_fall")
TRANSITIONS  = ("rise_transition", "fall_transition")
POWERS       = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
UNITS        = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit")
STR_PREFIX   = "chw_str_"


# ========================================================================
# figures
# ========================================================================

@dataclass
class Figure:
    cell:     str
    kit_cell: str
    corner:   str
    name:     str
    kind:     str
    points:   list
    index_1:  list = field(default_factory=list)
    index_2:  list = field(default_factory=list)

    def ratios(self):
        return [(ours / kit, point) for point, ours, kit in self.points]

    def worst(self):
        return max(self.ratios(), key=lambda item: item[0])

    def least(self):
        return min(self.ratios(), key=lambda item: item[0])

    def mean(self):
        ratios = self.ratios()
        return sum(ratio for ratio, _ in ratios) / len(ratios)

    def slower(self):
        return [(point, ours, kit) for point, ours, kit in self.points if ours > kit]


def point_text(point):
    return f"({point[0]!r}, {point[1]!r})" if point else ""


def ratio_text(ratio):
    return f"{ratio:.3f}"


# ========================================================================
# tables
# ========================================================================

def segment(axis, x):
    """Neighbour indices of x on axis and its weight towards the upper one."""
    if len(axis) == 1:
        return 0, 0, 0.0
    low = min(bisect_right(axis, x) - 1, len(axis) - 2)
    return low, low + 1, (x - axis[low]) / (axis[low + 1] - axis[low])


def lookup(table, x, y):
    """Bilinear value of table at (x, y) inside its indices."""
    row,    next_row,    t = segment(table.index_1, x)
    column, next_column, u = segment(table.index_2, y)
    values = table.values
    return ((1 - t) * ((1 - u) * values[row][column]      + u * values[row][next_column])
            + t     * ((1 - u) * values[next_row][column] + u * values[next_row][next_column]))


def inside(table, point):
    return (table.index_1[0] <= point[0] <= table.index_1[-1]
            and table.index_2[0] <= point[1] <= table.index_2[-1])


def kit_points(table):
    return [(x, y) for x in table.index_1 for y in table.index_2]


def check_variables(ours, kit, our_group, kit_group):
    """Both tables index the same variables in the same order."""
    our_template = ours.template(our_group)
    kit_template = kit.template(kit_group)
    for name in ("variable_1", "variable_2"):
        mine, theirs = ours.attribute(our_template, name), kit.attribute(kit_template, name)
        if mine != theirs:
            ours.fail(our_group, f"{our_group.kind} {name} is {mine}, the kit's {theirs}")


def check_positive(kit, group, point, value, name):
    if value <= 0:
        at = f" at {point_text(point)}" if point else ""
        kit.fail(group, f"{name} is {value!r}{at}, so no ratio")


def compare_tables(ours, kit, our_groups, kit_groups, label):
    """Points, summed values of our groups and of the kit's, and the kit indices."""
    our_tables = [ours.table(group) for group in our_groups]
    kit_tables = [kit.table(group) for group in kit_groups]
    for our_group, kit_group in zip(our_groups, kit_groups):
        check_variables(ours, kit, our_group, kit_group)

    # the kit's fall_power may not share its rise_power's points
    first  = kit_tables[0]
    points = kit_points(first)
    tables = [(ours, group, table) for group, table in zip(our_groups, our_tables)]
    tables += [(kit, group, table) for group, table in zip(kit_groups, kit_tables)]
    for library, group, table in tables:
        past = [point for point in points if not inside(table, point)]
        if past:
            library.fail(group, f"{label}: {group.kind} indices "
                                f"({table.index_1[0]!r}..{table.index_1[-1]!r}, "
                                f"{table.index_2[0]!r}..{table.index_2[-1]!r}) do not reach the kit points "
                                f"{', '.join(point_text(point) for point in past)}")

    found = []
    for point in points:
        mine   = sum(lookup(table, *point) for table in our_tables)
        theirs = sum(lookup(table, *point) for table in kit_tables)
        check_positive(kit, kit_groups[0], point, theirs, " + ".join(group.kind for group in kit_groups))
        found.append((point, mine, theirs))
    return found, first.index_1, first.index_2


# ========================================================================
# cells
# ========================================================================

def pins(library, cell, direction):
    return {pin.name: pin for pin in cell.children("pin")
            if library.attribute(pin, "direction") == direction}


def keyed(library, pin, kind):
    """Timing or internal_power groups of pin by related pin and type."""
    found = {}
    for group in pin.children(kind):
        key = (library.attribute(group, "related_pin"), group.attributes.get("timing_type", "combinational"))
        if key in found:
            library.fail(group, f"pin {pin.name} has two {kind} groups for related pin {key[0]}")
        found[key] = group
    return found


def only_child(library, group, kind):
    found = group.children(kind)
    if len(found) != 1:
        library.fail(group, f"{group.kind} ({group.name}) has {len(found)} {kind} groups, not one")
    return found[0]


def output_map(ours, kit, cell, kit_cell):
    """Our output pin names and the kit output pin each is compared with."""
    our_outputs = pins(ours, cell, "output")
    kit_outputs = pins(kit, kit_cell, "output")
    mapping     = {}
    for name in our_outputs:
        if name in kit_outputs:
            mapping[name] = name
        elif len(kit_outputs) == 1:
            mapping[name] = next(iter(kit_outputs))
        else:
            ours.fail(cell, f"output pin {name} has no kit partner in {kit_cell.name}")
    return our_outputs, kit_outputs, mapping


def arc_name(related, output, kit_output):
    kit = f" (kit {related}->{kit_output})" if kit_output != output else ""
    return f"{related}->{output}{kit}"


def compare_cell(cell_name, kit_name, corner, ours, kit):
    cell     = ours.cells[cell_name]
    kit_cell = kit.cells[kit_name]
    figures  = []

    def add(name, kind, points, index_1=(), index_2=()):
        figures.append(Figure(cell_name, kit_name, corner, name, kind, points, list(index_1), list(index_2)))

    # arcs
    our_outputs, kit_outputs, mapping = output_map(ours, kit, cell, kit_cell)
    for name, pin in our_outputs.items():
        kit_pin   = kit_outputs[mapping[name]]
        kit_arcs  = keyed(kit, kit_pin, "timing")
        kit_power = keyed(kit, kit_pin, "internal_power")
        arcs      = keyed(ours, pin, "timing")
        if not arcs:
            ours.fail(pin, f"{cell_name} pin {name} has no timing arcs")

        for key, timing in arcs.items():
            arc = arc_name(key[0], name, mapping[name])
            if key not in kit_arcs:
                kit.fail(kit_pin, f"{kit_name} has no {key[1]} arc {key[0]}->{mapping[name]} for {cell_name}")
            kit_timing = kit_arcs[key]
            for kind in DELAYS + TRANSITIONS:
                points = compare_tables(ours, kit, [only_child(ours, timing, kind)],
                                        [only_child(kit, kit_timing, kind)], f"{cell_name} {arc}")
                add(f"{arc} {kind}", kind, *points)

        for key, power in keyed(ours, pin, "internal_power").items():
            arc = arc_name(key[0], name, mapping[name])
            if key not in kit_power:
                kit.fail(kit_pin, f"{kit_name} has no internal_power {key[0]}->{mapping[name]} for {cell_name}")
            kit_group = kit_power[key]
            points = compare_tables(ours, kit, [only_child(ours, power, kind) for kind in POWERS],
                                    [only_child(kit, kit_group, kind) for kind in POWERS], f"{cell_name} {arc}")
            add(f"{arc} energy", "energy", *points)

    if not any(figure.kind == "energy" for figure in figures):
        ours.fail(cell, f"{cell_name} has no internal_power on its outputs")

    # input capacitance
    kit_inputs = pins(kit, kit_cell, "input")
    our_inputs = pins(ours, cell, "input")
    if not our_inputs:
        ours.fail(cell, f"{cell_name} has no input pins")
    for name, pin in our_inputs.items():
        if name not in kit_inputs:
            kit.fail(kit_cell, f"{kit_name} has no input pin {name} for {cell_name}")
        kit_pin = kit_inputs[name]
        for kind in CAPACITANCES:
            if kind == "capacitance" or kind in kit_pin.attributes:
                mine, theirs = ours.number(pin, kind), kit.number(kit_pin, kind)
                check_positive(kit, kit_pin, None, theirs, f"{kit_name} pin {name} {kind}")
                add(f"{name} {kind}", kind, [(None, mine, theirs)])

    # leakage
    mine, theirs = ours.number(cell, "cell_leakage_power"), kit.number(kit_cell, "cell_leakage_power")
    check_positive(kit, kit_cell, None, theirs, f"{kit_name} cell_leakage_power")
    add("leakage", "leakage", [(None, mine, theirs)])

    our_states = leakage_states(ours, cell, mapping)
    kit_states = leakage_states(kit, kit_cell, {})
    if set(our_states) != set(kit_states):
        ours.fail(cell, f"{cell_name} leakage states {sorted(our_states)} (kit pin names) "
                        f"differ from {kit_name}'s {sorted(kit_states)}")
    for when, value in our_states.items():
        check_positive(kit, kit_cell, None, kit_states[when], f"{kit_name} leakage '{when}'")
        add(f"leakage {when}", "leakage state", [(None, value, kit_states[when])])
    return figures


def leakage_states(library, cell, mapping):
    """Leakage value per when string, our output names mapped to the kit's."""
    renamed = {name: kit_name for name, kit_name in mapping.items() if name != kit_name}
    pattern = re.compile(r"\b(" + "|".join(map(re.escape, renamed)) + r")\b") if renamed else None
    states  = {}
    for group in cell.children("leakage_power"):
        when = library.attribute(group, "when")
        if pattern:
            when = pattern.sub(lambda match: renamed[match[1]], when)
        if when in states:
            library.fail(group, f"{cell.name} has two leakage states '{when}'")
        states[when] = library.number(group, "value")
    return states


def has_arcs(cell):
    return any(pin.children("timing") for pin in cell.children("pin"))


def check_units(ours, kit):
    for name in UNITS:
        values = []
        for library in (ours, kit):
            if name in library.root.attributes:
                values.append(library.root.attributes[name].lower())
            elif name in library.root.complex:
                values.append(",".join(library.root.complex[name][-1][0]).lower())
            else:
                library.fail(library.root, f"library has no {name}")
        if values[0] != values[1]:
            ours.fail(ours.root, f"{name} is {values[0]}, the kit's {values[1]}")


# ========================================================================
# output
# ========================================================================

def print_rows(rows, right=()):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        cells = [text.rjust(width) if column in right else text.ljust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        print("  ".join(cells).rstrip())


def print_points(figure):
    """Ratio grid of a table figure, index_1 down and index_2 across."""
    rows = [["", *[repr(y) for y in figure.index_2]]]
    for x in figure.index_1:
        rows.append([repr(x), *[ratio_text(ours / kit) for (row, _), ours, kit in figure.points if row == x]])
    print(f"\n{figure.cell} {figure.name}")
    print_rows([["   ", *row] for row in rows], right=range(2, len(rows[0]) + 1))


def print_corner(corner, paths, figures, str_cells, points):
    print(f"\ncorner {corner}: ours {paths[0]}, kit {paths[1]}")
    rows = [["cell", "kit cell", "figure", "worst", "at", "least", "mean"]]
    for figure in figures:
        worst, where = figure.worst()
        least, _     = figure.least()
        table        = len(figure.points) > 1
        rows.append([figure.cell, figure.kit_cell, figure.name, ratio_text(worst), point_text(where),
                     ratio_text(least), ratio_text(figure.mean()) if table else ""])
    rows += [[cell, kit_cell, "no arcs, not compared", "", "", "", ""] for cell, kit_cell in str_cells]
    print_rows(rows, right=(3, 5, 6))

    if points:
        print(f"\ncorner {corner}: ratio at every point, index_1 down, index_2 across")
        for figure in figures:
            if len(figure.points) > 1:
                print_points(figure)


def print_markdown(figures, pairs, str_cells, not_characterised):
    def worst(found, kinds):
        chosen = [figure.worst()[0] for figure in found if figure.kind in kinds]
        return ratio_text(max(chosen))

    print("\n| cell | kit cell | corner | delay rise | delay fall | transition | input cap | energy (mean) | leakage |")
    print("|---|---|---|---:|---:|---:|---:|---:|---:|")
    for cell, kit_cell in pairs:
        for corner in CORNERS:
            found = [figure for figure in figures if figure.cell == cell and figure.corner == corner]
            if not found:
                continue
            energy = [ours / kit for figure in found if figure.kind == "energy" for _, ours, kit in figure.points]
            print(f"| {cell} | {kit_cell} | {corner} | {worst(found, ('cell_rise',))} "
                  f"| {worst(found, ('cell_fall',))} | {worst(found, TRANSITIONS)} "
                  f"| {worst(found, ('capacitance',))} | {ratio_text(sum(energy) / len(energy))} "
                  f"| {worst(found, ('leakage',))} |")
    print("\nRatios are ours over the kit's; delay, transition and input cap are the greatest over arcs, "
          "pins and the kit's table points.")
    if str_cells:
        print(f"STR cells have no timing arcs and are not compared: {', '.join(cell for cell, _ in str_cells)}.")
    if not_characterised:
        print(f"Not characterised: {', '.join(not_characterised)}.")


# ========================================================================
# main
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare chw cell Liberty figures with their kit cells.")
    parser.add_argument("--lib-tt",     required=True, help="our Liberty at tt")
    parser.add_argument("--lib-ss",     required=True, help="our Liberty at ss")
    parser.add_argument("--kit-tt",     required=True, help="kit Liberty at tt")
    parser.add_argument("--kit-ss",     required=True, help="kit Liberty at ss")
    parser.add_argument("--pairs",      default=str(PAIRS_FILE), help="pair table 'chw_cell kit_cell'")
    parser.add_argument("--no-slower",  action="append", default=[], metavar="CELL",
                        help="fail if any delay of CELL is longer than the kit's")
    parser.add_argument("--markdown",   action="store_true", help="also print a README table")
    parser.add_argument("--points",     action="store_true", help="print the ratio at every table point")
    args = parser.parse_args(argv)

    paths = {"tt": (args.lib_tt, args.kit_tt), "ss": (args.lib_ss, args.kit_ss)}
    try:
        pairs     = read_pairs(args.pairs)
        libraries = {corner: (Library(ours), Library(kit)) for corner, (ours, kit) in paths.items()}
        for ours, kit in libraries.values():
            check_units(ours, kit)

        figures           = []
        str_cells         = []
        not_characterised = []
        for cell, kit_cell in pairs:
            present = [cell in libraries[corner][0].cells for corner in CORNERS]
            if not any(present):
                not_characterised.append(cell)
                continue
            if not all(present):
                missing = CORNERS[present.index(False)]
                raise ReadError(f"{paths[missing][0]}: no cell {cell}, which the {CORNERS[present.index(True)]} "
                                f"Liberty holds")
            # STR cells, whose kit partner is needed only for the area table
            if cell.startswith(STR_PREFIX):
                for corner in CORNERS:
                    ours = libraries[corner][0]
                    if has_arcs(ours.cells[cell]):
                        ours.fail(ours.cells[cell], f"{cell} has timing arcs; STR cells are expected to have none")
                str_cells.append((cell, kit_cell))
                continue

            for corner in CORNERS:
                if kit_cell not in libraries[corner][1].cells:
                    raise ReadError(f"{paths[corner][1]}: no kit cell {kit_cell} (paired with {cell})")

            for corner in CORNERS:
                figures += compare_cell(cell, kit_cell, corner, *libraries[corner])

        compared = {figure.cell for figure in figures}
        for cell in args.no_slower:
            if cell not in compared:
                raise ReadError(f"--no-slower {cell}: no compared cell of that name")
    except ReadError as error:
        print(f"kit_compare: error: {error}")
        return 1

    # tables
    print("kit_compare: ratios ours/kit; a point is (index_1, index_2) of the kit table")
    if str_cells:
        print("STR cells have no timing arcs and a buffer's figures do not compare with a passive pin, "
              "so they are only listed")
    for corner in CORNERS:
        print_corner(corner, paths[corner], [figure for figure in figures if figure.corner == corner],
                     str_cells, args.points)
    if not_characterised:
        print(f"\nnot characterised: {', '.join(not_characterised)}")
    if args.markdown:
        print_markdown(figures, [pair for pair in pairs if pair[0] in compared], str_cells, not_characterised)

    # gate
    if not args.no_slower:
        return 0
    slower = [(figure, *found) for figure in figures if figure.cell in args.no_slower and figure.kind in DELAYS
              for found in figure.slower()]
    if not slower:
        print(f"\nno-slower: {', '.join(args.no_slower)} at no kit point slower than the kit")
        return 0
    print("\nno-slower: slower than the kit:")
    for figure, point, ours, kit in slower:
        print(f"  {figure.cell} {figure.corner} {figure.name} at {point_text(point)}: "
              f"{ours!r} against {kit!r} ({ratio_text(ours / kit)})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
