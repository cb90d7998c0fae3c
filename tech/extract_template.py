# ========================================================================
# extract_template.py: row template header from kit files
# ========================================================================

import argparse
import json
import os
import re
import statistics
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as db

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "tech/extract_template.py"
HEADER    = os.path.join("gen", "include", "sg13g2_template.hpp")
KIT       = "ihp-sg13g2"

CELLS = (
    "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16",
    "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16",
)

# ---- kit paths below the kit root ----
DEFAULT_PATHS = {
    "stdcell_lef":  "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef":     "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "gds":          "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "map":          "libs.tech/klayout/tech/sg13g2.map",
    "layers":       "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
    "rules":        "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "maximal_deck": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
}

# ---- header rule name, rule table key ----
RULES = (
    ("act_a",  "Act_a"),  ("act_b",  "Act_b"),
    ("gat_a",  "Gat_a"),  ("gat_b",  "Gat_b"),  ("gat_c",  "Gat_c"),  ("gat_d",  "Gat_d"),
    ("cnt_a",  "Cnt_a"),  ("cnt_b",  "Cnt_b"),  ("cnt_c",  "Cnt_c"),  ("cnt_d",  "Cnt_d"),
    ("cnt_e",  "Cnt_e"),  ("cnt_f",  "Cnt_f"),
    ("m1_a",   "M1_a"),   ("m1_b",   "M1_b"),   ("m1_c",   "M1_c"),   ("m1_c1",  "M1_c1"),
    ("m1_d",   "M1_d"),   ("m1_e",   "M1_e"),   ("m1_e_w", "M1_e_w"),
    ("v1_a",   "V1_a"),   ("v1_b",   "V1_b"),   ("v1_c",   "V1_c"),   ("v1_c1",  "V1_c1"),
    ("m2_a",   "Mn_a"),   ("m2_b",   "Mn_b"),   ("m2_c",   "Mn_c"),   ("m2_c1",  "Mn_c1"),
    ("m2_d",   "Mn_d"),
    ("nw_c",   "NW_c"),   ("nw_d",   "NW_d"),   ("nw_e",   "NW_e"),
    ("psd_c",  "pSD_c"),  ("psd_d",  "pSD_d"),  ("psd_i",  "pSD_i"),  ("psd_j",  "pSD_j"),
)
AREA_RULES = {"M1_d", "Mn_d"}

# The kit's rule table has no Mn_c1, so its maximal deck, which states
# M2.c1 as a number, stands in for that key alone.
DECK_RULES = {"Mn_c1": "M2.c1"}

# ---- header layer name, map name, kind ----
MAP_LAYERS = (
    ("metal1",      "Metal1",  "drawing"),
    ("metal1_pin",  "Metal1",  "pin"),
    ("metal1_text", "Metal1",  "text"),
    ("via1",        "Via1",    "via"),
    ("metal2",      "Metal2",  "drawing"),
    ("metal2_pin",  "Metal2",  "pin"),
    ("metal2_text", "Metal2",  "text"),
    ("boundary",    "DIEAREA", "any"),
)
DECK_LAYERS = ("activ", "gatpoly", "cont", "psd", "nwell")
LAYER_ORDER = (
    "activ", "gatpoly", "cont", "psd", "nwell", "metal1", "metal1_pin", "metal1_text",
    "via1", "metal2", "metal2_pin", "metal2_text", "boundary",
)

# ---- Metal3 wire figures: tech LEF key, header name ----
WIRE_FIGURES = (
    ("WIDTH",                  "metal3_width"),
    ("RESISTANCE RPERSQ",      "metal3_rpersq"),
    ("CAPACITANCE CPERSQDIST", "metal3_cpersqdist"),
    ("EDGECAPACITANCE",        "metal3_edgecap"),
)
WIRE_UNITS = {
    "metal3_width":      ("int",    "nm"),
    "metal3_rpersq":     ("double", "ohm per square"),
    "metal3_cpersqdist": ("double", "pF per um2 to ground"),
    "metal3_edgecap":    ("double", "pF per um of each edge"),
}

FIGURES = (
    "rail_width", "nwell_bottom", "nwell_top", "nwell_side", "psd_pmos_bottom",
    "psd_pmos_top", "psd_tap_bottom", "psd_tap_top", "psd_side", "tap_half_height",
    "tap_cont_pitch", "tap_cont_offset", "nmos_active_bottom", "pmos_active_top",
)


