#!/usr/bin/env python3
# ========================================================================
# area.py: cell widths in sites against the kit cells
# ========================================================================

import argparse
import sys
from pathlib import Path

from lefread import ReadError, read_header, read_lef

PAIRS_FILE = Path(__file__).with_name("area_pairs.txt")


def read_pairs(path):
    """(chw cell, kit cell) pairs of a table file."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot read pairs ({error})") from None
    pairs = []
    for number, line in enumerate(lines, 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ReadError(f"{path}:{number}: expected 'chw_cell kit_cell'")
        pairs.append(tuple(fields))
    return pairs


def split_pair(text):
    cell, _, kit = text.partition("=")
    if not cell or not kit:
        raise ReadError(f"pair '{text}' must read CELL=KIT_CELL")
    return cell, kit


def site_count(macro, libraries, path):
    """Width of macro in whole sites of its own SITE."""
    sites = [library.sites[macro.site] for library in libraries if macro.site in library.sites]
    if not macro.site or not sites or sites[0].size is None:
        raise ReadError(f"{path}: MACRO {macro.name} names no known SITE ('{macro.site}')")
    if macro.size is None:
        raise ReadError(f"{path}: MACRO {macro.name} has no SIZE")
    site  = sites[0].size[0]
    count, rest = divmod(macro.size[0], site)
    if rest:
        raise ReadError(f"{path}: MACRO {macro.name} is {macro.size[0]} nm wide, "
                        f"not a whole number of {site} nm sites")
    return count, site


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print cell widths in sites against their kit cells.")
    parser.add_argument("--lef-dir",    required=True, help="folder of CELL.lef files")
    parser.add_argument("--kit-lef",    required=True, help="kit standard-cell LEF")
    parser.add_argument("--pairs",      nargs="+", metavar="CELL=KIT_CELL", help="pairs to judge")
    parser.add_argument("--pairs-file", default=str(PAIRS_FILE), help="pair table, used without --pairs")
    parser.add_argument("--header",     help="template header whose site_width must match the SITE")
    args = parser.parse_args(argv)

    rows      = []
    not_built = []
    try:
        kit        = read_lef(args.kit_lef)
        pairs      = [split_pair(text) for text in args.pairs] if args.pairs else read_pairs(args.pairs_file)
        site_width = read_header(args.header, ("site_width",))[0]["site_width"] if args.header else None

        for cell, kit_cell in pairs:
            path = Path(args.lef_dir) / f"{cell}.lef"
            if not args.pairs and not path.exists():
                not_built.append(cell)
                continue
            library = read_lef(path)
            if cell not in library.macros:
                raise ReadError(f"{path}: no MACRO {cell}")
            if kit_cell not in kit.macros:
                raise ReadError(f"{args.kit_lef}: no kit cell {kit_cell}")

            sites, site         = site_count(library.macros[cell], (library, kit), path)
            kit_sites, kit_site = site_count(kit.macros[kit_cell], (kit,), args.kit_lef)
            if site != kit_site:
                raise ReadError(f"{path}: SITE is {site} nm wide, the kit's {kit_site} nm")
            if site_width is not None and site != site_width:
                raise ReadError(f"{args.header}: site_width is {site_width} nm, the LEF SITE {site} nm")
            rows.append((cell, sites, kit_cell, kit_sites, sites - kit_sites))
    except ReadError as error:
        print(f"area: error: {error}")
        return 2

    # table
    table  = [("cell", "sites", "kit cell", "kit sites", "difference")]
    table += [(cell, str(sites), kit_cell, str(kit_sites), f"{difference:+d}" if difference else "0")
              for cell, sites, kit_cell, kit_sites, difference in rows]
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    for line in table:
        cells = [text.ljust(width) if column in (0, 2) else text.rjust(width)
                 for column, (text, width) in enumerate(zip(line, widths))]
        print("  ".join(cells))
    if not_built:
        print(f"\nnot built: {', '.join(not_built)}")

    # misses
    misses = [row for row in rows if row[4] > 0]
    if not misses:
        print("\nmisses: none")
    else:
        print("\nmisses (wider than the kit cell):")
        for cell, sites, kit_cell, kit_sites, difference in misses:
            print(f"  {cell}  {sites} sites against {kit_cell} at {kit_sites} sites ({difference:+d})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
