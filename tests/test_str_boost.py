# ========================================================================
# test_str_boost.py: STR driver currents and a second simulation
# ========================================================================

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "str"))

import boost        # noqa: E402
import find_device  # noqa: E402
from bench_support import FAILED_RUNS, command_environment, row, within  # noqa: E402

VDD       = 1.2
STEP      = 5e-12
END       = 18e-9
LEAKAGE   = 1e-11
PDK       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted" / "chw_str_1.spice"

# input edges at 1, 7 and 13 ns, with A at the cell crossing half 200 ps after each
FALL_AT   = 7.2e-9
RISE_2_AT = 13.2e-9

# drivers of an extracted STR, fingers apart and drains swapped, with decoys
NETLIST = """\
* chw_case, extracted
.subckt chw_case A VDD VSS
X0 b A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 A b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD b A VDD sg13_lv_pmos ad=0.19p pd=1.5u as=0.21p ps=1.5u w=1.12u l=0.13u
X3 VSS c A VSS sg13_lv_nmos w=0.56u l=0.13u
X4 A c VSS VSS sg13_lv_nmos w=0.56u
+ l=0.13u
X5 p4 A c VDD sg13_lv_pmos w=1.12u l=0.13u
X6 n1 A b VSS sg13_lv_nmos w=0.75u l=0.13u
X7 c A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 A b 0.7f
.ends chw_case
"""


def found(text=NETLIST):
    return find_device.instances(text, "chw_case")


def names(device):
    return sorted(instance.name for instance in device.instances)


# ========================================================================
# finder by drain and source
# ========================================================================

def test_drivers_by_drain_and_source():
    devices = boost.driver_devices(NETLIST, "chw_case")
    assert names(devices["P3"]) == ["X1", "X2"]
    assert names(devices["N6"]) == ["X3", "X4"]
    assert devices["P3"].w == pytest.approx(2.24e-6)
    assert devices["N6"].fingers == 2


def test_cut_fingers_on_gates_of_their_own_are_summed():
    text = NETLIST.replace("X1 A b VDD", "X1 A a_412_88# VDD").replace("X2 VDD b A", "X2 VDD w_cut__3 A")
    p3 = boost.driver_devices(text, "chw_case")["P3"]
    assert names(p3) == ["X1", "X2"]
    assert sorted(instance.gate for instance in p3.instances) == ["a_412_88#", "w_cut"]
    assert p3.w == pytest.approx(2.24e-6)


def test_pmos_from_a_to_another_net_is_not_taken():
    text = NETLIST.replace("X2 VDD b A", "X2 p3x b A")
    assert names(find_device.find_by_terminals(found(text), "P3", "pmos", "A", "VDD")) == ["X1"]


def test_p1_and_n4_are_not_drivers():
    p3 = find_device.find_by_terminals(found(), "P3", "pmos", "A", "VDD")
    n6 = find_device.find_by_terminals(found(), "N6", "nmos", "A", "VSS")
    assert "X0" not in names(p3)
    assert "X7" not in names(n6)


@pytest.mark.parametrize("line", [
    "X9 A b VDD VDD sg13_lv_pmos w=1u l=0.5u",        # another length
    "X9 A b VDD VDD sg13_hv_pmos w=1u l=0.45u",       # another model
])
def test_second_device_that_cannot_be_told_apart_fails(line):
    text = NETLIST.replace(".ends", line + "\n.ends")
    with pytest.raises(find_device.FindError, match="cannot be told apart"):
        find_device.find_by_terminals(found(text), "P3", "pmos", "A", "VDD")


def test_missing_driver_fails():
    text = NETLIST.replace("X3 VSS c A", "X3 VSS c n6x").replace("X4 A c VSS", "X4 n6x c VSS")
    with pytest.raises(find_device.FindError, match="N6: no nmos from vss to a"):
        boost.driver_devices(text, "chw_case")


def test_gated_finder_is_unchanged():
    with pytest.raises(find_device.FindError, match="P3: no pmos"):
        find_device.find(found(), "P3", "pmos", "A", "VDD", ("D",))


# ========================================================================
# synthetic waveforms
# ========================================================================

