#!/usr/bin/env python3
# ========================================================================
# driver_edge.py: the library's input waveform from a kit inverter chain
# ========================================================================

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import corners, spice, waveform  # noqa: E402

KIT_SPICE = corners.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# chain of sg13g2_inv_4, each driving the next and three more (a fan-out of four)
CELL      = "sg13g2_inv_4"
STAGES    = 5
FAN_OUT   = 4
PROBE     = "n3"                      # input of the fourth stage, well inside the chain
RAMP_NS   = 0.1
RISE_NS   = 1.0
FALL_NS   = 3.0
STOP_NS   = 5.0
STEP_PS   = 0.5
SHARES    = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)
DIGITS    = 3

# The committed waveform is this run's output rounded to DIGITS; a rerun must land within
# rounding plus ngspice's own step noise.
MATCH     = 0.005


class EdgeError(Exception):
    pass


# ========================================================================
# chain
# ========================================================================

def deck_text(corner):
    facts = corners.CORNERS[corner]
    vdd   = facts["vdd"]
    lines = [f"* {CELL} fan-out-of-{FAN_OUT} chain at {corner}: edge shape inside the chain",
             f".lib {corners.MODELS} {facts['models']}",
             f".include {KIT_SPICE}",
             f".temp {facts['temp']}",
             f".option {spice.OPTIONS}",
             f"vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             f"vin n0 0 pwl(0 0 {RISE_NS}n 0 {RISE_NS + RAMP_NS}n {vdd} {FALL_NS}n {vdd} {FALL_NS + RAMP_NS}n 0)"]
    for stage in range(1, STAGES + 1):
        lines.append(f"x{stage} n{stage} n{stage - 1} vdd vss {CELL}")
        lines += [f"x{stage}_{load} n{stage}_{load} n{stage} vdd vss {CELL}" for load in range(FAN_OUT - 1)]
    lines += [f".tran 0.1p {STOP_NS}n 0 {STEP_PS}p", ".control", "run", "set wr_singlescale",
              f"wrdata edge.txt v({PROBE})", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wave(path):
    """[(s, V)] of a wrdata file with one vector."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EdgeError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, volts = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise EdgeError(f"{path}:{number}: '{line.strip()}' is not a time and a voltage") from None
        rows.append((time, volts))
    if len(rows) < 2:
        raise EdgeError(f"{path}: {len(rows)} samples")
    return rows


def simulate(corner, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "edge.txt").unlink(missing_ok=True)
    log = spice.simulate(deck_text(corner), folder)
    for line in log.splitlines():
        if any(marker in line.lower() for marker in spice.ERROR_MARKERS):
            raise EdgeError(f"ngspice reported: {line.strip()}")
    return read_wave(folder / "edge.txt")


# ========================================================================
# shape
# ========================================================================

def crossing(samples, share, vdd, rising):
    """First time the edge passes share of the swing, interpolated."""
    level = share * vdd if rising else (1 - share) * vdd
    for (time, volts), (next_time, next_volts) in zip(samples, samples[1:]):
        if (volts < level <= next_volts) if rising else (volts > level >= next_volts):
            return time + (level - volts) / (next_volts - volts) * (next_time - time)
    raise EdgeError(f"the edge never passes {share * 100:g} % of the swing")


def edge_shape(samples, vdd, rising):
    """{share: time from the 50 % crossing, in 20 to 80 % times}."""
    times = {share: crossing(samples, share, vdd, rising) for share in SHARES}
    span  = times[waveform.UPPER_SHARE] - times[waveform.LOWER_SHARE]
    if span <= 0:
        raise EdgeError("the edge passes 20 and 80 % at one instant")
    return {share: (time - times[0.5]) / span for share, time in times.items()}


def window(samples, start_ns, stop_ns):
    chosen = [(time, volts) for time, volts in samples if start_ns * 1e-9 <= time < stop_ns * 1e-9]
    if len(chosen) < 2:
        raise EdgeError(f"no samples from {start_ns:g} to {stop_ns:g} ns")
    return chosen


def corner_shapes(samples, vdd):
    """Both edges of the probe; it falls first after the rising input, since the probe is after three inverters."""
    first, second = window(samples, 0, FALL_NS), window(samples, FALL_NS, STOP_NS)
    rising_first = first[-1][1] > first[0][1]
    return [edge_shape(first, vdd, rising_first), edge_shape(second, vdd, not rising_first)]


def mean_waveform(shapes):
    """[[time, share]]: the mean of the shapes, rescaled to a 20 to 80 % time of 1, with linear ends to 0 and 1."""
    mean = {share: sum(shape[share] for shape in shapes) / len(shapes) for share in SHARES}
    span = mean[waveform.UPPER_SHARE] - mean[waveform.LOWER_SHARE]
    mean = {share: time / span for share, time in mean.items()}
    first, second = SHARES[0], SHARES[1]
    last, before = SHARES[-1], SHARES[-2]
    start = mean[first] - (mean[second] - mean[first]) * first / (second - first)
    end   = mean[last] + (mean[last] - mean[before]) * (1 - last) / (last - before)
    points = [(start, 0.0)] + [(mean[share], share) for share in SHARES] + [(end, 1.0)]
    return [[round(time, DIGITS), share] for time, share in points]


def toml_text(points):
    return "waveform = [" + ", ".join(f"[{time:.{DIGITS}f}, {share:g}]" for time, share in points) + "]"


def compare(found, committed):
    """Lines of the differences beyond MATCH; empty when the two agree."""
    if len(found) != len(committed):
        return [f"{len(found)} points against {len(committed)} committed"]
    lines = []
    for (time, share), (old_time, old_share) in zip(found, committed):
        if share != old_share or not math.isclose(time, old_time, abs_tol=MATCH):
            lines.append(f"share {share:g} at {time:.{DIGITS}f}, committed {old_share:g} at {old_time:.{DIGITS}f}")
    return lines


# ========================================================================
# command line
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive the library's input waveform from a kit inverter chain.")
    parser.add_argument("--check", metavar="CONFIG", help="compare with the [models] waveform of CONFIG")
    args = parser.parse_args(argv)
    try:
        shapes = []
        with tempfile.TemporaryDirectory(prefix="driver_edge_") as folder:
            for corner in corners.CORNERS:
                shapes += corner_shapes(simulate(corner, folder), corners.CORNERS[corner]["vdd"])
        found = mean_waveform(shapes)
        if args.check:
            committed = waveform.read(args.check)
            if differences := compare(found, committed):
                print(f"driver_edge: {args.check} differs from the kit chain's edge:", file=sys.stderr)
                print("\n".join(differences), file=sys.stderr)
                return 1
            print(f"driver_edge: {args.check} holds the kit chain's edge within {MATCH:g}")
        else:
            print(toml_text(found))
    except (EdgeError, spice.SpiceError, waveform.WaveformError) as error:
        print(f"driver_edge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
