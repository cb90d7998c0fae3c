# ========================================================================
# test_str_line.py: STR line figures and a second-simulation check
# ========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))

import line_figures  # noqa: E402
from bench_support import within  # noqa: E402

VDD     = 1.2
STEP    = 1e-12
END     = 21e-9
EDGES   = ((1e-9, True), (7e-9, False), (13e-9, True), (15e-9, False), (17e-9, True), (19e-9, False))
LENGTH  = "2"
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# ========================================================================
# synthetic waveforms
# ========================================================================

def pwl(points, times):
    """Piecewise-linear wave through (time, value) points, sampled at times."""
    values, j = [], 0
    for time in times:
        while j + 1 < len(points) and points[j + 1][0] <= time:
            j += 1
        if j + 1 == len(points) or time <= points[j][0]:
            values.append(points[j][1] if time >= points[j][0] else points[0][1])
        else:
            (t0, v0), (t1, v1) = points[j], points[j + 1]
            values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def moves(start, changes):
    """Points of a wave that starts at a level and ramps at each (time, ramp, level)."""
    points, level = [(0.0, start)], start
    for time, ramp, target in sorted(changes):
        points += [(time, level), (time + ramp, target)]
        level = target
    return points


def line_waves(width_b=250e-12, width_c=250e-12, mid_ramp=150e-12, bare_ramp=200e-12,
               far_delay=400e-12, bare_delay=450e-12, extra_b=(), extra_c=(), skip=(), step=STEP):
    """Waves of one line as the bench writes them; A follows each edge with a pulse.

    Pulses start 100 ps after the input edge with 10 ps ramps, so that the
    50 % width equals the given width exactly.
    """
    times = [i * step for i in range(round(END / step) + 1)]

    def level(rising):
        return VDD if rising else 0.0

    b_pulses = [(time + 100e-12, width_b) for time, rising in EDGES if rising and time not in skip]
    c_pulses = [(time + 100e-12, width_c) for time, rising in EDGES if not rising and time not in skip]
    b_changes = [change for begin, width in [*b_pulses, *extra_b]
                 for change in ((begin, 10e-12, 0.0), (begin + width, 10e-12, VDD))]
    c_changes = [change for begin, width in [*c_pulses, *extra_c]
                 for change in ((begin, 10e-12, VDD), (begin + width, 10e-12, 0.0))]
    return {
        "time":                 times,
        "v(in)":                pwl(moves(VDD, [(t, 50e-12, level(not r)) for t, r in EDGES]), times),
        f"v(mid_{LENGTH})":      pwl(moves(0.0, [(t + 50e-12, mid_ramp, level(r)) for t, r in EDGES]), times),
        f"v(bare_mid_{LENGTH})": pwl(moves(0.0, [(t + 50e-12, bare_ramp, level(r)) for t, r in EDGES]), times),
        f"v(far_{LENGTH})":      pwl(moves(0.0, [(t + far_delay, 100e-12, level(r)) for t, r in EDGES]), times),
        f"v(bare_far_{LENGTH})": pwl(moves(0.0, [(t + bare_delay, 100e-12, level(r)) for t, r in EDGES]), times),
        f"v(xstr_{LENGTH}.b)":   pwl(moves(VDD, b_changes), times),
        f"v(xstr_{LENGTH}.c)":   pwl(moves(0.0, c_changes), times),
    }


def printed(lines):
    """{figure: [(value, label)]} of the printed lines."""
    found = {}
    for line in lines:
        name, rest = line.split(" = ", 1)
        value, label = rest.split(" ", 1)
        found.setdefault(name, []).append((float(value), label))
    return found


def figures(**options):
    return printed(line_figures.figures(line_waves(**options), "chw_case", VDD))


def values(found, name, label=""):
    return [value for value, where in found[name] if label in where]


# ========================================================================
# pulse counts
# ========================================================================

def test_one_pulse_per_edge():
    found = figures()
    assert values(found, "pulses_per_edge") == [1, 1]
    assert values(found, "close_pulses_per_edge") == [1, 1, 1, 1]
    assert [label for _, label in found["pulse_width_ps"]][:2] == ["chw_case 2mm rise B", "chw_case 2mm fall C"]
    assert len(found["pulse_width_ps"]) == 6


def test_second_pulse_after_an_edge_counts_two():
    found = figures(extra_b=[(4e-9, 200e-12)])
    assert values(found, "pulses_per_edge", "rise") == [2]
    assert values(found, "pulses_per_edge", "fall") == [1]
    assert not within("str_pulse", 2)
    assert within("str_pulse", 1)


def test_b_and_c_pulses_count_together():
    found = figures(extra_c=[(1.5e-9, 200e-12)])
    assert values(found, "pulses_per_edge", "rise") == [2]


