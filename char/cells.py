# ========================================================================
# cells.py: characterised cells, their pins, function and kit twin
# ========================================================================

# Combinational cells: one input, one output, one arc. The leakage states
# are named by the input level, with the kit's when strings.
COMBINATIONAL = {
    "chw_inv_4": {
        "kit":       "sg13g2_inv_4",
        "input":     "A",
        "output":    "Y",
        "function":  "!(A)",
        "sense":     "negative_unate",
        "footprint": "inv",
        "when":      {"low": "!A&Y", "high": "A&!Y"},
    },
    "chw_buf_8": {
        "kit":       "sg13g2_buf_8",
        "input":     "A",
        "output":    "X",
        "function":  "A",
        "sense":     "positive_unate",
        "footprint": "buf",
        "when":      {"low": "!A&!X", "high": "A&X"},
    },
}

# Kit cells characterised the same way, as the reference of the comparison with the kit
REFERENCE = {
    "sg13g2_inv_4": dict(COMBINATIONAL["chw_inv_4"], kit="sg13g2_inv_4"),
    "sg13g2_buf_8": dict(COMBINATIONAL["chw_buf_8"], kit="sg13g2_buf_8"),
}
TIMED = {**COMBINATIONAL, **REFERENCE}

# Self-timed regenerators: one inout pin, written as the kit's sg13g2_sighold
STR = {
    "chw_str_1": {"pin": "A", "footprint": "str"},
    "chw_str_2": {"pin": "A", "footprint": "str"},
}

ALL      = (*COMBINATIONAL, *STR)
CENTRAL  = ("chw_inv_4", "chw_buf_8", "chw_str_1", "chw_str_2")
SUPPLIES = ("VDD", "VSS")


def inverting(cell):
    return TIMED[cell]["sense"] == "negative_unate"
