# ========================================================================
# kit_deck.py: deck header and ngspice start-up of a corner
# ========================================================================

import os
from pathlib import Path

PDK    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI   = PDK / "libs.tech" / "ngspice" / "osdi"


def header_lines(process, vdd, temp):
    """Model sections, seed, temperature and supply, as signoff writes them for this kit."""
    sections = (("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", "res_typ"),
                ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", f"dio_{process}"))
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections]
    return lines + [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1",
                    f".temp {temp}", f".param vdd={vdd:g}"]


def spice_init():
    """The ngspice start-up file that signoff writes for the kit: models and one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\n"
