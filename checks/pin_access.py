#!/usr/bin/env python3
# ========================================================================
# pin_access.py: Via1 landing points on every signal pin
# ========================================================================

import argparse
import sys
from math import isqrt

import klayout.db as db

from lefread import ReadError, read_header, read_lef
from readback import CellLayout, off_grid, pick_macro, pin_shapes

FIGURES = ("grid", "m2_pitch", "v1_a", "v1_b", "v1_c", "v1_c1",
           "m2_a", "m2_b", "m2_c", "m2_c1")
LAYERS  = ("metal1_pin", "metal1_text", "via1", "metal2", "metal2_pin")

BLOCK_TRACKS = 2
PHASE_TRACKS = 1


# ========================================================================
# landing geometry
# ========================================================================
#
# Sets of via centres are kept in doubled coordinates, where each grid
# point owns the square one grid step wide around it, so that a rule met
# exactly leaves squares and not a line of zero area.

DOUBLE = db.ICplxTrans(2.0)


def ceil_to(value, step):
    return -(-value // step) * step


def floor_to(value, step):
    return value // step * step


def centre_cells(left, bottom, right, top, grid):
    """Squares of the grid points in a closed doubled box, or None."""
    step   = 2 * grid
    left   = ceil_to(left, step)
    bottom = ceil_to(bottom, step)
    right  = floor_to(right, step)
    top    = floor_to(top, step)
    if left > right or bottom > top:
        return None
    return db.Box(left - grid, bottom - grid, right + grid, top + grid)


def enclosed_centres(pin, half_x, half_y, grid):
    """Centres whose box of the given half sizes lies inside pin."""
    # Pin edges and centres are on the grid, so a box fits exactly when
    # the box rounded out to the grid fits; the erosion then ends on
    # square edges.
    half_x = ceil_to(half_x, 2 * grid)
    half_y = ceil_to(half_y, 2 * grid)
    return pin.sized(-(half_x - grid), -(half_y - grid), 2)


def crowded_centres(obstacles, half_x, half_y, space, grid):
    """Centres whose box comes closer than space to an obstacle."""
    # Distance is Euclidean, as in the kit's DRC, so each gap in y allows
    # its own largest gap in x.
    boxes = set()
    for polygon in obstacles.each():
        box = polygon.bbox()
        for gap_y in range(space):
            gap_x = isqrt(space * space - gap_y * gap_y - 1)
            cells = centre_cells(box.left - half_x - gap_x, box.bottom - half_y - gap_y,
                                 box.right + half_x + gap_x, box.top + half_y + gap_y, grid)
            if cells:
                boxes.add(cells)
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region.merged()


def landing_columns(pin, metal2, via1, size, rules):
    """Closed x ranges (nm) of legal Via1 centres on one pin."""
    # sizes in nm are half sizes in doubled coordinates
    grid   = rules["grid"]
    via    = rules["v1_a"]
    width  = 2 * size[0]
    height = 2 * size[1]
    pin    = pin.transformed(DOUBLE)
    metal2 = metal2.merged().decompose_trapezoids_to_region().transformed(DOUBLE)
    via1   = via1.merged().decompose_trapezoids_to_region().transformed(DOUBLE)

    # Metal1 enclosure, either orientation
    end   = via + 2 * rules["v1_c1"]
    side  = via + 2 * rules["v1_c"]
    legal = enclosed_centres(pin, end, side, grid) + enclosed_centres(pin, side, end, grid)

    # cell box
    inside = centre_cells(via, via, width - via, height - via, grid)
    legal &= db.Region(inside) if inside else db.Region()

    # Metal2 pad, either orientation
    narrow = max(via + 2 * rules["m2_c"], rules["m2_a"])
    long   = max(via + 2 * rules["m2_c1"], rules["m2_a"])
    space  = 2 * rules["m2_b"]
    legal -= (crowded_centres(metal2, narrow, long, space, grid)
              & crowded_centres(metal2, long, narrow, space, grid))

    # Via1 spacing
    legal -= crowded_centres(via1, via, via, 2 * rules["v1_b"], grid)

    columns = []
    for polygon in legal.merged().each():
        box = polygon.bbox()
        columns.append(((box.left + grid) // 2, (box.right - grid) // 2))
    return columns


def track_count(columns, phase, pitch):
    """Distinct Metal2 tracks at phase that cross a legal column."""
    tracks = set()
    for low, high in columns:
        first = ceil_to(low - phase, pitch) + phase
        tracks.update(range(first, high + 1, pitch))
    return len(tracks)


# ========================================================================
# cell check
# ========================================================================

def check_cell(gds, lef, rules, layers, block_phase):
    """(pin, block count, least count, worst phase) for each signal pin."""
    cell  = CellLayout(gds, layers)
    macro = pick_macro(read_lef(lef), cell)
    if macro.size is None:
        raise ReadError(f"{lef}: MACRO {macro.name} has no SIZE")
    signals = [name for name, pin in macro.pins.items() if pin.signal]

    regions, problems = pin_shapes(cell, macro)
    for name, text in problems:
        if name in signals:
            raise ReadError(f"{gds}: pin {name}: {text}")

    grid   = rules["grid"]
    pitch  = rules["m2_pitch"]
    metal2 = cell.region("metal2") + cell.region("metal2_pin")
    via1   = cell.region("via1")
    for key, region in (("Metal1 pin", cell.region("metal1_pin")), ("Metal2", metal2), ("Via1", via1)):
        point = off_grid(region, grid)
        if point:
            raise ReadError(f"{gds}: {key} vertex ({point.x},{point.y}) nm is off the {grid} nm grid")
        if not region.non_rectilinear().is_empty():
            raise ReadError(f"{gds}: {key} has shapes that are not rectilinear")

    results = []
    for name in signals:
        columns = landing_columns(regions[name], metal2, via1, macro.size, rules)
        counts  = [(track_count(columns, phase, pitch), phase) for phase in range(0, pitch, grid)]
        least, worst = min(counts)
        results.append((name, track_count(columns, block_phase, pitch), least, worst))
    return macro.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count Via1 landing tracks on every signal pin.")
    parser.add_argument("--header",   required=True, help="template header")
    parser.add_argument("--gds",      required=True, action="append", help="cell GDS, once per cell")
    parser.add_argument("--lef",      required=True, action="append", help="cell LEF, once per cell")
    parser.add_argument("--phase-nm", type=int, default=0, help="block Metal2 track phase against the cell")
    args = parser.parse_args(argv)

    try:
        if len(args.gds) != len(args.lef):
            raise ReadError("give one --lef for every --gds")
        rules, layers = read_header(args.header, FIGURES, LAYERS)
        if args.phase_nm % rules["grid"]:
            raise ReadError(f"phase {args.phase_nm} nm is off the {rules['grid']} nm grid")
        block_phase = args.phase_nm % rules["m2_pitch"]
        cells = [check_cell(gds, lef, rules, layers, block_phase) for gds, lef in zip(args.gds, args.lef)]
    except ReadError as error:
        print(f"pin_access: error: {error}")
        return 2

    # pin lines
    rows      = [(cell, *result) for cell, results in cells for result in results]
    cell_size = max((len(row[0]) for row in rows), default=0)
    pin_size  = max((len(row[1]) for row in rows), default=0)
    failures  = 0
    for cell, name, block, least, worst in rows:
        passed    = block >= BLOCK_TRACKS and least >= PHASE_TRACKS
        failures += not passed
        print(f"pin_access: {cell:<{cell_size}}  {name:<{pin_size}}"
              f"  {block:2d} tracks at block phase {block_phase:3d} nm"
              f"  least {least:2d} at phase {worst:3d} nm"
              f"  {'ok' if passed else 'FAIL'}")

    print("pin_access: PASS" if failures == 0 else f"pin_access: FAIL ({failures} pins)")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
