#!/usr/bin/env python3
# ========================================================================
# noise_figures.py: STR noise, DC-hold and upset figures from wrdata
# ========================================================================

import argparse
import bisect
import sys

import wrdata

MEASURE_DELAY = 3e-9     # after the injection onset or the release of D
HOLD_TIME     = 10e-9    # least time at full injection in each DC step
FULL_LEVEL    = 1.0      # mA, last DC step
STEP_LIMIT    = 0.020    # V, settled A between neighbouring DC steps
SETTLE_SPAN   = 2e-9     # end of each DC step over which A must be still
SETTLE_SWING  = 0.010    # V
EDGE_LOW      = 0.4      # D edge thresholds, fractions of vdd
EDGE_HIGH     = 0.6
START_ERROR   = 0.1      # fraction of vdd allowed off the held state
FORCED_ERROR  = 0.9      # least error of a forced D, fraction of vdd


class FigureError(Exception):
    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


# ========================================================================
# waveforms
# ========================================================================

def read_blocks(path):
    """Blocks of wrdata columns, one per 'time ...' header line."""
    try:
        return wrdata.read_blocks(path)
    except wrdata.WaveError as error:
        raise FigureError(str(error)) from None


def column(block, name):
    if name not in block:
        raise FigureError(f"no column {name} (only {', '.join(block)})")
    return block[name]


def value_at(times, values, t):
    """Linear interpolation of values at time t inside the run."""
    if not times[0] <= t <= times[-1]:
        raise FigureError(f"{t * 1e9:.3f} ns lies outside the run ({times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns)")
    i = bisect.bisect_left(times, t)
    if times[i] == t:
        return values[i]
    fraction = (t - times[i - 1]) / (times[i] - times[i - 1])
    return values[i - 1] + fraction * (values[i] - values[i - 1])


def first_reach(times, values, level):
    """First time |value| reaches level."""
    for i, value in enumerate(values):
        if abs(value) >= level:
            if i == 0:
                return times[0]
            before = abs(values[i - 1])
            return times[i - 1] + (level - before) / (abs(value) - before) * (times[i] - times[i - 1])
    return None


def last_fall(times, values, level):
    """Last time values fall through level."""
    for i in range(len(values) - 1, 0, -1):
        if values[i - 1] >= level > values[i]:
            return times[i - 1] + (values[i - 1] - level) / (values[i - 1] - values[i]) * (times[i] - times[i - 1])
    return None


def count_edges(values, vdd):
    """Swings of D through the band from EDGE_LOW to EDGE_HIGH of vdd."""
    high = values[0] > vdd / 2
    edges = 0
    for value in values:
        if high and value < EDGE_LOW * vdd:
            high, edges = False, edges + 1
        elif not high and value > EDGE_HIGH * vdd:
            high, edges = True, edges + 1
    return edges


def error_pct(value, target, vdd):
    return 100 * abs(value - target) / vdd


# ========================================================================
# held state
# ========================================================================

def held_levels(block, vdd):
    """(A, D) of the settled held state, from the driver input."""
    drive = column(block, "v(in)")[0]
    if abs(drive - vdd) <= 0.01 * vdd:
        return 0.0, vdd
    if abs(drive) <= 0.01 * vdd:
        return vdd, 0.0
    raise FigureError(f"driver input at {drive:g} V is neither 0 nor vdd ({vdd:g} V)")


def one_run(blocks):
    if len(blocks) != 1:
        raise FigureError(f"expected one run, found {len(blocks)}")
    return blocks[0]


def level_name(target_a):
    return "A held high" if target_a else "A held low"


# ========================================================================
# pulse noise
# ========================================================================

def noise(blocks, cell, vdd):
    block = one_run(blocks)
    times, shape = block["time"], column(block, "v(shape)")
    target_a, target_d = held_levels(block, vdd)

    onset = first_reach(times, shape, 0.5)
    if onset is None:
        raise FigureError("no injection in the run")
    polarity = "+" if max(shape, key=abs) > 0 else "-"
    t = onset + MEASURE_DELAY
    a = value_at(times, column(block, "v(a)"), t)
    d = value_at(times, column(block, "v(xdut.d)"), t)
    where = f"({cell}, {level_name(target_a)}, {polarity}1 mA)"
    return [f"str_noise_hold = {error_pct(a, target_a, vdd):.6g} {where}",
            f"str_noise_d = {error_pct(d, target_d, vdd):.6g} {where}"]


# ========================================================================
# upset
# ========================================================================