def test_missing_pulse_counts_zero():
    found = figures(skip=(7e-9,))
    assert values(found, "pulses_per_edge", "fall") == [0]
    assert values(found, "trip_v", "fall") == []
    assert not within("str_pulse", 0)


def test_close_edge_with_a_second_pulse():
    found = figures(extra_c=[(16e-9, 100e-12)])
    assert values(found, "close_pulses_per_edge") == [1, 2, 1, 1]
    assert not within("str_rate", 2)


def test_pulse_carried_past_the_next_edge_counts_there_too():
    found = figures(extra_b=[(14.5e-9, 1e-9)])
    assert values(found, "close_pulses_per_edge") == [2, 2, 1, 1]


@pytest.mark.parametrize("skip, extra_c", [((19e-9,), (19.1e-9, 30e-9)), ((7e-9, 15e-9, 19e-9), (7.1e-9, 30e-9))])
def test_unfinished_pulse_fails(skip, extra_c):
    with pytest.raises(line_figures.FigureError, match="has not ended"):
        line_figures.figures(line_waves(skip=skip, extra_c=[extra_c]), "chw_case", VDD)


# ========================================================================
# pulse widths
# ========================================================================

@pytest.mark.parametrize("width_b, width_c", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_unequal_widths_in_both_orders(width_b, width_c):
    found = figures(width_b=width_b, width_c=width_c)
    assert values(found, "pulse_width_ps", "rise B") == [pytest.approx(width_b * 1e12, abs=0.02)]
    assert values(found, "pulse_width_ps", "fall C") == [pytest.approx(width_c * 1e12, abs=0.02)]
    assert values(found, "pulse_width_ps", "rise at 13.03 ns B") == [pytest.approx(width_b * 1e12, abs=0.02)]


@pytest.mark.parametrize("width_b, width_c", [(39e-12, 40e-12), (40e-12, 39e-12), (600e-12, 601e-12)])
def test_width_just_past_the_limit(width_b, width_c):
    widths = values(figures(width_b=width_b, width_c=width_c), "pulse_width_ps")[:2]
    assert widths == [pytest.approx(width_b * 1e12, abs=0.02), pytest.approx(width_c * 1e12, abs=0.02)]
    assert [within("str_width", width) for width in widths] == \
        [within("str_width", width_b * 1e12), within("str_width", width_c * 1e12)]
    assert not all(within("str_width", width) for width in widths)


# ========================================================================
# drive, delay and trip point
# ========================================================================

@pytest.mark.parametrize("mid_ramp, bare_ramp, ratio", [
    (100e-12, 200e-12, 0.5), (200e-12, 100e-12, 2.0), (202e-12, 200e-12, 1.01), (198e-12, 200e-12, 0.99)])
def test_edge_time_ratio(mid_ramp, bare_ramp, ratio):
    found = figures(mid_ramp=mid_ramp, bare_ramp=bare_ramp)
    assert values(found, "edge_time_ratio") == [pytest.approx(ratio, abs=1e-3)] * 2
    assert within("str_drive", values(found, "edge_time_ratio")[0]) == (ratio < 1)


@pytest.mark.parametrize("far_delay, bare_delay", [(400e-12, 500e-12), (500e-12, 400e-12)])
def test_speedup_against_bare_line(far_delay, bare_delay):
    found = figures(far_delay=far_delay, bare_delay=bare_delay)
    delay, bare = far_delay + 50e-12 - 25e-12, bare_delay + 50e-12 - 25e-12
    assert values(found, "line_delay_ps") == [pytest.approx(delay * 1e12, abs=0.02)] * 2
    assert values(found, "speedup_pct") == [pytest.approx(100 * (bare - delay) / bare, abs=0.01)] * 2


def test_trip_point_on_each_edge():
    found = figures(mid_ramp=200e-12)
    # B falls through half 105 ps after the input edge, 55 ps into A's 200 ps ramp
    assert values(found, "trip_v", "rise") == [pytest.approx(VDD * 55 / 200, abs=1e-3)]
    assert values(found, "trip_v", "fall") == [pytest.approx(VDD * (1 - 55 / 200), abs=1e-3)]


# ========================================================================
# missing or garbled input
# ========================================================================

def write_waves(path, waves):
    names = list(waves)
    rows = [" ".join(names)] + [" ".join(f"{waves[name][i]:.10e}" for name in names)
                                for i in range(len(waves["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_main_prints_figures(tmp_path, capsys):
    path = write_waves(tmp_path / "line.txt", line_waves(step=5e-12))
    assert line_figures.main([str(path), "chw_case", "--vdd", str(VDD)]) == 0
    found = printed(capsys.readouterr().out.splitlines())
    assert values(found, "pulses_per_edge") == [1, 1]


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "no waveforms"),
    (lambda text: text.replace("time", "when", 1), "time column"),
    (lambda text: text.replace("v(in)", "v(mid_2)", 1), "distinct"),
    (lambda text: text + "1e-8 2 3\n", "columns"),
    (lambda text: re.sub(r"(?m)^(\S+) \S+", r"\1 garbage", text, count=2), "not a number"),
    (lambda text: re.sub(r"(?m)^(\S+) \S+", r"\1 nan", text, count=2), "finite"),
    (lambda text: text + " ".join(["1e-9"] * 8) + "\n", "backwards"),
])
def test_garbled_waves_fail(tmp_path, capsys, damage, message):
    path = write_waves(tmp_path / "line.txt", line_waves(step=5e-12))
    path.write_text(damage(path.read_text()))
    with pytest.raises(line_figures.FigureError, match=message):
        line_figures.read_waves(path)
    assert line_figures.main([str(path), "chw_case", "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path):
    assert line_figures.main([str(tmp_path / "none.txt"), "chw_case", "--vdd", str(VDD)]) == 1


@pytest.mark.parametrize("name", ["v(xstr_2.c)", "v(bare_far_2)", "v(in)"])
def test_missing_column_fails(name):
    waves = line_waves(step=5e-12)
    del waves[name]
    with pytest.raises(line_figures.FigureError, match=re.escape(name)):
        line_figures.figures(waves, "chw_case", VDD)


def test_input_without_close_edges_fails():
    waves = line_waves(step=5e-12)
    waves["v(in)"] = [VDD if time < 1e-9 or time > 7e-9 else 0.0 for time in waves["time"]]
    with pytest.raises(line_figures.FigureError, match="close edges"):
        line_figures.figures(waves, "chw_case", VDD)


def test_edge_that_never_arrives_fails():
    waves = line_waves(step=5e-12)
    waves["v(bare_mid_2)"] = [0.5 * VDD] * len(waves["time"])
    with pytest.raises(line_figures.FigureError, match="never reaches"):
        line_figures.figures(waves, "chw_case", VDD)


# ========================================================================
# second simulation: the bench at 5 ps against .meas at 1 ps
# ========================================================================

MEAS_DECK = """\
* STR trip point and B pulse width on 2 mm at a 1 ps step
.include $ROOT/benches/lib/metal3_ladder.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
VIN in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
xdrive_2   near_2 in VDD VSS sg13g2_inv_4
xwire_2a   near_2 mid_2 m3_1mm
xwire_2b   mid_2 far_2 m3_1mm
xreceive_2 out_2 far_2 VDD VSS sg13g2_inv_1
xstr_2     mid_2 VDD VSS chw_str_1
.tran 1p 2.5n
.meas tran width_b TRIG v(xstr_2.b) VAL='vdd/2' FALL=1 TARG v(xstr_2.b) VAL='vdd/2' RISE=1
.meas tran trip_v  FIND v(mid_2) WHEN v(xstr_2.b)='vdd/2' FALL=1
"""


def header(folder):
    """Models, cells and supply as signoff supplies them at tt."""
    # the bench names both cells, and ngspice wants both defined even on the branch not taken
    cells = [(ROOT / "cells" / f"{cell}.cdl").read_text() for cell in ("chw_str_1", "chw_str_2")]
    (folder / "cells.spice").write_text(re.sub(r"(?m)^M", "XM", "\n".join(cells)))
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{PDK}/libs.tech/ngspice/osdi/psp103.osdi'\n")
    return "\n".join([
        f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include cells.spice",
        ".temp 25", f".param vdd={VDD}", ""])


def simulate(folder, name, title, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{header(folder)}{body.replace('$ROOT', str(ROOT))}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?im)^\s*error|timestep too small", done.stdout), done.stdout[-2000:]
    return done.stdout


def measured(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    assert match, f"no {name} in the 1 ps run"
    return float(match[1])


@pytest.mark.characterisation
def test_bench_against_one_picosecond_meas(tmp_path):
    title, body = (ROOT / "benches" / "str" / "line.sp").read_text().split("\n", 1)
    simulate(tmp_path, "line", title, body)
    bench = printed(line_figures.figures(line_figures.read_waves(tmp_path / "line.txt"), "chw_str_1", VDD))

    text = MEAS_DECK.split("\n", 1)
    fine = simulate(tmp_path, "meas", text[0], text[1])
    width = values(bench, "pulse_width_ps", "chw_str_1 2mm rise B")
    trip  = values(bench, "trip_v", "chw_str_1 2mm rise")
    assert width == [pytest.approx(measured(fine, "width_b") * 1e12, abs=2.0)]
    assert trip == [pytest.approx(measured(fine, "trip_v"), abs=0.02)]
