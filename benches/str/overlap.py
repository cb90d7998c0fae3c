#!/usr/bin/env python3
# ========================================================================
# overlap.py: worst common conduction of the STR device trios
# ========================================================================

import argparse
import sys
from pathlib import Path

import command_bench
from command_bench import BenchError
from find_device import FindError, find, instances
from line_figures import FigureError, read_waves

ROOT = Path(__file__).resolve().parents[2]

# P2 and N5 are gated by the late copy DL of D, or by D itself in a cell without one.
TRIOS = {
    "overlap_up_ua": (("P2", "pmos", "B",  "VDD", ("DL", "D")),
                      ("N1", "nmos", "B",  "n1",  ("A",)),
                      ("N2", "nmos", "n1", "VSS", ("D",))),
    "overlap_dn_ua": (("P5", "pmos", "p4", "VDD", ("D",)),
                      ("P4", "pmos", "C",  "p4",  ("A",)),
                      ("N5", "nmos", "C",  "VSS", ("DL", "D"))),
}
LINES     = (("0p5", "m3_0p25mm"), ("2", "m3_1mm"), ("5", "m3_2p5mm"))
DRIVE     = ("PWL(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd}"
             " 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd})")


class OverlapError(Exception):
    pass


# ========================================================================
# deck
# ========================================================================

def probe(instance_path, instance):
    return f"@n.{instance_path}.{instance.name.lower()}.n{instance.model}[ids]"


def trio_devices(text, cell):
    """{figure: [Device]} of one cell."""
    found = instances(text, cell)
    return {figure: [find(found, *spec) for spec in trio] for figure, trio in TRIOS.items()}


def deck_text(header, netlist, cells):
    """The overlap deck and {(figure, cell, length): [(device, [vector of each instance])]}."""
    lines = ["* STR overlap bench: channel currents of P2, N1, N2 and P5, P4, N5 on the line",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT}/benches/lib/metal3_ladder.sp"', "",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VIN in 0 {DRIVE}", ""]
    probes = {}
    for index, (cell, devices) in enumerate(cells.items(), 1):
        for length, piece in LINES:
            tag = f"{index}_{length}"
            lines += [f"xdrive_{tag} near_{tag} in VDD VSS sg13g2_inv_4",
                      f"xwire_{tag}a near_{tag} mid_{tag} {piece}",
                      f"xwire_{tag}b mid_{tag} far_{tag} {piece}",
                      f"xreceive_{tag} out_{tag} far_{tag} VDD VSS sg13g2_inv_1",
                      f"xstr_{tag} mid_{tag} VDD VSS {cell}", ""]
            for figure, trio in devices.items():
                probes[(figure, cell, length)] = [
                    (device, [probe(f"xstr_{tag}", instance) for instance in device.instances])
                    for device in trio]

    vectors = list(dict.fromkeys(vector for trio in probes.values() for _, names in trio for vector in names))
    lines += [".tran 5p 21n", "", ".control", "save " + " ".join(vectors), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata overlap.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), probes


# ========================================================================
# figures
# ========================================================================

def device_current(waves, vectors):
    """Channel current of a device, its fingers summed."""
    # PSP gives ids in each instance's own conducting direction, whichever
    # terminal the netlist calls the drain, so fingers add without a sign.
    columns = []
    for vector in vectors:
        if vector.lower() not in waves:
            raise OverlapError(f"waveforms have no {vector}")
        columns.append(waves[vector.lower()])
    return [sum(values) for values in zip(*columns)]


def worst_overlap(times, currents):
    """(current, time) where the least of the devices' currents is greatest."""
    if len(currents) < 2 or any(len(current) != len(times) for current in currents):
        raise OverlapError("overlap needs two or more currents over the whole run")
    least = [min(abs(current[i]) for current in currents) for i in range(len(times))]
    worst = max(range(len(times)), key=least.__getitem__)
    return least[worst], times[worst]


def figure_lines(waves, probes):
    times, lines = waves["time"], []
    for (figure, cell, length), trio in probes.items():
        currents = [device_current(waves, vectors) for _, vectors in trio]
        current, time = worst_overlap(times, currents)
        where = length.replace("p", ".") + "mm"
        lines.append(f"{figure} = {current * 1e6:.6g} {cell} {where} at {time * 1e9:.3f} ns")
    return lines


def device_report(cells):
    rows = []
    for cell, devices in cells.items():
        for trio in devices.values():
            for device in trio:
                names = " ".join(instance.name for instance in device.instances)
                rows.append(f"{cell} {device.label} w {device.w * 1e6:.3f} um fingers {device.fingers}: {names}")
    return "\n".join(rows) + "\n"


# ========================================================================
# command line
# ========================================================================

def run(cell_names):
    header, netlist, text, folder = command_bench.inputs()
    cells = {cell: trio_devices(text, cell) for cell in cell_names}
    (folder / "devices.txt").write_text(device_report(cells))
    deck, probes = deck_text(header, netlist, cells)
    return figure_lines(read_waves(command_bench.simulate(folder, "overlap", deck)), probes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the STR overlap figures of each named cell.")
    parser.add_argument("cells", nargs="+", help="STR cells in $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    try:
        lines = run(args.cells)
    except (OverlapError, BenchError, FindError, FigureError) as error:
        print(f"overlap: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
