#!/usr/bin/env python3
# ========================================================================
# line_figures.py: STR line bench figures from its waveforms
# ========================================================================

import argparse
import re
import sys

import wrdata

CLOSE_GAP   = 3e-9                                   # edges nearer than this are close edges
MID_COLUMN  = re.compile(r"v\(mid_(\w+)\)")
LENGTH_WORD = re.compile(r"(\d+)(?:p(\d+))?")


class FigureError(Exception):
    pass


# ========================================================================
# waveforms
# ========================================================================

def read_waves(path):
    """{column name: values} of a wrdata table of one run."""
    try:
        blocks = wrdata.read_blocks(path)
    except wrdata.WaveError as error:
        raise FigureError(str(error)) from None
    if len(blocks) != 1:
        raise FigureError(f"{path}: expected one run, found {len(blocks)}")
    return blocks[0]


def column(waves, name):
    if name not in waves:
        raise FigureError(f"waveforms have no {name}")
    return waves[name]


# ========================================================================
# crossings and spans
# ========================================================================

def cross_time(times, values, i, level):
    v0, v1 = values[i - 1], values[i]
    return times[i - 1] + (level - v0) * (times[i] - times[i - 1]) / (v1 - v0)


def crossings(times, values, level, rising):
    """Times at which values pass level in one direction, linearly interpolated."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] >= level, values[i] >= level
        if before != after and after == rising:
            found.append(cross_time(times, values, i, level))
    return found


def spans(times, values, level, above):
    """(begin, end) of each stretch on one side of level; None where the run cuts it."""
    found, begin = [], None
    inside = (values[0] >= level) == above
    for i in range(1, len(times)):
        now = (values[i] >= level) == above
        if now == inside:
            continue
        time = cross_time(times, values, i, level)
        if now:
            begin = time
        else:
            found.append((begin, time))
        inside = now
    if inside:
        found.append((begin, None))
    return found


def value_at(times, values, time):
    for i in range(1, len(times)):
        if times[i] >= time:
            if times[i] == times[i - 1]:
                return values[i]
            share = (time - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise FigureError(f"time {time:.4g} s is past the end of the run")


# ========================================================================
# edges and pulses
# ========================================================================

def input_edges(times, drive, half):
    """(time, A rises) of each edge on the driver input, which inverts."""
    edges = [(time, False) for time in crossings(times, drive, half, True)]
    edges += [(time, True) for time in crossings(times, drive, half, False)]
    return sorted(edges)


def windows(edges, end):
    """(start, stop, A rises, close) from each edge to the next edge or the end."""
    found = []
    for i, (start, rising) in enumerate(edges):
        stop = edges[i + 1][0] if i + 1 < len(edges) else end
        gaps = [abs(start - edges[j][0]) for j in (i - 1, i + 1) if 0 <= j < len(edges)]
        found.append((start, stop, rising, any(gap < CLOSE_GAP for gap in gaps)))
    return found


def window_pulses(pulse_spans, start, stop):
    """Pulses that overlap the window, a pulse carried in from before included."""
    return [(begin, end) for begin, end in pulse_spans
            if (begin is None or begin < stop) and (end is None or end > start)]


def pulse_widths(pulse_spans, start, stop):
    """Widths of the pulses that begin in the window."""
    widths = []
    for begin, end in pulse_spans:
        if begin is not None and start <= begin < stop:
            if end is None:
                raise FigureError(f"pulse from {begin * 1e9:.3f} ns has not ended when the run ends")
            widths.append(end - begin)
    return widths


def edge_time(times, values, start, stop, vdd, rising):
    """20 to 80 % edge time in the window, from the last 20 % crossing before 80 %."""
    near, far = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    ends = [time for time in crossings(times, values, far, rising) if start <= time < stop]
    if not ends:
        raise FigureError(f"edge from {start * 1e9:.3f} ns never reaches {far:.3g} V")
    begins = [time for time in crossings(times, values, near, rising) if start <= time <= ends[0]]
    if not begins:
        raise FigureError(f"edge from {start * 1e9:.3f} ns has no {near:.3g} V crossing")
    return ends[0] - begins[-1]


def arrival(times, values, start, stop, half, rising):
    found = [time for time in crossings(times, values, half, rising) if start <= time < stop]
    if not found:
        raise FigureError(f"edge from {start * 1e9:.3f} ns never arrives")
    return found[0]


def trip_point(times, line, pulse, start, stop, half, rising):
    """A when the pulse node first crosses half (B falling on a rising edge, C rising on a falling one), or None."""
    found = [time for time in crossings(times, pulse, half, not rising) if start <= time < stop]
    return value_at(times, line, found[0]) if found else None


# ========================================================================
# figures
# ========================================================================

def length_label(word):
    match = LENGTH_WORD.fullmatch(word)
    if not match:
        raise FigureError(f"line name {word!r} is not a length")
    return f"{match[1]}.{match[2]}mm" if match[2] else f"{match[1]}mm"


def line_lengths(waves):
    words = [match[1] for match in map(MID_COLUMN.fullmatch, waves) if match]
    if not words:
        raise FigureError("waveforms hold no line (no v(mid_LENGTH) column)")
    return sorted(words, key=lambda word: float(length_label(word)[:-2]))


def figures(waves, cell, vdd):
    """Lines 'name = value label' for every line length and edge."""
    if not vdd > 0:
        raise FigureError(f"vdd {vdd} is not positive")
    half  = vdd / 2
    times = column(waves, "time")
    found = windows(input_edges(times, column(waves, "v(in)"), half), times[-1])
    if not any(not close and rising for _, _, rising, close in found) or \
       not any(not close and not rising for _, _, rising, close in found) or \
       not any(close for *_, close in found):
        raise FigureError("input has not both isolated edges and close edges")

    lines = []
    for word in line_lengths(waves):
        where    = f"{cell} {length_label(word)}"
        mid      = column(waves, f"v(mid_{word})")
        far      = column(waves, f"v(far_{word})")
        bare_mid = column(waves, f"v(bare_mid_{word})")
        bare_far = column(waves, f"v(bare_far_{word})")
        node_b   = column(waves, f"v(xstr_{word}.b)")
        node_c   = column(waves, f"v(xstr_{word}.c)")
        b_low    = spans(times, node_b, half, above=False)
        c_high   = spans(times, node_c, half, above=True)

        for start, stop, rising, close in found:
            edge  = "rise" if rising else "fall"
            label = f"{where} {edge}" + f" at {start * 1e9:.2f} ns" * close
            count = len(window_pulses(b_low, start, stop)) + len(window_pulses(c_high, start, stop))
            lines.append(f"{'close_' * close}pulses_per_edge = {count} {label}")

            # pulse widths
            for node, pulse_spans in (("B", b_low), ("C", c_high)):
                for width in pulse_widths(pulse_spans, start, stop):
                    lines.append(f"pulse_width_ps = {width * 1e12:.2f} {label} {node}")
            if close:
                continue

            # drive and delay against the bare line
            with_cell = edge_time(times, mid, start, stop, vdd, rising)
            bare      = edge_time(times, bare_mid, start, stop, vdd, rising)
            lines.append(f"edge_time_ratio = {with_cell / bare:.4f} {label}")
            delay      = arrival(times, far, start, stop, half, rising) - start
            bare_delay = arrival(times, bare_far, start, stop, half, rising) - start
            lines.append(f"speedup_pct = {100 * (bare_delay - delay) / bare_delay:.2f} {label}")
            lines.append(f"line_delay_ps = {delay * 1e12:.2f} {label}")
            lines.append(f"bare_delay_ps = {bare_delay * 1e12:.2f} {label}")

            # trip point, where the edge fired the cell
            trip = trip_point(times, mid, node_b if rising else node_c, start, stop, half, rising)
            if trip is not None:
                lines.append(f"trip_v = {trip:.4f} {label}")
    return lines


# ========================================================================
# command line
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the STR line bench figures from its waveforms.")
    parser.add_argument("waves", help="wrdata table of the line bench")
    parser.add_argument("cell", help="cell name for the printed labels")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        lines = figures(read_waves(args.waves), args.cell, args.vdd)
    except FigureError as error:
        print(f"line_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
