# ========================================================================
# waveform.py: the library's input edge, read from the sign-off configuration
# ========================================================================

import math
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "central.toml"

# slew thresholds of every table, as shares of the swing
LOWER_SHARE = 0.2
UPPER_SHARE = 0.8


class WaveformError(Exception):
    pass


# ========================================================================
# reading
# ========================================================================

def read(config=CONFIG):
    """[(time, share)] of [models] waveform in a sign-off configuration."""
    try:
        text = Path(config).read_text(encoding="utf-8")
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise WaveformError(f"{config}: cannot read ({error})") from None
    found = data.get("models", {}).get("waveform")
    if found is None:
        raise WaveformError(f"{config}: no [models] waveform")
    return check(found, str(config))


def check(found, where):
    """The points as floats; the edge must start at 0, end at 1 and never fall back."""
    points = []
    for point in found if isinstance(found, list) else [None]:
        if not isinstance(point, list) or len(point) != 2 or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in point):
            raise WaveformError(f"{where}: waveform point {point!r} is not [time, share]")
        time, share = float(point[0]), float(point[1])
        if not (math.isfinite(time) and math.isfinite(share)):
            raise WaveformError(f"{where}: waveform point {point!r} is not finite")
        points.append((time, share))
    if len(points) < 2:
        raise WaveformError(f"{where}: the waveform has {len(points)} points, not two or more")
    if points[0][1] != 0.0 or points[-1][1] != 1.0:
        raise WaveformError(f"{where}: the waveform runs from {points[0][1]:g} to {points[-1][1]:g}, not 0 to 1")
    for (time, share), (next_time, next_share) in zip(points, points[1:]):
        if next_time <= time:
            raise WaveformError(f"{where}: waveform times {time:g} and {next_time:g} do not increase")
        if next_share < share:
            raise WaveformError(f"{where}: the waveform falls from {share:g} to {next_share:g}")
    return points


# ========================================================================
# scaling
# ========================================================================

def crossing(points, share):
    """First time at which the piecewise-linear edge reaches share."""
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if level <= share <= next_level and next_level > level:
            return time + (share - level) / (next_level - level) * (next_time - time)
    raise WaveformError(f"the waveform never reaches {share:g}")


def scale(points):
    """Time of the waveform's lower to upper slew threshold, in its own units."""
    span = crossing(points, UPPER_SHARE) - crossing(points, LOWER_SHARE)
    if span <= 0:
        raise WaveformError("the waveform passes its slew thresholds at one instant")
    return span


def duration_ns(points, slew_ns):
    """Whole edge, first point to last, for a 20 to 80 % time of slew_ns."""
    return (points[-1][0] - points[0][0]) * slew_ns / scale(points)


def edge(points, slew_ns, start_ns, vdd, rising):
    """[(ns, V)] of one edge starting at start_ns; a falling edge is the rising one mirrored."""
    factor = slew_ns / scale(points)
    first  = points[0][0]
    return [(start_ns + (time - first) * factor, vdd * (share if rising else 1.0 - share))
            for time, share in points]
