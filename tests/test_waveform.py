# ========================================================================
# test_waveform.py: the library's input edge and its scaling
# ========================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "char"
FIXTURES = ROOT / "tests" / "fixtures" / "signoff"
sys.path.insert(0, str(ROOT))

from char import waveform  # noqa: E402

EXAMPLE = [(0.0, 0.0), (1.0, 0.7), (3.0, 1.0)]


def config(tmp_path, text):
    (tmp_path / "config.toml").write_text(text)
    return tmp_path / "config.toml"


# ---- reading ----

def test_good_waveform_is_read():
    assert waveform.read(CASES / "waveform_good.toml") == [
        (-0.8, 0.0), (-0.4, 0.2), (0.0, 0.5), (0.6, 0.8), (1.0, 0.9), (2.0, 1.0)]


def test_the_configuration_declares_one():
    shape = waveform.read()
    assert shape[0][1] == 0.0 and shape[-1][1] == 1.0


@pytest.mark.parametrize("text, message", [
    ("[models]\n",                                              "no \\[models\\] waveform"),
    ("[spice]\noptions = 'x'\n",                                "no \\[models\\] waveform"),
    ("[models]\nwaveform = [[0, 0], [1, 1\n",                   "cannot read"),
    ("[models]\nwaveform = [[0, 0]]\n",                         "1 points, not two or more"),
    ("[models]\nwaveform = [[0, 0], [1]]\n",                    "is not \\[time, share\\]"),
    ("[models]\nwaveform = [[0, 0], [1, 'high']]\n",            "is not \\[time, share\\]"),
    ("[models]\nwaveform = [[0, 0], [1, true]]\n",              "is not \\[time, share\\]"),
    ("[models]\nwaveform = [[0, 0], [nan, 1]]\n",               "is not finite"),
    ("[models]\nwaveform = 3\n",                                "is not \\[time, share\\]"),
    ("[models]\nwaveform = [[0, 0.01], [1, 1]]\n",              "runs from 0.01 to 1, not 0 to 1"),
    ("[models]\nwaveform = [[0, 0], [1, 0.99]]\n",              "runs from 0 to 0.99, not 0 to 1"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [1, 1]]\n",       "times 1 and 1 do not increase"),
    ("[models]\nwaveform = [[0, 0], [2, 0.5], [1, 1]]\n",       "times 2 and 1 do not increase"),
    ("[models]\nwaveform = [[0, 0], [1, 0.6], [2, 0.5], [3, 1]]\n", "falls from 0.6 to 0.5"),
])
def test_broken_waveform_fails(tmp_path, text, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(config(tmp_path, text))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        waveform.read(tmp_path / "absent.toml")


# ---- scaling ----

def test_straight_ramp_spans_its_slew_over_the_threshold_share():
    ramp = [(0.0, 0.0), (1.0, 1.0)]
    assert waveform.scale(ramp) == pytest.approx(0.6)
    assert waveform.duration_ns(ramp, 0.3) == pytest.approx(0.5)
    edge = waveform.edge(ramp, 0.3, 1.0, 1.2, True)
    assert [value for point in edge for value in point] == pytest.approx([1.0, 0.0, 1.5, 1.2])


def test_crossing_on_a_flat_step_takes_the_first_arrival():
    shape = [(0.0, 0.0), (1.0, 0.2), (2.0, 0.2), (3.0, 1.0)]
    assert waveform.crossing(shape, 0.2) == pytest.approx(1.0)
    assert waveform.crossing(shape, 0.8) == pytest.approx(2.75)


def test_share_beyond_the_edge_fails():
    with pytest.raises(waveform.WaveformError, match="never reaches 1.5"):
        waveform.crossing(EXAMPLE, 1.5)


def test_thresholds_at_one_instant_fail():
    with pytest.raises(waveform.WaveformError, match="at one instant"):
        waveform.scale([(0.0, 0.0), (1.0, 0.1), (1.0, 0.9), (2.0, 1.0)])


def test_scale_of_a_shaped_edge():
    # 20 % at -0.4 and 80 % at 0.6
    shape = waveform.read(CASES / "waveform_good.toml")
    assert waveform.scale(shape) == pytest.approx(1.0)
    assert waveform.duration_ns(shape, 0.25) == pytest.approx(0.7)


def test_falling_edge_mirrors_the_rising_one():
    shape = waveform.read(CASES / "waveform_good.toml")
    rising  = waveform.edge(shape, 0.25, 2.0, 1.08, True)
    falling = waveform.edge(shape, 0.25, 2.0, 1.08, False)
    assert [time for time, _ in rising] == [time for time, _ in falling]
    assert [up + down for (_, up), (_, down) in zip(rising, falling)] == pytest.approx([1.08] * len(shape))
    assert rising[0][0] == 2.0 and rising[-1][0] == pytest.approx(2.7)


def pwl_points(line):
    """[(s, V)] of a pwl source or an alter line."""
    numbers = [float(word) for word in re.findall(r"[-+\d.e]+", line.split("pwl", 1)[-1].split("=", 1)[-1])]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_scaling_matches_signoffs_own_deck():
    """signoff's arcs deck puts the same points at the same times for the same waveform."""
    lines = [line for line in (FIXTURES / "arcs_waveform_pwl.txt").read_text().splitlines()
             if not line.startswith("*")]
    source = " ".join(line.lstrip("+") for line in lines[:5])
    cases = [(pwl_points(source), 0.050, False), (pwl_points(lines[5]), 0.050, True),
             (pwl_points(lines[6]), 0.0186, False)]
    for points, slew_ns, rising in cases:
        edge  = points[1:-1]
        start = edge[0][0] * 1e9
        ours  = waveform.edge(EXAMPLE, slew_ns, start, 1.2, rising)
        assert [value for point in ours for value in point] == pytest.approx(
            [value for time, volts in edge for value in (time * 1e9, volts)], rel=1e-5)
