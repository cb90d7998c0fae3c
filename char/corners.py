# ========================================================================
# corners.py: characterisation corners and their kit Liberty files
# ========================================================================

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK      = PDK_ROOT / "ihp-sg13g2"
KIT_LIB  = PDK / "libs.ref" / "sg13g2_stdcell" / "lib"
MODELS   = PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
OSDI     = PDK / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"

# our library's name for a corner is chw_SUFFIX, the central subset's chw_central_SUFFIX
CORNERS = {
    "tt": {"models": "mos_tt", "vdd": 1.20, "temp": 25,  "suffix": "typ_1p20V_25C",
           "kit_lib": "sg13g2_stdcell_typ_1p20V_25C.lib"},
    "ss": {"models": "mos_ss", "vdd": 1.08, "temp": 125, "suffix": "slow_1p08V_125C",
           "kit_lib": "sg13g2_stdcell_slow_1p08V_125C.lib"},
}


def kit_liberty(corner):
    return KIT_LIB / CORNERS[corner]["kit_lib"]


def library_name(corner, central=False):
    return ("chw_central_" if central else "chw_") + CORNERS[corner]["suffix"]