def upset(blocks, cell, vdd):
    block = one_run(blocks)
    times, d = block["time"], column(block, "v(xdut.d)")
    target_a, target_d = held_levels(block, vdd)

    release = last_fall(times, column(block, "v(force)"), 0.5)
    if release is None:
        raise FigureError("D is never released")
    forced = error_pct(value_at(times, d, release), target_d, vdd)
    if forced < 100 * FORCED_ERROR:
        raise FigureError(f"D of {cell} is only {forced:.3g} % of vdd off its state at the release, so it was not forced")
    error = error_pct(value_at(times, d, release + MEASURE_DELAY), target_d, vdd)
    return [f"str_upset = {error:.6g} ({cell}, {level_name(target_a)})"]


# ========================================================================
# DC hold
# ========================================================================

def dc_step(block, vdd):
    """(level in mA, D edges, settled A, settled) of one DC step."""
    times, gate = block["time"], column(block, "v(gate)")
    a, d = column(block, "v(a)"), column(block, "v(xdut.d)")
    target_a, target_d = held_levels(block, vdd)
    level = column(block, "v(shape)")[-1]

    # full injection
    full = [t for t, value in zip(times, gate) if value >= 0.999]
    if not full or gate[-1] < 0.999 or full[-1] - full[0] < HOLD_TIME - 1e-12:
        raise FigureError(f"the step at {level:.4g} mA is not held at full injection for {HOLD_TIME * 1e9:g} ns")

    # start
    if error_pct(a[0], target_a, vdd) > 100 * START_ERROR or error_pct(d[0], target_d, vdd) > 100 * START_ERROR:
        raise FigureError(f"the step at {level:.4g} mA does not start from the settled held state "
                          f"(A {a[0]:.3g} V, D {d[0]:.3g} V)")

    # end
    tail = [value for t, value in zip(times, a) if t >= times[-1] - SETTLE_SPAN]
    settled = max(tail) - min(tail) <= SETTLE_SWING
    return level, count_edges(d, vdd), a[-1], settled


def dc_hold(blocks, cell, vdd):
    steps = [dc_step(block, vdd) for block in blocks]
    target_a, _ = held_levels(blocks[0], vdd)
    levels = [abs(level) for level, _, _, _ in steps]
    signs = {level > 0 for level, _, _, _ in steps if level}
    if len(steps) < 2:
        raise FigureError(f"{len(steps)} step, too few to cover 0 to {FULL_LEVEL:g} mA")
    if levels[0] > 1e-9 or abs(levels[-1] - FULL_LEVEL) > 1e-6 * FULL_LEVEL:
        raise FigureError(f"the steps run from {levels[0]:.4g} to {levels[-1]:.4g} mA, not 0 to {FULL_LEVEL:g} mA")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])) or len(signs) > 1:
        raise FigureError("the step levels do not rise in one direction")
    polarity = "+" if signs == {True} else "-"

    # worst count
    worst = max(steps, key=lambda step: step[1])
    lines = [f"str_dc_hold = {worst[1]} ({cell}, {level_name(target_a)}, worst at {worst[0]:+.4g} mA)"]
    unstable = [level for level, edges, _, _ in steps if edges >= 2]
    if unstable:
        lines.append(f"{cell}: two or more D edges from {unstable[0]:+.4g} to {unstable[-1]:+.4g} mA")

    # A still moving at the end of a step that D held
    drifting = [level for level, edges, _, settled in steps if not settled and edges < 2]
    lines.append(f"str_dc_unsettled = {len(drifting)} ({cell}, steps where A moves at the end of the hold)")
    if drifting:
        lines.append(f"{cell}: A not settled at " + ", ".join(f"{level:+.4g}" for level in drifting) + " mA")

    # neighbouring steps
    moves = [(abs(later[2] - earlier[2]), earlier[0], later[0])
             for earlier, later in zip(steps, steps[1:]) if earlier[3] and later[3]]
    move, below, above = max(moves, default=(0.0, 0.0, 0.0))
    lines.append(f"str_dc_step_mv = {1000 * move:.6g} ({cell}, {polarity}, {len(steps)} steps, "
                 f"largest from {below:+.4g} to {above:+.4g} mA)")
    if move > STEP_LIMIT:
        raise FigureError(f"settled A of {cell} moves {1000 * move:.4g} mV from {below:+.4g} to {above:+.4g} mA, "
                          f"over the {1000 * STEP_LIMIT:g} mV allowed between neighbouring steps", lines)
    return lines


# ========================================================================
# command line
# ========================================================================

BENCHES = {"noise": noise, "upset": upset, "dc-hold": dc_hold}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("waveforms", help="wrdata file of the run")
    parser.add_argument("cell", help="cell name for the printed lines")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.vdd > 0:
            raise FigureError(f"vdd {args.vdd:g} V is not positive")
        lines = BENCHES[args.bench](read_blocks(args.waveforms), args.cell, args.vdd)
    except FigureError as error:
        if error.lines:
            print("\n".join(error.lines), flush=True)
        print(f"noise_figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