class ExtractError(Exception):
    pass


def fail(message):
    raise ExtractError(message)


# ========================================================================
# numbers and files
# ========================================================================

def read_text(path, what):
    if not os.path.isfile(path):
        fail(f"{what} not found: {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def decimal(word, what):
    try:
        value = Decimal(word)
    except InvalidOperation:
        fail(f"{what} is not a number: {word!r}")
    if not value.is_finite():
        fail(f"{what} is not a number: {word!r}")
    return value


def to_nm(value, what, grid):
    nm = value * 1000
    if nm != nm.to_integral_value():
        fail(f"{what} = {value} um is not a whole number of nm")
    if int(nm) % grid:
        fail(f"{what} = {value} um is off the {grid} nm grid")
    return int(nm)


# ========================================================================
# rule table
# ========================================================================

def rule_number(rules, key, path):
    if key not in rules:
        fail(f"rule {key} missing from {path}")
    value = rules[key]
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        fail(f"rule {key} in {path} is not a number: {value!r}")
    return decimal(value, f"rule {key}")


def deck_rule(deck_path, name, key, rules_path):
    if not os.path.isfile(deck_path):
        fail(f"rule {key} missing from {rules_path} and deck not found: {deck_path}")
    text = read_text(deck_path, "maximal deck")
    pattern = r'output\(\s*"' + re.escape(name) + r'"\s*,\s*"[^"]*=\s*([-0-9.]+)\s*"\s*\)'
    found = re.search(pattern, text)
    if not found:
        fail(f"rule {key} missing from {rules_path} and {name} missing from {deck_path}")
    return decimal(found.group(1), f"rule {name}")


def read_rules(path, deck_path):
    text = read_text(path, "rule table")
    try:
        table = json.loads(text, parse_float=Decimal)
    except json.JSONDecodeError as error:
        fail(f"rule table {path} is not valid JSON (line {error.lineno}: {error.msg})")
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict):
        fail(f"rule table {path} has no drc_rules object")

    grid = to_nm(rule_number(rules, "grid", path), "grid", 1)
    if grid <= 0:
        fail(f"grid in {path} is not positive")

    values = {}
    notes  = {}
    for name, key in RULES:
        if key not in rules and key in DECK_RULES:
            value = deck_rule(deck_path, DECK_RULES[key], key, path)
            notes[name] = f"{DECK_RULES[key]} of {os.path.basename(deck_path)}, no {key} in the rule table"
        else:
            value = rule_number(rules, key, path)
        if key in AREA_RULES:
            area = value * 1000000
            if area != area.to_integral_value():
                fail(f"rule {key} = {value} um2 is not a whole number of nm2")
            values[name] = int(area)
        else:
            values[name] = to_nm(value, f"rule {key}", grid)
    return grid, values, notes


# ========================================================================
# layer map and layer definitions
# ========================================================================

def read_map(path):
    entries = []
    for line in read_text(path, "layer map").splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 4 and words[2].isdigit() and words[3].isdigit():
            entries.append((words[0], set(words[1].split(",")), int(words[2]), int(words[3])))

    layers = {}
    for header_name, kit_name, kind in MAP_LAYERS:
        if kind == "text":
            found = {(l, d) for name, types, l, d in entries if name == "NAME" and f"{kit_name}/PIN" in types}
        else:
            found = {(l, d) for name, types, l, d in entries if name == kit_name and (
                kind == "any"
                or (kind == "drawing" and "NET" in types)
                or (kind == "pin" and "PIN" in types and "NET" not in types)
                or (kind == "via" and "VIA" in types))}
        if len(found) != 1:
            state = "missing from" if not found else "ambiguous in"
            fail(f"{kit_name} {kind} layer {state} layer map {path}")
        layers[header_name] = found.pop()
    return layers