def pwl(points, times):
    """Piecewise-linear wave through (time, value) points, held past its ends."""
    values, j = [], 0
    for time in times:
        while j + 1 < len(points) and points[j + 1][0] <= time:
            j += 1
        if time <= points[0][0] or j + 1 == len(points):
            values.append(points[0][1] if time <= points[0][0] else points[-1][1])
        else:
            (t0, v0), (t1, v1) = points[j], points[j + 1]
            values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def pulse(at, peak, width=400e-12):
    """Points of a triangular current pulse from at."""
    return [(at, LEAKAGE), (at + width / 2, peak), (at + width, LEAKAGE)]


def current(*parts):
    """Points of a current at leakage with the given point groups in time order."""
    return [(0.0, LEAKAGE)] + sorted(point for part in parts for point in part) + [(END, LEAKAGE)]


def boost_waves(p3=(), n6=(), end=END, split=0.5):
    """Waves of one cell as the bench writes them, P3 on two fingers."""
    times = [i * STEP for i in range(round(end / STEP) + 1)]
    drive = [(0, VDD), (1e-9, VDD), (1.05e-9, 0), (7e-9, 0), (7.05e-9, VDD), (13e-9, VDD), (13.05e-9, 0)]
    line  = [(0, 0), (1.1e-9, 0), (1.3e-9, VDD), (7.1e-9, VDD), (7.3e-9, 0), (13.1e-9, 0), (13.3e-9, VDD)]
    p3_current = pwl(current(*p3), times)
    return {
        "time":   times,
        "v(in)":  pwl(drive, times),
        "v(vdd)": [VDD] * len(times),
        "v(mid_1)": pwl(line, times),
        "p3a":    [value * split for value in p3_current],
        "p3b":    [value * (1 - split) for value in p3_current],
        "n6":     pwl(current(*n6), times),
    }


PROBES = {("chw_case", "P3"): ("v(mid_1)", ["p3a", "p3b"]),
          ("chw_case", "N6"): ("v(mid_1)", ["n6"])}

CLEAN = dict(p3=[pulse(1.5e-9, 150e-6), pulse(13.5e-9, 150e-6)], n6=[pulse(7.5e-9, 120e-6)])


def printed(lines):
    """{(figure, driver): value} of the printed lines."""
    found = {}
    for line in lines:
        name, rest = line.split(" = ", 1)
        value, cell, label, edge = rest.split()
        assert cell == "chw_case" and edge == {"P3": "rise", "N6": "fall"}[label]
        found[(name, label)] = float(value)
    return found


def figures(**options):
    return printed(boost.figure_lines(boost_waves(**{**CLEAN, **options}), PROBES))


# ========================================================================
# peak and settled current
# ========================================================================

def test_clean_pulses():
    values = figures()
    assert values[("boost_peak_ua", "P3")] == pytest.approx(150, rel=1e-6)
    assert values[("boost_peak_ua", "N6")] == pytest.approx(120, rel=1e-6)
    assert values[("boost_settled_ua", "P3")] == pytest.approx(LEAKAGE * 1e6)
    assert values[("boost_settled_ua", "N6")] == pytest.approx(LEAKAGE * 1e6)


@pytest.mark.parametrize("first, second", [(50e-6, 120e-6), (120e-6, 50e-6)])
def test_peak_is_the_greatest_in_either_order(first, second):
    values = figures(p3=[pulse(1.5e-9, first), pulse(3e-9, second)])
    assert values[("boost_peak_ua", "P3")] == pytest.approx(120, rel=1e-6)


def test_peak_reads_only_its_own_window():
    # the later rising edge carries a greater pulse, and N6 conducts before its edge
    values = figures(p3=[pulse(1.5e-9, 40e-6), pulse(13.5e-9, 300e-6)],
                     n6=[pulse(3e-9, 500e-6), pulse(7.5e-9, 60e-6)])
    assert values[("boost_peak_ua", "P3")] == pytest.approx(40, rel=1e-6)
    assert values[("boost_peak_ua", "N6")] == pytest.approx(60, rel=1e-6)


def test_peak_reads_either_sign():
    assert boost.peak_current([0, 1, 2, 3], [0, -5e-6, 2e-6, 0], 0, 3) == pytest.approx(5e-6)


@pytest.mark.parametrize("points", [
    [(9e-9, 5e-6), (FALL_AT + 3e-9, 0.4e-6), (11.5e-9, 0.0)],     # falling through the instant
    [(9e-9, 0.0), (FALL_AT + 3e-9, 0.4e-6), (12e-9, 5e-6)],       # rising through it
])
def test_settled_is_read_at_its_instant(points):
    values = figures(p3=[pulse(1.5e-9, 150e-6), points])
    assert values[("boost_settled_ua", "P3")] == pytest.approx(0.4, rel=1e-6)


