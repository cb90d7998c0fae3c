# ============================================================================
# test_kit_rows.py: specification rows against the kit cells
# ============================================================================
import subprocess
import sys

import pytest

from chwgen_cases import ROOT

LIB       = ROOT / "lib"
REFERENCE = ROOT / "build" / "char" / "kit_reference"
ROW       = "own:spec:buf_delay"


def pending_reason(key):
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.split()[:1] == [key]:
            return line.split(None, 1)[1]
    return None


# the kit buffer is characterised the same way from its extracted netlist (make char)
def test_chw_buf_8_is_never_slower_than_the_kit_buffer():
    references = [REFERENCE / "chw_typ_1p20V_25C.lib", REFERENCE / "chw_slow_1p08V_125C.lib"]
    for path in references:
        if not path.exists():
            pytest.fail(f"{path} is missing (make char)")
    r = subprocess.run([sys.executable, str(ROOT / "checks" / "kit_compare.py"),
                        "--lib-tt", str(LIB / "chw_typ_1p20V_25C.lib"), "--lib-ss", str(LIB / "chw_slow_1p08V_125C.lib"),
                        "--kit-tt", str(references[0]), "--kit-ss", str(references[1]), "--no-slower", "chw_buf_8"],
                       capture_output=True, text=True)
    reason = pending_reason(ROW)
    assert "no-slower" in r.stdout + r.stderr, r.stdout + r.stderr
    if r.returncode == 0:
        assert reason is None, f"chw_buf_8 meets buf_delay: remove the row {ROW} from signoff/pending"
    elif reason is not None:
        pytest.xfail(f"listed miss {ROW} in signoff/pending")
    else:
        pytest.fail(r.stdout + r.stderr)
