#!/usr/bin/env python3
# ========================================================================
# boost.py: STR driver currents in and after their pulse
# ========================================================================

import argparse
import sys
from pathlib import Path

import command_bench
from command_bench import BenchError
from find_device import FindError, find_by_terminals, instances
from line_figures import FigureError, arrival, input_edges, read_waves, value_at
from overlap import probe

ROOT = Path(__file__).resolve().parents[2]

# polarity, drain, source and whether the driver pulses when A rises
DRIVERS = {"P3": ("pmos", "A", "VDD", True),
           "N6": ("nmos", "A", "VSS", False)}
SETTLE  = 3e-9
STOP    = 18e-9
# A rises at 1 ns, falls at 7 ns and rises again at 13 ns. The third edge gives N6
# an opposite edge to settle after, and the run ends well after its settled instant.
DRIVE   = "PWL(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd} 13n {vdd} 13.05n 0)"


class BoostError(Exception):
    pass


# ========================================================================
# deck
# ========================================================================

def driver_devices(text, cell):
    """{label: Device} of one cell, found by drain and source alone."""
    found = instances(text, cell)
    return {label: find_by_terminals(found, label, polarity, drain, source)
            for label, (polarity, drain, source, _) in DRIVERS.items()}


def deck_text(header, netlist, cells):
    """The boost deck and {(cell, label): (line node, [vector of each instance])}."""
    lines = ["* STR boost bench: channel currents of P3 and N6 on the 2 mm line",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT}/benches/lib/metal3_ladder.sp"', "",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VIN in 0 {DRIVE}", ""]
    probes, nodes = {}, ["v(in)", "v(vdd)"]
    for index, (cell, devices) in enumerate(cells.items(), 1):
        lines += [f"xdrive_{index} near_{index} in VDD VSS sg13g2_inv_4",
                  f"xwire_{index}a near_{index} mid_{index} m3_1mm",
                  f"xwire_{index}b mid_{index} far_{index} m3_1mm",
                  f"xreceive_{index} out_{index} far_{index} VDD VSS sg13g2_inv_1",
                  f"xstr_{index} mid_{index} VDD VSS {cell}", ""]
        nodes.append(f"v(mid_{index})")
        for label, device in devices.items():
            probes[(cell, label)] = (nodes[-1], [probe(f"xstr_{index}", instance) for instance in device.instances])

    vectors = nodes + [vector for _, names in probes.values() for vector in names]
    lines += [f".tran 5p {STOP * 1e9:g}n", "", ".control", "save " + " ".join(vectors), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata boost.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), probes


# ========================================================================
# figures
# ========================================================================

def column(waves, name):
    if name.lower() not in waves:
        raise BoostError(f"waveforms have no {name}")
    return waves[name.lower()]


def device_current(waves, vectors):
    """Channel current of a device, its fingers summed."""
    # PSP gives ids in each instance's own conducting direction, so fingers add without a sign
    columns = [column(waves, vector) for vector in vectors]
    return [sum(values) for values in zip(*columns)]


def peak_current(times, current, start, stop):
    """Greatest magnitude of the current from start to stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise BoostError(f"pulse window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run")
    inside = [abs(value) for time, value in zip(times, current) if start <= time < stop]
    if not inside:
        raise BoostError(f"pulse window {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds no sample")
    return max(inside)


def settled_current(times, current, instant, limit=None):
    """Magnitude of the current at instant, which must come before the next edge at limit."""
    if limit is not None and not instant < limit:
        raise BoostError(f"settled instant {instant * 1e9:.3f} ns is not before the next edge "
                         f"at {limit * 1e9:.3f} ns")
    if not times[0] <= instant <= times[-1]:
        raise BoostError(f"settled instant {instant * 1e9:.3f} ns is past the end of the run")
    return abs(value_at(times, current, instant))


def cell_edges(times, line, edges, half):
    """(arrival at the cell, A rises, next input edge or None) of each input edge."""
    found = []
    for i, (start, rising) in enumerate(edges):
        following = edges[i + 1][0] if i + 1 < len(edges) else None
        stop      = times[-1] if following is None else following
        found.append((arrival(times, line, start, stop, half, rising), rising, following))
    return found


def driver_window(edges, rising):
    """(pulse start, pulse stop, next input edge or None) for the first edge of one direction."""
    for i in range(len(edges) - 1):
        if edges[i][1] == rising and edges[i + 1][1] != rising:
            return edges[i][0], edges[i + 1][0], edges[i + 1][2]
    raise BoostError(f"input has no {'rising' if rising else 'falling'} edge of A followed by the opposite edge")


def figure_lines(waves, probes):
    times = column(waves, "time")
    half  = column(waves, "v(vdd)")[0] / 2
    if not half > 0:
        raise BoostError(f"vdd {2 * half:g} V is not positive")
    edges = input_edges(times, column(waves, "v(in)"), half)

    lines = []
    for (cell, label), (node, vectors) in probes.items():
        rising  = DRIVERS[label][3]
        line    = column(waves, node)
        start, stop, limit = driver_window(cell_edges(times, line, edges, half), rising)
        current = device_current(waves, vectors)
        peak    = peak_current(times, current, start, stop)
        settled = settled_current(times, current, stop + SETTLE, limit)
        edge    = "rise" if rising else "fall"
        lines.append(f"boost_peak_ua = {peak * 1e6:.6g} {cell} {label} {edge}")
        lines.append(f"boost_settled_ua = {settled * 1e6:.6g} {cell} {label} {edge}")
    return lines


def device_report(cells):
    rows = []
    for cell, devices in cells.items():
        for device in devices.values():
            names = " ".join(f"{instance.name} (gate {instance.gate})" for instance in device.instances)
            rows.append(f"{cell} {device.label} w {device.w * 1e6:.3f} um fingers {device.fingers}: {names}")
    return "\n".join(rows) + "\n"


# ========================================================================
# command line
# ========================================================================

def run(cell_names):
    header, netlist, text, folder = command_bench.inputs()
    cells = {cell: driver_devices(text, cell) for cell in cell_names}
    (folder / "devices.txt").write_text(device_report(cells))
    deck, probes = deck_text(header, netlist, cells)
    return figure_lines(read_waves(command_bench.simulate(folder, "boost", deck)), probes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the STR driver currents of each named cell.")
    parser.add_argument("cells", nargs="+", help="STR cells in $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    try:
        lines = run(args.cells)
    except (BoostError, BenchError, FindError, FigureError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