def test_settled_is_interpolated_between_samples():
    times = [0.0, 1e-9, 2e-9]
    assert boost.settled_current(times, [0.0, 2e-6, 4e-6], 1.5e-9, 2e-9) == pytest.approx(3e-6)


def test_fingers_add():
    values = figures(split=0.3)
    assert values[("boost_peak_ua", "P3")] == pytest.approx(150, rel=1e-6)


def test_driver_stuck_off_reads_its_leakage():
    values = figures(p3=[], n6=[])
    assert values[("boost_peak_ua", "P3")] == pytest.approx(LEAKAGE * 1e6)
    assert not within("str_boost", values[("boost_peak_ua", "P3")])


def test_pulse_on_the_wrong_edge_fails_both_rows():
    # P3 fires after A falls: no pulse after the rise, and still on when settled is read
    values = figures(p3=[[(FALL_AT + 0.3e-9, LEAKAGE), (FALL_AT + 0.5e-9, 80e-6), (FALL_AT + 4e-9, 80e-6),
                          (FALL_AT + 4.5e-9, LEAKAGE)]])
    assert not within("str_boost", values[("boost_peak_ua", "P3")])
    assert not within("str_boost_settled", values[("boost_settled_ua", "P3")])


# ========================================================================
# limits, judged by the printed figures
# ========================================================================

@pytest.mark.parametrize("peak, text, passes", [(9.9e-6, "9.9", False), (10e-6, "10", True), (10.1e-6, "10.1", True)])
def test_peak_just_past_the_floor(peak, text, passes):
    lines = boost.figure_lines(boost_waves(p3=[pulse(1.5e-9, peak)], n6=CLEAN["n6"]), PROBES)
    assert "boost_peak_ua = " + text + " chw_case P3 rise" in lines
    assert within("str_boost", float(text)) == passes


@pytest.mark.parametrize("settled, text, passes", [(1.01e-6, "1.01", False), (1e-6, "1", True),
                                                   (0.99e-6, "0.99", True)])
def test_settled_just_past_the_ceiling(settled, text, passes):
    held  = [(FALL_AT + 2e-9, settled), (FALL_AT + 4e-9, settled)]
    lines = boost.figure_lines(boost_waves(p3=[pulse(1.5e-9, 150e-6), held], n6=CLEAN["n6"]), PROBES)
    assert "boost_settled_ua = " + text + " chw_case P3 rise" in lines
    assert within("str_boost_settled", float(text)) == passes


def test_rows_and_bench():
    with open(ROOT / "signoff" / "central.toml", "rb") as stream:
        benches = {entry["name"]: entry for entry in tomllib.load(stream)["bench"]}
    assert row("str_boost")["figure"] == "str_boost.boost_peak_ua"
    assert row("str_boost_settled")["figure"] == "str_boost.boost_settled_ua"
    assert set(benches["str_boost"]["as_printed"]) == {"boost_peak_ua", "boost_settled_ua"}


# ========================================================================
# windows the run must cover
# ========================================================================

def test_run_ending_before_the_settled_instant_fails():
    with pytest.raises(boost.BoostError, match="past the end of the run"):
        boost.figure_lines(boost_waves(**CLEAN, end=16e-9), PROBES)


def test_settled_instant_after_the_next_edge_fails():
    with pytest.raises(boost.BoostError, match="not before the next edge"):
        boost.settled_current([0.0, 10e-9, 20e-9], [0.0, 0.0, 0.0], 13.2e-9, 13.025e-9)


def test_window_outside_the_run_fails():
    with pytest.raises(boost.BoostError, match="not inside the run"):
        boost.peak_current([0.0, 1e-9], [0.0, 0.0], 0.5e-9, 2e-9)


def test_input_without_a_following_edge_fails():
    waves = boost_waves(**CLEAN, end=12e-9)
    with pytest.raises(boost.BoostError, match="no falling edge of A followed"):
        boost.figure_lines(waves, PROBES)


def test_edge_that_never_reaches_the_cell_fails():
    waves = boost_waves(**CLEAN)
    waves["v(mid_1)"] = [0.0] * len(waves["time"])
    with pytest.raises(boost.FigureError, match="never arrives"):
        boost.figure_lines(waves, PROBES)


