# ========================================================================
# test_str_noise.py: STR noise, DC-hold and upset figures
# ========================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))

import noise_figures as nf   # noqa: E402

VDD = 1.2
NS  = 1e-9


def write_blocks(path, blocks):
    """A wrdata file of one block per dict of columns."""
    lines = []
    for block in blocks:
        names = list(block)
        lines.append(" ".join(names))
        for row in zip(*block.values()):
            lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def figures(lines):
    """{name: [(value, rest)]} of the printed 'name = value rest' lines."""
    found = {}
    for line in lines:
        match = re.match(r"(\w+) = (\S+)(.*)", line)
        if match:
            found.setdefault(match[1], []).append((float(match[2]), match[3]))
    return found


# ========================================================================
# pulse noise
# ========================================================================

def noise_block(a_late, d_late, held_low=True, sign=1):
    """Injection from 1 ns; A and D reach their late values by 3.5 ns."""
    times = [0, 0.9 * NS, 1.0 * NS, 1.2 * NS, 2.0 * NS, 3.5 * NS, 4.5 * NS]
    a_held, d_held = (0.0, VDD) if held_low else (VDD, 0.0)
    swing = 0.6 * sign
    return {"time": times,
            "v(in)": [VDD if held_low else 0.0] * 7,
            "v(shape)": [0, 0, sign, 0, 0, 0, 0],
            "v(a)": [a_held, a_held, a_held + swing, a_held, a_held, a_late, a_late],
            "v(xdut.d)": [d_held, d_held, d_held, d_held, d_held, d_late, d_late]}


def test_noise_at_the_limit_and_just_over(tmp_path):
    at_limit = nf.noise(nf.read_blocks(write_blocks(tmp_path / "a.dat", [noise_block(0.12, 1.08)])), "chw_str_1", VDD)
    over = nf.noise(nf.read_blocks(write_blocks(tmp_path / "b.dat", [noise_block(0.12012, 1.07988)])), "chw_str_1", VDD)
    assert figures(at_limit)["str_noise_hold"][0][0] == pytest.approx(10)
    assert figures(at_limit)["str_noise_d"][0][0] == pytest.approx(10)
    assert figures(at_limit)["str_noise_hold"][0][0] <= 10
    assert figures(over)["str_noise_hold"][0][0] > 10
    assert figures(over)["str_noise_d"][0][0] > 10


def test_noise_held_high_measures_against_high_a_and_low_d(tmp_path):
    block = noise_block(VDD - 0.06, 0.03, held_low=False, sign=-1)
    lines = nf.noise(nf.read_blocks(write_blocks(tmp_path / "n.dat", [block])), "chw_str_2", VDD)
    found = figures(lines)
    assert found["str_noise_hold"][0][0] == pytest.approx(5)
    assert found["str_noise_d"][0][0] == pytest.approx(2.5)
    assert "A held high, -1 mA" in found["str_noise_hold"][0][1]


def test_noise_reads_3_ns_after_the_onset(tmp_path):
    # A ramps from 0 at 3.5 ns to 0.3 V at 4.5 ns; onset at 0.95 ns puts the reading at 3.95 ns
    block = noise_block(0.0, VDD)
    block["v(a)"][-1] = 0.3
    block["v(shape)"][2] = 1.0
    block["time"][2] = 1.0 * NS
    lines = nf.noise(nf.read_blocks(write_blocks(tmp_path / "n.dat", [block])), "chw_str_1", VDD)
    assert figures(lines)["str_noise_hold"][0][0] == pytest.approx(100 * 0.135 / VDD)


def test_noise_fails_without_injection_or_time(tmp_path):
    block = noise_block(0.0, VDD)
    block["v(shape)"] = [0] * 7
    with pytest.raises(nf.FigureError, match="no injection"):
        nf.noise(nf.read_blocks(write_blocks(tmp_path / "a.dat", [block])), "chw_str_1", VDD)
    short = {name: values[:5] for name, values in noise_block(0.0, VDD).items()}
    with pytest.raises(nf.FigureError, match="outside the run"):
        nf.noise(nf.read_blocks(write_blocks(tmp_path / "b.dat", [short])), "chw_str_1", VDD)


def test_noise_fails_on_a_driver_input_off_both_rails(tmp_path):
    block = noise_block(0.0, VDD)
    block["v(in)"] = [1.08] * 7
    with pytest.raises(nf.FigureError, match="neither 0 nor vdd"):
        nf.noise(nf.read_blocks(write_blocks(tmp_path / "a.dat", [block])), "chw_str_1", VDD)


# ========================================================================
# upset
# ========================================================================

def upset_block(d_late, held_low=True, d_forced=0.0):
    """D clamped from 0.5 to 2.5 ns; D reaches d_late by 5 ns."""
    times = [0, 0.5 * NS, 0.52 * NS, 2.5 * NS, 2.52 * NS, 3.0 * NS, 5.0 * NS, 6.0 * NS]
    d_held = VDD if held_low else 0.0
    return {"time": times,
            "v(in)": [VDD if held_low else 0.0] * 8,
            "v(force)": [0, 0, 1, 1, 0, 0, 0, 0],
            "v(a)": [0.0 if held_low else VDD] * 8,
            "v(xdut.d)": [d_held, d_held, d_forced, d_forced, d_forced, d_late, d_late, d_late]}


