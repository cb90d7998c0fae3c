# ============================================================================
# test_antenna.py: LEF antenna areas against hand sums
# ============================================================================
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import lefread  # noqa: E402


def gate_area_from_cdl(cell, net):
    total = 0.0
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M") or words[2] != net:
            continue
        values = dict(re.match(r"(\w+)=([\d.]+)u", w).groups() for w in words[6:] if re.match(r"[wl]=", w))
        total += float(values["w"]) * float(values["l"])
    return total


def pin(cell, name):
    lef = ROOT / "build" / "lef" / f"{cell}.lef"
    if not lef.exists():
        pytest.fail(f"{lef} is not built (make cells)")
    macro = lefread.read_lef(lef).macros[cell]
    pins = macro.pins.values() if isinstance(macro.pins, dict) else macro.pins
    return next(p for p in pins if p.name == name)


def figure(p, keyword):
    values = p.antenna.get(keyword)
    if not values:
        pytest.fail(f"pin {p.name} has no {keyword}")
    return float(sum(value for value, _ in values))


@pytest.mark.parametrize("cell, net", [("chw_inv_4", "A"), ("chw_buf_8", "A")])
def test_gate_area_is_the_schematic_sum(cell, net):
    assert figure(pin(cell, net), "ANTENNAGATEAREA") == pytest.approx(gate_area_from_cdl(cell, net), abs=1e-4)


# drain columns x (pitch - gate length) x (NMOS + PMOS finger width), um
@pytest.mark.parametrize("cell, net, hand", [
    ("chw_inv_4", "Y", 2 * (0.51 - 0.13) * (0.74 + 1.12)),
    ("chw_buf_8", "X", 4 * (0.51 - 0.13) * (0.74 + 1.12)),
])
def test_diffusion_area_is_the_hand_sum(cell, net, hand):
    assert figure(pin(cell, net), "ANTENNADIFFAREA") == pytest.approx(hand, abs=1e-4)