def read_deck_layers(path):
    text = read_text(path, "layer definitions")
    layers = {}
    for name in DECK_LAYERS:
        found = re.search(r"^\s*" + name + r"_drw\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M)
        if not found:
            fail(f"layer {name}_drw missing from layer definitions {path}")
        layers[name] = (int(found.group(1)), int(found.group(2)))
    return layers


# ========================================================================
# LEF
# ========================================================================

def lef_lines(text):
    for raw in text.splitlines():
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if words:
            yield words


def read_tech_lef(path, grid):
    layers = {}
    layer  = None
    for words in lef_lines(read_text(path, "tech LEF")):
        if words[0] == "LAYER" and len(words) == 2:
            layer = layers.setdefault(words[1], {})
        elif words[0] == "END":
            layer = None
        elif layer is not None and words[0] in ("PITCH", "OFFSET"):
            if len(words) != 3:
                fail(f"{words[0]} in tech LEF {path} is not one number: {' '.join(words)}")
            layer[words[0]] = words[1]

    figures = {}
    for name, prefix in (("Metal1", "m1"), ("Metal2", "m2")):
        for key in ("PITCH", "OFFSET"):
            if key not in layers.get(name, {}):
                fail(f"{name} {key} missing from tech LEF {path}")
            figures[f"{prefix}_{key.lower()}"] = to_nm(decimal(layers[name][key], f"{name} {key}"), f"{name} {key}", grid)
    return figures


def read_wire(path, grid, name="Metal3"):
    """Width and sheet figures of one routing layer, as the tech LEF states them."""
    statements = []
    inside = False
    words_so_far = []
    for words in lef_lines(read_text(path, "tech LEF")):
        if words[:2] == ["LAYER", name]:
            inside = True
            continue
        if inside and words[:2] == ["END", name]:
            break
        if inside:
            for word in words:
                if word == ";":
                    statements.append(words_so_far)
                    words_so_far = []
                else:
                    words_so_far.append(word)

    found = {}
    for words in statements:
        key = " ".join(words[:2]) if words[0] in ("RESISTANCE", "CAPACITANCE") else words[0]
        if key in dict(WIRE_FIGURES):
            values = words[len(key.split()):]
            if len(values) != 1:
                fail(f"{name} {key} in tech LEF {path} is not one number: {' '.join(words)}")
            found[key] = values[0]

    wire = {}
    for key, figure in WIRE_FIGURES:
        if key not in found:
            fail(f"{name} {key} missing from tech LEF {path}")
        value = decimal(found[key], f"{name} {key}")
        if value <= 0:
            fail(f"{name} {key} in tech LEF {path} is not positive: {found[key]}")
        wire[figure] = str(to_nm(value, f"{name} {key}", grid)) if key == "WIDTH" else found[key]
    return wire


def read_cell_lef(path, grid):
    sites  = {}
    macros = {}
    site = macro = pin = layer = None
    for words in lef_lines(read_text(path, "cell LEF")):
        head = words[0]
        if head == "END":
            name = words[1] if len(words) > 1 else None
            if pin is not None and name == pin:
                pin = None
            elif macro is not None and name == macro:
                macro = None
            elif site is not None and name == site:
                site = None
            layer = None
        elif macro is None:
            if head == "SITE" and len(words) == 2:
                site = words[1]
            elif head == "MACRO" and len(words) == 2:
                macro = words[1]
                macros[macro] = {"size": None, "pins": {}}
            elif head == "SIZE" and site is not None:
                sites[site] = words
        elif head == "SIZE" and pin is None:
            macros[macro]["size"] = words
        elif head == "PIN" and len(words) == 2:
            pin = words[1]
            macros[macro]["pins"][pin] = []
        elif head == "LAYER":
            layer = words[1]
        elif head == "RECT" and pin is not None:
            macros[macro]["pins"][pin].append((layer, words[1:5]))

    def size(words, what):
        if len(words) < 4 or words[2] != "BY":
            fail(f"{what} SIZE in {path} is garbled: {' '.join(words)}")
        return tuple(to_nm(decimal(word, f"{what} SIZE"), f"{what} SIZE", grid) for word in (words[1], words[3]))

    if "CoreSite" not in sites:
        fail(f"CoreSite SIZE missing from cell LEF {path}")
    site_width, row_height = size(sites["CoreSite"], "CoreSite")

    cells = {}
    for name, body in macros.items():
        if body["size"] is None:
            continue
        pins = {}
        for pin_name, rects in body["pins"].items():
            pins[pin_name] = [
                (layer, tuple(to_nm(decimal(word, f"{name} {pin_name} RECT"), f"{name} {pin_name} RECT", grid) for word in corners))
                for layer, corners in rects if len(corners) == 4
            ]
        cells[name] = {"size": size(body["size"], name), "pins": pins}
    return site_width, row_height, cells


# ========================================================================
# GDS figures
# ========================================================================

def read_layout(path):
    if not os.path.isfile(path):
        fail(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read GDS {path}: {str(error).splitlines()[0]}")
    if abs(layout.dbu - 0.001) > 1e-12:
        fail(f"GDS {path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout


def layer_text(layer):
    return f"{layer[0]}/{layer[1]}"


def cell_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def band(region, x0, x1, y):
    # covered span around y
    cuts = sorted({y} | {edge.p1.y for polygon in region.each() for edge in polygon.each_edge()})
    covered = lambda low, high: (db.Region(db.Box(x0, low, x1, high)) - region).is_empty()
    here = cuts.index(y)
    low = high = here
    while low > 0 and covered(cuts[low - 1], cuts[low]):
        low -= 1
    while high < len(cuts) - 1 and covered(cuts[high], cuts[high + 1]):
        high += 1
    if cuts[low] < y < cuts[high]:
        return cuts[low], cuts[high]
    return None


def lef_rail(cell, pin, y, width):
    for layer, (x0, y0, x1, y1) in cell["pins"].get(pin, []):
        if layer == "Metal1" and x0 <= 0 and x1 >= width and y0 < y < y1:
            return x0, y0, x1, y1
    return None


def cell_figures(layout, name, layers, row_height, lef_cells, paths):
    cell = layout.cell(name)
    if cell is None:
        fail(f"cell {name} missing from GDS {paths.gds}")
    if name not in lef_cells:
        fail(f"cell {name} missing from cell LEF {paths.stdcell_lef}")
    lef = lef_cells[name]
    region = lambda key: cell_region(layout, cell, layers[key])

    # cell box
    boundary = region("boundary")
    if boundary.is_empty():
        fail(f"{name}: no boundary {layer_text(layers['boundary'])} in GDS")
    box = boundary.bbox()
    width, height = lef["size"]
    if (box.left, box.bottom, box.right, box.top) != (0, 0, width, height):
        fail(f"{name}: LEF SIZE {width} x {height} nm differs from GDS boundary {box.width()} x {box.height()} nm at ({box.left}, {box.bottom})")
    if height != row_height:
        fail(f"{name}: cell height {height} nm differs from CoreSite row height {row_height} nm")

    # rails
    metal1 = region("metal1")
    rails = {}
    for pin, y in (("VSS", 0), ("VDD", row_height)):
        span = band(metal1, 0, width, y)
        if span is None:
            fail(f"{name}: no Metal1 {pin} rail across the cell at y = {y} in GDS")
        rect = lef_rail(lef, pin, y, width)
        if rect is None:
            fail(f"{name}: no Metal1 {pin} rail across the cell at y = {y} in LEF")
        if rect != (0, span[0], width, span[1]):
            fail(f"{name}: LEF {pin} rail x {rect[0]} to {rect[2]}, y {rect[1]} to {rect[3]} differs from GDS rail x 0 to {width}, y {span[0]} to {span[1]}")
        rails[pin] = span

    # tap strips
    activ = region("activ")
    taps = {}
    for pin, y in (("VSS", 0), ("VDD", row_height)):
        span = band(activ, 0, width, y)
        if span is None:
            fail(f"{name}: no tap Activ strip along the {pin} rail")
        taps[pin] = db.Box(0, span[0], width, span[1])

    # transistor Activ
    strips = db.Region(taps["VSS"]) + db.Region(taps["VDD"])
    devices = activ.not_overlapping(strips)
    nmos = [polygon.bbox() for polygon in devices.each() if 2 * polygon.bbox().center().y < row_height]
    pmos = [polygon.bbox() for polygon in devices.each() if 2 * polygon.bbox().center().y > row_height]
    if not nmos:
        fail(f"{name}: no NMOS Activ below mid-row")
    if not pmos:
        fail(f"{name}: no PMOS Activ above mid-row")
    pmos_region = db.Region()
    for device in pmos:
        pmos_region.insert(device)

    # wells and implants
    nwell = region("nwell").interacting(pmos_region)
    if nwell.is_empty():
        fail(f"{name}: no NWell {layer_text(layers['nwell'])} over the PMOS Activ")
    psd = region("psd")
    psd_pmos = psd.interacting(pmos_region)
    psd_tap = psd.interacting(db.Region(taps["VSS"]))
    if psd_pmos.is_empty():
        fail(f"{name}: no pSD {layer_text(layers['psd'])} over the PMOS Activ")
    if psd_tap.is_empty():
        fail(f"{name}: no pSD {layer_text(layers['psd'])} over the VSS tap")
    well, over_pmos, over_tap = nwell.bbox(), psd_pmos.bbox(), psd_tap.bbox()

    # tap contacts
    cont = region("cont")
    pitches, offsets = [], []
    for pin, strip in taps.items():
        centres = sorted({polygon.bbox().center().x for polygon in cont.inside(db.Region(strip)).each()})
        if len(centres) < 2:
            fail(f"{name}: fewer than two tap contacts along the {pin} rail")
        pitches += [b - a for a, b in zip(centres, centres[1:])]
        offsets.append(centres[0])

    return {
        "rail_width":         [top - bottom for bottom, top in rails.values()],
        "nwell_bottom":       [well.bottom],
        "nwell_top":          [well.top],
        "nwell_side":         [-well.left, well.right - width],
        "psd_pmos_bottom":    [over_pmos.bottom],
        "psd_pmos_top":       [over_pmos.top],
        "psd_tap_bottom":     [over_tap.bottom],
        "psd_tap_top":        [over_tap.top],
        "psd_side":           [-over_pmos.left, over_pmos.right - width, -over_tap.left, over_tap.right - width],
        "tap_half_height":    [-taps["VSS"].bottom, taps["VSS"].top,
                               row_height - taps["VDD"].bottom, taps["VDD"].top - row_height],
        "tap_cont_pitch":     pitches,
        "tap_cont_offset":    offsets,
        "nmos_active_bottom": [min(device.bottom for device in nmos)],
        "pmos_active_top":    [max(device.top for device in pmos)],
    }


# ========================================================================
# template
# ========================================================================

def usable_tracks(row_height, pitch, offset, rail_width, rules):
    space = max(rules["m1_b"], rules["m1_e"])
    y = offset % pitch
    tracks = []
    while y < row_height:
        # doubled, so odd widths stay exact
        clear_vss = 2 * y - rules["m1_a"] - rail_width
        clear_vdd = 2 * (row_height - y) - rules["m1_a"] - rail_width
        if y > 0 and clear_vss >= 2 * space and clear_vdd >= 2 * space:
            tracks.append(y)
        y += pitch
    if not tracks:
        fail("no usable Metal1 track between the rails")
    return tracks


def extract(paths, cells):
    grid, rules, rule_notes = read_rules(paths.rules, paths.maximal_deck)
    layers = read_map(paths.map)
    layers.update(read_deck_layers(paths.layers))
    site_width, row_height, lef_cells = read_cell_lef(paths.stdcell_lef, grid)
    pitches = read_tech_lef(paths.tech_lef, grid)
    wire = read_wire(paths.tech_lef, grid)
    layout = read_layout(paths.gds)

    samples = {figure: [] for figure in FIGURES}
    for name in cells:
        for figure, values in cell_figures(layout, name, layers, row_height, lef_cells, paths).items():
            samples[figure] += values

    # lower median, so every figure is one that a kit cell really draws
    figures = {}
    notes = {}
    for figure, values in samples.items():
        figures[figure] = statistics.median_low(values)
        if figures[figure] % grid:
            fail(f"{figure} = {figures[figure]} nm is off the {grid} nm grid")
        if min(values) != max(values) and figure != "psd_side":
            notes[figure] = f"cells span {min(values)} to {max(values)}"
    figures["psd_side_min"] = min(samples["psd_side"])
    figures["psd_side_max"] = max(samples["psd_side"])

    tracks = usable_tracks(row_height, pitches["m1_pitch"], pitches["m1_offset"], figures["rail_width"], rules)

    template = [
        ("grid", grid), ("row_height", row_height), ("site_width", site_width),
        ("m1_pitch", pitches["m1_pitch"]), ("m1_offset", pitches["m1_offset"]),
        ("m2_pitch", pitches["m2_pitch"]), ("m2_offset", pitches["m2_offset"]),
        ("rail_width", figures["rail_width"]),
        ("nwell_bottom", figures["nwell_bottom"]), ("nwell_top", figures["nwell_top"]),
        ("nwell_side", figures["nwell_side"]),
        ("psd_pmos_bottom", figures["psd_pmos_bottom"]), ("psd_pmos_top", figures["psd_pmos_top"]),
        ("psd_tap_bottom", figures["psd_tap_bottom"]), ("psd_tap_top", figures["psd_tap_top"]),
        ("psd_side", figures["psd_side"]),
        ("psd_side_min", figures["psd_side_min"]), ("psd_side_max", figures["psd_side_max"]),
        ("tap_half_height", figures["tap_half_height"]),
        ("tap_cont_pitch", figures["tap_cont_pitch"]), ("tap_cont_offset", figures["tap_cont_offset"]),
        ("nmos_active_bottom", figures["nmos_active_bottom"]),
        ("pmos_active_top", figures["pmos_active_top"]),
    ]
    return render(template, notes, layers, rules, rule_notes, tracks, wire)


# ========================================================================
# header text
# ========================================================================

def noted(lines, notes):
    width = max(len(text) for text, name in lines)
    return [
        f"{text:<{width}}  // {notes[name]}" if name in notes else text
        for text, name in lines
    ]


def render(template, notes, layers, rules, rule_notes, tracks, wire):
    name_width = max(len(name) for name, value in template)
    layer_width = max(len(name) for name in LAYER_ORDER)
    rule_width = max(len(name) for name, key in RULES)

    lines = [
        f"// generated by {GENERATOR}; do not edit",
        "#pragma once",
        "",
        "namespace sg13g2 {",
        "",
        "struct gds_layer { int layer; int datatype; };",
        "",
        "// ---- row template (nm) ----",
    ]
    lines += noted([(f"constexpr int {name:<{name_width}} = {value};", name) for name, value in template], notes)

    lines += ["", "// ---- layers ----"]
    for name in LAYER_ORDER:
        layer, datatype = layers[name]
        lines.append(f"constexpr gds_layer {name:<{layer_width}} {{{layer}, {datatype}}};")

    lines += ["", "// ---- rules (nm, areas in nm2) ----"]
    lines += noted([(f"constexpr int {name:<{rule_width}} = {rules[name]};", name) for name, key in RULES], rule_notes)

    lines += [
        "",
        "// ---- usable Metal1 tracks (y, nm) ----",
        f"constexpr int usable_track_count = {len(tracks)};",
        "constexpr int usable_tracks[usable_track_count] = {" + ", ".join(str(y) for y in tracks) + "};",
        "",
        "// ---- Metal3 wire at minimum width (tech LEF) ----",
    ]
    wire_lines = [
        (f"constexpr {WIRE_UNITS[name][0]:<6} {name:<17} = {wire[name]};", WIRE_UNITS[name][1])
        for key, name in WIRE_FIGURES
    ]
    width = max(len(line) for line, unit in wire_lines)
    lines += [f"{line:<{width}}  // {unit}" for line, unit in wire_lines]
    lines += [
        "",
        "}  // namespace sg13g2",
    ]
    return "\n".join(lines) + "\n"


# ========================================================================
# command line
# ========================================================================

def arguments(argv):
    parser = argparse.ArgumentParser(description="Write the SG13G2 row template header from kit files.")
    for key in DEFAULT_PATHS:
        parser.add_argument("--" + key.replace("_", "-"), dest=key)
    parser.add_argument("--cells", help="comma-separated kit cells to measure")
    parser.add_argument("--out", default=os.path.join(ROOT, HEADER))
    parser.add_argument("--check", action="store_true", help="compare with the committed header")
    args = parser.parse_args(argv)

    for key, relative in DEFAULT_PATHS.items():
        if getattr(args, key) is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                fail(f"PDK_ROOT is not set and --{key.replace('_', '-')} is not given")
            setattr(args, key, os.path.join(pdk_root, KIT, relative))
    return args


def main(argv=None):
    try:
        args = arguments(argv)
        cells = [name for name in args.cells.split(",") if name] if args.cells else list(CELLS)
        if not cells:
            fail("no cells given")
        text = extract(args, cells)

        if args.check:
            committed = read_text(args.out, "committed header")
            if committed != text:
                old, new = committed.splitlines(), text.splitlines()
                number = next((n for n, pair in enumerate(zip(old, new), 1) if pair[0] != pair[1]), min(len(old), len(new)) + 1)
                fail(f"{args.out} differs from the kit at line {number}; rerun {GENERATOR}")
            return 0

        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w", encoding="utf-8", newline="\n") as handle:
            handle.write(text)
        print(f"wrote {args.out}")
        return 0
    except ExtractError as error:
        print(f"extract_template: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