def test_upset_at_the_limit_and_just_over(tmp_path):
    at_limit = nf.upset(nf.read_blocks(write_blocks(tmp_path / "a.dat", [upset_block(1.08)])), "chw_str_1", VDD)
    over = nf.upset(nf.read_blocks(write_blocks(tmp_path / "b.dat", [upset_block(1.0798)])), "chw_str_1", VDD)
    assert figures(at_limit)["str_upset"][0][0] == pytest.approx(10)
    assert figures(at_limit)["str_upset"][0][0] <= 10
    assert figures(over)["str_upset"][0][0] > 10


def test_upset_held_high(tmp_path):
    block = upset_block(0.06, held_low=False, d_forced=VDD)
    lines = nf.upset(nf.read_blocks(write_blocks(tmp_path / "a.dat", [block])), "chw_str_2", VDD)
    assert figures(lines)["str_upset"][0][0] == pytest.approx(5)


def test_upset_fails_when_d_was_not_forced_or_released(tmp_path):
    with pytest.raises(nf.FigureError, match="not forced"):
        nf.upset(nf.read_blocks(write_blocks(tmp_path / "a.dat", [upset_block(VDD, d_forced=0.5)])), "chw_str_1", VDD)
    block = upset_block(VDD)
    block["v(force)"] = [0, 0, 1, 1, 1, 1, 1, 1]
    with pytest.raises(nf.FigureError, match="never released"):
        nf.upset(nf.read_blocks(write_blocks(tmp_path / "b.dat", [block])), "chw_str_1", VDD)


# ========================================================================
# DC hold
# ========================================================================

def dc_step(level, settled_a, edges=0, held_low=True, swing=0.0, hold=10 * NS):
    """One DC step: injection from 0.1 ns, full from 0.2 ns for hold."""
    end = 0.2 * NS + hold
    times = [0, 0.1 * NS, 0.2 * NS, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS, 6 * NS, 7 * NS, 8 * NS,
             end - 1.5 * NS, end - 1 * NS, end - 0.5 * NS, end]
    times = sorted(set(t for t in times if t <= end))
    gate = [0.0 if t <= 0.1 * NS else min(1.0, (t - 0.1 * NS) / (0.1 * NS)) for t in times]
    a_held, d_held = (0.0, VDD) if held_low else (VDD, 0.0)
    a = [a_held + (settled_a - a_held) * g for g in gate]
    a[-2] += swing
    d = [d_held] * len(times)
    for k in range(edges):
        d[3 + k] = VDD - d_held if k % 2 == 0 else d_held
    if edges % 2:
        d[3 + edges:] = [VDD - d_held] * (len(times) - 3 - edges)
    sign = 1 if held_low else -1
    return {"time": times, "v(in)": [VDD if held_low else 0.0] * len(times), "v(gate)": gate,
            "v(shape)": [sign * level * g for g in gate], "v(a)": a, "v(xdut.d)": d}


def run_dc(tmp_path, steps, name="dc.dat"):
    return nf.dc_hold(nf.read_blocks(write_blocks(tmp_path / name, steps)), "chw_str_1", VDD)


def ramp(count, move=0.015, edges=None):
    """count + 1 steps from 0 to 1 mA, A moving by move per step."""
    edges = edges or {}
    return [dc_step(k / count, move * k, edges.get(k, 0)) for k in range(count + 1)]


def test_dc_hold_one_and_two_edges(tmp_path):
    one = figures(run_dc(tmp_path, ramp(4, edges={3: 1}), "one.dat"))
    two = figures(run_dc(tmp_path, ramp(4, edges={3: 2}), "two.dat"))
    assert one["str_dc_hold"][0][0] == 1
    assert two["str_dc_hold"][0][0] == 2
    assert "+0.75 mA" in two["str_dc_hold"][0][1]


def test_dc_hold_worst_count_in_both_orders(tmp_path):
    first = figures(run_dc(tmp_path, ramp(4, edges={1: 5, 3: 2}), "a.dat"))
    last = figures(run_dc(tmp_path, ramp(4, edges={1: 2, 3: 5}), "b.dat"))
    assert first["str_dc_hold"][0][0] == last["str_dc_hold"][0][0] == 5
    assert "+0.25 mA" in first["str_dc_hold"][0][1]
    assert "+0.75 mA" in last["str_dc_hold"][0][1]


def test_dc_step_of_20_mv_passes_and_21_mv_fails(tmp_path):
    lines = run_dc(tmp_path, ramp(3, move=0.020), "a.dat")
    assert figures(lines)["str_dc_step_mv"][0][0] == pytest.approx(20)
    with pytest.raises(nf.FigureError, match="21 mV") as caught:
        run_dc(tmp_path, ramp(3, move=0.021), "b.dat")
    assert figures(caught.value.lines)["str_dc_step_mv"][0][0] == pytest.approx(21)