@pytest.mark.parametrize("name", ["p3b", "n6", "v(vdd)", "v(in)", "v(mid_1)"])
def test_missing_vector_fails(name):
    waves = boost_waves(**CLEAN)
    del waves[name]
    with pytest.raises(boost.BoostError, match=re.escape(f"waveforms have no {name}")):
        boost.figure_lines(waves, PROBES)


# ========================================================================
# deck
# ========================================================================

def test_deck_probes_every_finger_and_covers_both_settled_instants():
    cells = {"chw_case": boost.driver_devices(NETLIST, "chw_case")}
    deck, probes = boost.deck_text("header.spice", "cells.spice", cells)
    assert probes[("chw_case", "P3")] == ("v(mid_1)", ["@n.xstr_1.x1.nsg13_lv_pmos[ids]",
                                                       "@n.xstr_1.x2.nsg13_lv_pmos[ids]"])
    assert probes[("chw_case", "N6")][1] == ["@n.xstr_1.x3.nsg13_lv_nmos[ids]", "@n.xstr_1.x4.nsg13_lv_nmos[ids]"]
    assert "xstr_1 mid_1 VDD VSS chw_case" in deck
    assert "xwire_1a near_1 mid_1 m3_1mm" in deck
    assert ".tran 5p 18n" in deck
    assert RISE_2_AT + boost.SETTLE < boost.STOP


# ========================================================================
# command exit status
# ========================================================================

def write_waves(path, waves):
    columns = list(waves)
    rows = [" ".join(columns)] + [" ".join(f"{waves[name][i]:.12g}" for name in columns)
                                  for i in range(len(waves["time"]))]
    path.write_text("\n".join(rows) + "\n")


def bench_waves(drop=None):
    """Clean synthetic waves under the names the deck of NETLIST saves."""
    waves = boost_waves(**CLEAN)
    named = {"time": waves["time"], "v(in)": waves["v(in)"], "v(vdd)": waves["v(vdd)"],
             "v(mid_1)": waves["v(mid_1)"],
             "@n.xstr_1.x1.nsg13_lv_pmos[ids]": waves["p3a"], "@n.xstr_1.x2.nsg13_lv_pmos[ids]": waves["p3b"],
             "@n.xstr_1.x3.nsg13_lv_nmos[ids]": waves["n6"],
             "@n.xstr_1.x4.nsg13_lv_nmos[ids]": [0.0] * len(waves["n6"])}
    named.pop(drop, None)
    return named


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", bench_waves())
    command_environment(tmp_path, monkeypatch, NETLIST, f"cp '{tmp_path / 'waves.txt'}' boost.txt\n")
    assert boost.main(["chw_case"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["boost_peak_ua = 150 chw_case P3 rise", "boost_settled_ua = 1e-05 chw_case P3 rise",
                   "boost_peak_ua = 120 chw_case N6 fall", "boost_settled_ua = 1e-05 chw_case N6 fall"]
    assert "X1 (gate b) X2 (gate b)" in (tmp_path / "devices.txt").read_text()


def test_command_fails_on_missing_vector(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", bench_waves(drop="@n.xstr_1.x2.nsg13_lv_pmos[ids]"))
    command_environment(tmp_path, monkeypatch, NETLIST, f"cp '{tmp_path / 'waves.txt'}' boost.txt\n")
    assert boost.main(["chw_case"]) == 1
    assert "waveforms have no @n.xstr_1.x2" in capsys.readouterr().err


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("X1 A b VDD", "X1 n3 b VDD").replace("X2 VDD b A", "X2 VDD b n3"), "P3: no pmos"),
    (NETLIST.replace("chw_case A VDD VSS", "other A VDD VSS"), "no subcircuit chw_case"),
    (NETLIST.replace("w=0.6u l=0.13u", "w=0.6u"), "no l"),
])
def test_command_fails_on_netlist(tmp_path, monkeypatch, capsys, netlist, message):
    command_environment(tmp_path, monkeypatch, netlist, "exit 0\n")
    assert boost.main(["chw_case"]) == 1
    assert message in capsys.readouterr().err


