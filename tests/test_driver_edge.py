# ========================================================================
# test_driver_edge.py: the input waveform taken from a kit inverter chain
# ========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import driver_edge, waveform  # noqa: E402
from char.driver_edge import EdgeError  # noqa: E402

VDD = 1.2


def ramp(start, stop, rising, before=0.0, after=1e-9, steps=400):
    """Samples of a straight edge from start to stop (s), flat for before and after."""
    first, last = (0.0, VDD) if rising else (VDD, 0.0)
    times = [start - before + (stop - start + before + after) * k / steps for k in range(steps + 1)]
    values = [first if time <= start else last if time >= stop else
              first + (last - first) * (time - start) / (stop - start) for time in times]
    return list(zip(times, values))


# ---- one edge ----

def test_crossings_of_both_edges():
    assert driver_edge.crossing(ramp(0, 1e-9, True), 0.2, VDD, True) == pytest.approx(0.2e-9)
    assert driver_edge.crossing(ramp(0, 1e-9, False), 0.2, VDD, False) == pytest.approx(0.2e-9)
    with pytest.raises(EdgeError, match="never passes 20 %"):
        driver_edge.crossing(ramp(0, 1e-9, False), 0.2, VDD, True)


def test_straight_edge_shape():
    shape = driver_edge.edge_shape(ramp(0, 1e-9, True), VDD, True)
    for share, time in shape.items():
        assert time == pytest.approx((share - 0.5) / 0.6, abs=1e-9)


def test_edge_that_never_ends_fails():
    samples = [(k * 1e-11, min(0.7 * VDD, k * 0.01)) for k in range(300)]
    with pytest.raises(EdgeError, match="never passes 80 %"):
        driver_edge.edge_shape(samples, VDD, True)


def test_both_edges_of_a_corner_in_order():
    falling = ramp(1.2e-9, 1.3e-9, False, before=1.2e-9, after=1.6e-9)
    rising  = ramp(3.2e-9, 3.5e-9, True, before=0.2e-9, after=1.4e-9)
    samples = [point for point in falling if point[0] < 3e-9] + [point for point in rising if point[0] >= 3e-9]
    shapes = driver_edge.corner_shapes(samples, VDD)
    assert len(shapes) == 2
    for shape in shapes:
        assert shape[0.8] - shape[0.2] == pytest.approx(1.0)
        assert shape[0.01] == pytest.approx(-0.49 / 0.6, abs=0.05)


def test_empty_window_fails():
    with pytest.raises(EdgeError, match="no samples from 3 to 5 ns"):
        driver_edge.corner_shapes(ramp(1e-9, 2e-9, True, before=1e-9, after=0.5e-9), VDD)


# ---- the mean ----

def test_mean_of_straight_edges_is_straight_with_ends_at_0_and_1():
    shape = driver_edge.edge_shape(ramp(0, 1e-9, True), VDD, True)
    points = driver_edge.mean_waveform([shape, shape])
    assert points[0] == [pytest.approx(-0.833, abs=1e-3), 0.0]
    assert points[-1] == [pytest.approx(0.833, abs=1e-3), 1.0]
    assert [share for _, share in points] == [0.0, *driver_edge.SHARES, 1.0]
    assert waveform.scale(waveform.check(points, "mean")) == pytest.approx(1.0, abs=2e-3)


def test_mean_is_rescaled_to_a_unit_slew():
    early = {share: (share - 0.5) / 0.6 * 2 for share in driver_edge.SHARES}
    late  = {share: (share - 0.5) / 0.6 * 4 for share in driver_edge.SHARES}
    points = dict((share, time) for time, share in driver_edge.mean_waveform([early, late]))
    assert points[0.8] - points[0.2] == pytest.approx(1.0, abs=2e-3)


def test_toml_line_reads_back(tmp_path):
    shape = driver_edge.edge_shape(ramp(0, 1e-9, True), VDD, True)
    points = driver_edge.mean_waveform([shape])
    (tmp_path / "c.toml").write_text("[models]\n" + driver_edge.toml_text(points) + "\n")
    assert waveform.read(tmp_path / "c.toml") == [tuple(point) for point in points]


# ---- against the committed waveform ----

def test_match_limit_both_ways():
    committed = [(0.0, 0.0), (0.5, 0.5), (1.0, 1.0)]
    limit = driver_edge.MATCH
    assert driver_edge.compare([[0.0, 0.0], [0.5 + 0.99 * limit, 0.5], [1.0, 1.0]], committed) == []
    assert driver_edge.compare([[0.0, 0.0], [0.5 - 0.99 * limit, 0.5], [1.0, 1.0]], committed) == []
    assert len(driver_edge.compare([[0.0, 0.0], [0.5 + 1.01 * limit, 0.5], [1.0, 1.0]], committed)) == 1
    assert len(driver_edge.compare([[0.0, 0.0], [0.5 - 1.01 * limit, 0.5], [1.0, 1.0]], committed)) == 1


def test_other_points_fail():
    committed = [(0.0, 0.0), (0.5, 0.5), (1.0, 1.0)]
    assert driver_edge.compare([[0.0, 0.0], [1.0, 1.0]], committed) == ["2 points against 3 committed"]
    assert len(driver_edge.compare([[0.0, 0.0], [0.5, 0.6], [1.0, 1.0]], committed)) == 1


# ---- inputs ----

@pytest.mark.parametrize("text, message", [
    ("0 0\n1e-12 x\n", "is not a time and a voltage"),
    ("0\n1e-12 0.1\n", "is not a time and a voltage"),
    ("0 0\n",          "1 samples"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    (tmp_path / "edge.txt").write_text(text)
    with pytest.raises(EdgeError, match=message):
        driver_edge.read_wave(tmp_path / "edge.txt")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(EdgeError, match="cannot read"):
        driver_edge.read_wave(tmp_path / "edge.txt")


def test_deck_is_a_fan_out_of_four_chain():
    lines = driver_edge.deck_text("ss").splitlines()
    calls = [line for line in lines if line.startswith("x")]
    assert len(calls) == driver_edge.STAGES * driver_edge.FAN_OUT
    assert sum(" n3 " in f" {line} " and line.split()[2] == "n3" for line in calls) == driver_edge.FAN_OUT
    assert ".temp 125" in lines and "vvdd vdd 0 1.08" in lines


# ---- the committed waveform ----

@pytest.mark.characterisation
def test_configuration_holds_the_kit_chains_edge(capsys):
    assert driver_edge.main(["--check", str(waveform.CONFIG)]) == 0, capsys.readouterr().err