def test_dc_step_largest_move_in_both_orders(tmp_path):
    early = [dc_step(0, 0.0), dc_step(0.5, 0.019), dc_step(1, 0.024)]
    late = [dc_step(0, 0.0), dc_step(0.5, 0.005), dc_step(1, 0.024)]
    assert figures(run_dc(tmp_path, early, "a.dat"))["str_dc_step_mv"][0][0] == pytest.approx(19)
    assert figures(run_dc(tmp_path, late, "b.dat"))["str_dc_step_mv"][0][0] == pytest.approx(19)


def test_dc_oscillating_step_is_left_out_of_the_step_rule(tmp_path):
    steps = ramp(4)
    steps[2] = dc_step(0.5, 0.4, edges=6, swing=0.3)
    found = figures(run_dc(tmp_path, steps))
    assert found["str_dc_hold"][0][0] == 6
    assert found["str_dc_step_mv"][0][0] == pytest.approx(15)


def test_dc_drifting_step_is_counted(tmp_path):
    steps = ramp(4)
    steps[2] = dc_step(0.5, 0.03, edges=1, swing=0.05)
    found = figures(run_dc(tmp_path, steps))
    assert found["str_dc_unsettled"][0][0] == 1
    assert found["str_dc_hold"][0][0] == 1


def test_dc_held_high_with_negative_injection(tmp_path):
    steps = [dc_step(k / 4, VDD - 0.015 * k, held_low=False) for k in range(5)]
    found = figures(run_dc(tmp_path, steps))
    assert found["str_dc_hold"][0][0] == 0
    assert "A held high" in found["str_dc_hold"][0][1]


@pytest.mark.parametrize("steps, message", [
    (lambda: ramp(4)[:1], "too few"),
    (lambda: ramp(4)[:4], "not 0 to 1 mA"),
    (lambda: ramp(4)[1:], "not 0 to 1 mA"),
    (lambda: [dc_step(0, 0), dc_step(0.5, 0.01), dc_step(0.25, 0.02), dc_step(1, 0.03)], "do not rise"),
    (lambda: [dc_step(0, 0), dc_step(0.5, 0.01, hold=9.5 * NS), dc_step(1, 0.02)], "not held"),
])
def test_dc_hold_fails_on_a_bad_staircase(tmp_path, steps, message):
    with pytest.raises(nf.FigureError, match=message):
        run_dc(tmp_path, steps())


def test_dc_hold_fails_when_a_step_does_not_start_held(tmp_path):
    steps = ramp(2)
    steps[1]["v(xdut.d)"][0] = 0.5
    with pytest.raises(nf.FigureError, match="settled held state"):
        run_dc(tmp_path, steps)


def test_edges_need_the_whole_band():
    assert nf.count_edges([VDD, 0.45 * VDD, VDD], VDD) == 0
    assert nf.count_edges([VDD, 0.3 * VDD, VDD], VDD) == 2
    assert nf.count_edges([0.0, 0.55 * VDD, 0.0, 0.7 * VDD], VDD) == 1


# ========================================================================
# waveform files and command line
# ========================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(nf.FigureError, match="cannot read"):
        nf.read_blocks(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("", "no waveforms"),
    ("1 2 3\n", "before the column names"),
    ("time v(a)\n0 1\n1e-9 x\n", "not a number"),
    ("time v(a)\n0 1\n1e-9 2 3\n", "columns"),
    ("time v(a)\n0 nan\n1e-9 1\n", "not finite"),
    ("time v(a)\n0 1\n", "fewer than two rows"),
    ("time v(a)\n1e-9 1\n0 1\n", "backwards"),
    ("time v(a) v(a)\n0 1 1\n1e-9 1 1\n", "repeated"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(nf.FigureError, match=message):
        nf.read_blocks(path)


def test_missing_column_fails(tmp_path):
    block = noise_block(0.0, VDD)
    del block["v(xdut.d)"]
    with pytest.raises(nf.FigureError, match="no column"):
        nf.noise(nf.read_blocks(write_blocks(tmp_path / "a.dat", [block])), "chw_str_1", VDD)


def test_command_line(tmp_path, capsys):
    path = write_blocks(tmp_path / "n.dat", [noise_block(0.06, VDD)])
    assert nf.main(["noise", str(path), "chw_str_1", "--vdd", "1.2"]) == 0
    assert re.search(r"^str_noise_hold = 5 \(chw_str_1, A held low, \+1 mA\)$", capsys.readouterr().out, re.M)
    assert nf.main(["noise", str(tmp_path / "absent.dat"), "chw_str_1", "--vdd", "1.2"]) == 1
    assert nf.main(["dc-hold", str(write_blocks(tmp_path / "d.dat", ramp(3, move=0.021))), "chw_str_1", "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "str_dc_step_mv = 21" in captured.out
    assert "over the 20 mV allowed" in captured.err