def test_command_fails_on_unreadable_netlist(tmp_path, monkeypatch, capsys):
    command_environment(tmp_path, monkeypatch, NETLIST, "exit 0\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert boost.main(["chw_case"]) == 1
    assert "cannot read netlist" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_command_fails_without_environment(tmp_path, monkeypatch, capsys, name):
    command_environment(tmp_path, monkeypatch, NETLIST, "exit 0\n")
    monkeypatch.delenv(name)
    assert boost.main(["chw_case"]) == 1
    assert f"{name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("ngspice", FAILED_RUNS)
def test_command_fails_on_failed_simulation(tmp_path, monkeypatch, capsys, ngspice):
    command_environment(tmp_path, monkeypatch, NETLIST, ngspice)
    assert boost.main(["chw_case"]) == 1
    assert "boost:" in capsys.readouterr().err


# ========================================================================
# second simulation: the bench against ngspice's own maximum at 1.25 ps
# ========================================================================

FINE_DECK = """\
* STR driver peaks on 2 mm at a 1.25 ps step
.include "{header}"
.include "{netlist}"
.include "{ladder}"
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VIN in 0 PWL(0 {{vdd}} 1n {{vdd}} 1.05n 0 7n 0 7.05n {{vdd}})
xdrive   near in VDD VSS sg13g2_inv_4
xwire_a  near mid m3_1mm
xwire_b  mid far m3_1mm
xreceive out far VDD VSS sg13g2_inv_1
xstr     mid VDD VSS chw_str_1
.tran 1.25p 13n
.control
save {vectors}
run
let p3 = {p3}
let n6 = {n6}
meas tran p3_rise max p3 from=1n to=7n
meas tran p3_fall max p3 from=7n to=13n
meas tran n6_fall max n6 from=7n to=13n
.endc
.end
"""

# fingers found by a plain pattern, not by the bench's finder
FINGER = re.compile(r"(?m)^(X\w+) (\S+) \S+ (\S+) \S+ sg13_lv_([np])mos\b")


def finger_vectors(text, rail, polarity):
    return [f"@n.xstr.{name.lower()}.nsg13_lv_{kind}mos[ids]" for name, drain, source, kind in FINGER.findall(text)
            if kind == polarity and {drain, source} == {"A", rail}]


def kit_header(folder):
    """Models and supply as signoff supplies them at tt."""
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{PDK}/libs.tech/ngspice/osdi/psp103.osdi'\n")
    header = folder / "kit.spice"
    header.write_text("\n".join([
        f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".temp 25", f".param vdd={VDD}", ""]))
    return header


def fine_peaks(folder, header):
    text = EXTRACTED.read_text()
    p3, n6 = finger_vectors(text, "VDD", "p"), finger_vectors(text, "VSS", "n")
    assert p3 and n6, "no P3 or N6 fingers in the extracted netlist"
    deck   = folder / "fine.sp"
    ladder = ROOT / "benches" / "lib" / "metal3_ladder.sp"
    deck.write_text(FINE_DECK.format(header=header, netlist=EXTRACTED, ladder=ladder,
                                     vectors=" ".join(p3 + n6), p3=" + ".join(p3), n6=" + ".join(n6)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    peaks = {}
    for name in ("p3_rise", "p3_fall", "n6_fall"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        assert match, f"no {name} in the 1.25 ps run:\n{done.stdout[-2000:]}"
        peaks[name] = abs(float(match[1])) * 1e6
    return peaks


@pytest.mark.characterisation
def test_bench_peaks_against_a_finer_simulation(tmp_path, monkeypatch):
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; run signoff extract signoff/central.toml chw_str_1")
    header = kit_header(tmp_path)
    bench_folder = tmp_path / "bench"
    bench_folder.mkdir()
    (bench_folder / ".spiceinit").write_text((tmp_path / ".spiceinit").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder))
    bench = {(name, label): float(value) for name, value, label in
             (re.fullmatch(r"(\w+) = (\S+) chw_str_1 (P3|N6) (?:rise|fall)", line).groups()
              for line in boost.run(["chw_str_1"]))}

    fine = fine_peaks(tmp_path, header)
    assert bench[("boost_peak_ua", "P3")] == pytest.approx(fine["p3_rise"], rel=0.03)
    assert bench[("boost_peak_ua", "N6")] == pytest.approx(fine["n6_fall"], rel=0.03)

    # a swapped edge or driver must not pass the 3 % match above
    assert fine["p3_fall"] < 0.1 * fine["p3_rise"]
    assert fine["p3_rise"] != pytest.approx(fine["n6_fall"], rel=0.06)
