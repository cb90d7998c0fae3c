# ========================================================================
# test_str_energy.py: STR energy per edge against a second simulation
# ========================================================================

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "str_sizing"))
import sweep  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RESULTS = ROOT / "benches" / "str_sizing" / "results.csv"
LADDER  = ROOT / "benches" / "lib" / "metal3_ladder.sp"

# second simulation: the sweep's own circuit of the point, ngspice's own
# integral of the cell's supply current over one fall and one rise of a 2 mm line
DECK = """\
* STR energy per edge on a 2 mm line, second simulation
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {schematic}
.include {ladder}
.temp 25
.param vdd = 1.2

VDD  vdd  0 {{vdd}}
VSTR vstr 0 {{vdd}}
VIN  in   0 PULSE(0 {{vdd}} 1n 50p 50p 4n 10n)
XDRV near in vdd 0 sg13g2_inv_4
XW1  near mid m3_1mm
XW2  mid  far m3_1mm
XDUT mid  vstr 0 {cell}
XREC out  far vdd 0 sg13g2_inv_1
.ic v(mid)={{vdd}} v(xdut.b)={{vdd}} v(xdut.c)=0 v(xdut.d)=0

.tran 2p 9n
.meas tran charge INTEG i(vstr) FROM=0.9n TO=9n
.end
"""


def sweep_records():
    with open(RESULTS, newline="") as stream:
        rows = [row for row in csv.reader(line for line in stream if not line.startswith("#"))]
    return [dict(zip(rows[0], row)) for row in rows[1:]]


def sweep_energy_fj(cell_tag):
    for record in sweep_records():
        if (record["bench"], record["tag"], record["corner"], record["kind"], record["length_um"],
                record["driver"], record["count"]) == ("line", cell_tag, "tt", "str", "2000", "sg13g2_inv_4", "1"):
            return float(record["energy_fj"])
    pytest.fail(f"{RESULTS} has no tt 2 mm sg13g2_inv_4 line with one {cell_tag}")


def chosen_tag():
    text = (ROOT / "benches" / "str_sizing" / "report.rst").read_text()
    match = re.search(r"chw_str_1 is point (\w+) ", text)
    if not match:
        pytest.fail("the sweep report names no chosen point")
    return match[1]


def swept_sizes(tag):
    for record in sweep_records():
        if record["bench"] == "point" and record["tag"] == tag:
            sizes = dict(word.split("=") for word in record["sizes"].split())
            return {key: int(value) if key == "chain_stages" else float(value) for key, value in sizes.items()}
    pytest.fail(f"{RESULTS} has no sizes of point {tag}")


def second_energy_fj(tmp_path, cell, tag):
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi '{PDK}/libs.tech/ngspice/osdi/psp103.osdi'\n")
    # the sweep's point, not the committed cell, which was sized again on its wiring
    schematic = tmp_path / f"{cell}.spice"
    schematic.write_text(sweep.str_subckt(cell, swept_sizes(tag)))
    deck = tmp_path / "energy.sp"
    deck.write_text(DECK.format(pdk=PDK, schematic=schematic, ladder=LADDER, cell=cell))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    match = re.search(r"^charge\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        pytest.fail(f"ngspice gave no charge:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    charge = -float(match[1])
    return charge * 1.2 / 2 * 1e15


# ---- energy per edge: both cells, within 15 % ----
@pytest.mark.characterisation
@pytest.mark.parametrize("cell", ["chw_str_1", "chw_str_2"])
def test_energy_per_edge_matches_a_second_simulation(tmp_path, cell):
    tag = chosen_tag() if cell == "chw_str_1" else "chw_str_2"
    swept = sweep_energy_fj(tag)
    second = second_energy_fj(tmp_path, cell, tag)
    assert second == pytest.approx(swept, rel=0.15), f"{cell}: sweep {swept} fJ, second run {second:.2f} fJ"
