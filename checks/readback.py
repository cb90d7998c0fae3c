#!/usr/bin/env python3
# ========================================================================
# readback.py: cell GDS read back against its LEF
# ========================================================================

import argparse
import os
import sys

import klayout.db as db

from lefread import ReadError, read_header, read_lef

FIGURES    = ("grid",)
LAYERS     = ("activ", "gatpoly", "cont", "psd", "nwell",
              "metal1", "metal1_pin", "metal1_text", "boundary")
LEF_METAL1 = "Metal1"
GDS_HEADER = b"\x00\x06\x00\x02"


# ========================================================================
# GDS side
# ========================================================================

class CellLayout:
    """Top cell of a one-cell GDS file, flattened and scaled to nm."""

    def __init__(self, path, layers):
        if not os.path.isfile(path):
            raise ReadError(f"{path}: no such GDS file")
        with open(path, "rb") as stream:
            if stream.read(len(GDS_HEADER)) != GDS_HEADER:
                raise ReadError(f"{path}: not a GDSII stream")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ReadError(f"{path}: cannot read GDS ({error})") from None

        self.path   = str(path)
        self.layers = layers
        self.tops   = [cell.name for cell in self.layout.top_cells()]
        if not self.tops:
            raise ReadError(f"{path}: GDS holds no cell")
        self.top    = self.layout.cell(self.tops[0])
        self.name   = self.tops[0]
        self.to_nm  = db.ICplxTrans(self.layout.dbu * 1000)

    def index(self, key):
        layer, datatype = self.layers[key]
        return self.layout.find_layer(layer, datatype)

    def region(self, key):
        index = self.index(key)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).transformed(self.to_nm)

    def texts(self, key):
        index = self.index(key)
        if index is None:
            return []
        texts = db.Texts(self.top.begin_shapes_rec(index)).transformed(self.to_nm)
        return [(text.string, db.Point(text.x, text.y)) for text in texts.each()]


def off_grid(region, grid):
    """First vertex of region off the grid, or None."""
    for polygon in region.each():
        for point in polygon.each_point_hull():
            if point.x % grid or point.y % grid:
                return point
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                if point.x % grid or point.y % grid:
                    return point
    return None


def lef_region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    return region.merged()


def pick_macro(library, cell):
    if cell.name not in library.macros:
        raise ReadError(f"{library.path}: no MACRO {cell.name} (top cell of {cell.path})")
    return library.macros[cell.name]


def box_text(box):
    return f"({box.left},{box.bottom};{box.right},{box.top}) nm"


def pin_shapes(cell, macro):
    """GDS Metal1 pin region of every LEF pin, and (pin or None, text) problems."""
    # A pin shape belongs to the pin whose label sits on it and to every
    # pin whose LEF PORT rects overlap it.
    shapes   = cell.region("metal1_pin").merged()
    labels   = cell.texts("metal1_text")
    ports    = {name: lef_region(pin.rects.get(LEF_METAL1, [])) for name, pin in macro.pins.items()}
    regions  = {name: db.Region() for name in macro.pins}
    problems = []

    # assign pin shapes
    for polygon in shapes.each():
        piece  = db.Region(polygon)
        owners = {text for text, point in labels if text in macro.pins and polygon.inside(point)}
        owners |= {name for name, port in ports.items() if not (port & piece).is_empty()}
        if not owners:
            problems.append((None, f"pin shape at {box_text(polygon.bbox())} has no pin label"))
        elif len(owners) > 1:
            problems.append((None, f"pin shape at {box_text(polygon.bbox())} joins pins {', '.join(sorted(owners))}"))
        for name in owners:
            regions[name].insert(polygon)

    # labels and LEF agreement
    for name in macro.pins:
        regions[name].merge()
        if regions[name].is_empty():
            problems.append((name, "no Metal1 pin shape in the GDS"))
        difference = regions[name] ^ ports[name]
        if not regions[name].is_empty() and not difference.is_empty():
            problems.append((name, f"LEF PORT and GDS pin shape differ at {box_text(difference.bbox())}"))

        points = [point for text, point in labels if text == name]
        if len(points) != 1:
            problems.append((name, f"{len(points)} labels, expected 1"))
        for point in points:
            if not any(polygon.inside(point) for polygon in regions[name].each()):
                problems.append((name, f"label at ({point.x},{point.y}) nm is not on its pin shapes"))

    return regions, problems


# ========================================================================
# read-back comparison
# ========================================================================

def compare(cell, library, figures):
    """Mismatches between one cell's GDS and its LEF."""
    grid       = figures["grid"]
    mismatches = []

    # top cell
    if len(cell.tops) != 1:
        mismatches.append(f"{len(cell.tops)} top cells ({', '.join(cell.tops)}), expected 1")
    macro = pick_macro(library, cell)

    # layers
    for key in LAYERS:
        layer, datatype = cell.layers[key]
        empty = not cell.texts(key) if key == "metal1_text" else cell.region(key).is_empty()
        if empty:
            mismatches.append(f"layer {key} {layer}/{datatype} is missing")

    # boundary
    expected = db.Box(0, 0, *macro.size) if macro.size else None
    boundary = cell.region("boundary").merged()
    if macro.origin != (0, 0):
        mismatches.append(f"LEF ORIGIN is {macro.origin}, expected (0, 0)")
    if expected is None:
        mismatches.append("LEF has no SIZE")
    elif boundary.count() != 1 or not boundary.is_box() or boundary.bbox() != expected:
        found = box_text(boundary.bbox()) if not boundary.is_empty() else "nothing"
        mismatches.append(f"boundary is {found}, LEF SIZE gives {box_text(expected)}")

    # pins
    shapes = cell.region("metal1_pin")
    point  = off_grid(shapes, grid)
    if point:
        mismatches.append(f"pin shape vertex ({point.x},{point.y}) nm is off the {grid} nm grid")
    for name, pin in macro.pins.items():
        point = off_grid(lef_region(pin.rects.get(LEF_METAL1, [])), grid)
        if point:
            mismatches.append(f"pin {name}: LEF vertex ({point.x},{point.y}) nm is off the {grid} nm grid")
    _, problems = pin_shapes(cell, macro)
    mismatches += [f"pin {name}: {text}" if name else text for name, text in problems]

    # obstructions
    covered = lef_region(macro.obs.get(LEF_METAL1, []))
    for pin in macro.pins.values():
        covered += lef_region(pin.rects.get(LEF_METAL1, []))
    bare = cell.region("metal1") - covered
    if not bare.is_empty():
        mismatches.append(f"Metal1 at {box_text(bare.bbox())} is under no pin and no OBS")

    return mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare cell GDS files with their LEF.")
    parser.add_argument("--header", required=True, help="template header")
    parser.add_argument("--gds",    required=True, action="append", help="cell GDS, once per cell")
    parser.add_argument("--lef",    required=True, action="append", help="cell LEF, once per cell")
    args = parser.parse_args(argv)

    try:
        if len(args.gds) != len(args.lef):
            raise ReadError("give one --lef for every --gds")
        figures, layers = read_header(args.header, FIGURES, LAYERS)
        count = 0
        for gds, lef in zip(args.gds, args.lef):
            cell       = CellLayout(gds, layers)
            mismatches = compare(cell, read_lef(lef), figures)
            for text in mismatches:
                print(f"readback: {cell.name}: {text}")
            count += len(mismatches)
    except ReadError as error:
        print(f"readback: error: {error}")
        return 2

    print("readback: PASS" if count == 0 else f"readback: FAIL ({count} mismatches)")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
