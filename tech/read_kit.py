#!/usr/bin/env python3
# Row geometry of the kit's standard cells, measured for tech/template.tcl

import argparse
import os
import re
import sys
from collections import Counter

import klayout.db as db

KIT_CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
DEFAULT_GDS = os.path.join(KIT_CELLS, "gds", "sg13g2_stdcell.gds")
DEFAULT_LEF = os.path.join(KIT_CELLS, "lef", "sg13g2_stdcell.lef")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
BOUNDARY = (189, 4)


class InputError(Exception):
    pass


# Inputs

def kit_path(given, relative, option):
    if given:
        return given
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError(f"PDK_ROOT is not set and no {option} was given")
    return os.path.join(root, relative)


def read_site(lef):
    if not os.path.isfile(lef):
        raise InputError(f"LEF file {lef} not found")
    with open(lef, errors="replace") as handle:
        text = handle.read()
    site = re.search(r"^\s*SITE\s+CoreSite\s*$(.*?)^\s*END\s+CoreSite\b", text, re.S | re.M)
    if not site:
        raise InputError(f"LEF file {lef} defines no SITE CoreSite")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site.group(1), re.M)
    if not size:
        raise InputError(f"LEF file {lef}: SITE CoreSite has no SIZE line")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise InputError(f"LEF file {lef}: cannot read SIZE '{size.group(0).strip()}' of SITE CoreSite")


def read_gds(gds):
    if not os.path.isfile(gds):
        raise InputError(f"GDS file {gds} not found")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS file {gds}: {error}")
    if layout.cells() == 0:
        raise InputError(f"GDS file {gds} holds no cells")
    return layout


# Geometry

def band(region, width, y, reach):
    """Full-width strip of region that covers the line at y, as (bottom, top)."""
    gaps = db.Region(db.Box(0, y - reach, width, y + reach)) - region
    bottom, top = y - reach, y + reach
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom <= y <= box.top:
            return None
        if box.bottom > y:
            top = min(top, box.bottom)
        else:
            bottom = max(bottom, box.top)
    return bottom, top


def outline(piece, side):
    """Least and greatest y of the bottom or top of a piece, slab by slab along x."""
    box = piece.bbox()
    cuts = sorted({point.x for point in next(piece.each()).each_point_hull()})
    values = []
    for a, b in zip(cuts, cuts[1:]):
        part = (piece & db.Region(db.Box(a, box.bottom - 1, b, box.top + 1))).bbox()
        values.append(part.bottom if side == "bottom" else part.top)
    return min(values), max(values)


def overhang(piece, side, width):
    """Least and greatest reach of a piece past one cell edge, along that edge."""
    box = piece.bbox()
    edge = 0 if side == "left" else width
    cuts = sorted({point.y for point in next(piece.each()).each_point_hull()})
    values = []
    for a, b in zip(cuts, cuts[1:]):
        for part in (piece & db.Region(db.Box(box.left - 1, a, box.right + 1, b))).each():
            part = part.bbox()
            if part.left <= edge <= part.right:
                values.append(-part.left if side == "left" else part.right - width)
    # A piece that stops short of the edge reaches it nowhere, so its nearest point counts
    if not values:
        values = [-box.left if side == "left" else box.right - width]
    return min(values), max(values)


def count(region):
    return sum(1 for _ in region.each())


def measure_piece(name, region, width, samples, flags):
    pieces = count(region)
    if pieces != 1:
        flags.append((f"{name}.pieces", pieces))
        return
    holes = next(region.each()).holes()
    if holes:
        flags.append((f"{name}.holes", holes))
    samples.append((f"{name}.bottom", "", outline(region, "bottom")))
    samples.append((f"{name}.top", "", outline(region, "top")))
    for side in ("left", "right"):
        samples.append((f"{name}.overhang", side, overhang(region, side, width)))


def measure_cell(cell, site, layers):
    samples = []
    flags = []

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layers[layer])).merged()

    frame = region(BOUNDARY).bbox()
    if frame.empty():
        raise InputError(f"cell {cell.name} has no prBoundary (layer 189/4)")
    if frame.left != 0:
        flags.append(("boundary.left", frame.left))
    if frame.bottom != 0:
        flags.append(("boundary.bottom", frame.bottom))
    shift = db.Trans(-frame.left, -frame.bottom)
    width, height = frame.width(), frame.height()
    if height != site[1]:
        flags.append(("cell_height", height))
    if width % site[0]:
        flags.append(("width", width))

    activ, psd, nwell, metal1 = (region(layer).transformed(shift)
                                 for layer in (ACTIV, PSD, NWELL, METAL1))
    reach = height // 2

    # Rails and tap strips
    for rail, y in (("vss", 0), ("vdd", height)):
        strip = band(metal1, width, y, reach)
        if strip is None:
            samples.append((f"{rail}_rail_y", "", "missing"))
            samples.append(("rail_width", rail, "missing"))
        else:
            centre = (strip[0] + strip[1]) / 2
            samples.append((f"{rail}_rail_y", "", (centre, centre)))
            samples.append(("rail_width", rail, (strip[1] - strip[0],) * 2))
    for tap, y in (("ptap", 0), ("ntap", height)):
        strip = band(activ, width, y, reach)
        for end, index in (("bottom", 0), ("top", 1)):
            value = "missing" if strip is None else (strip[index],) * 2
            samples.append((f"{tap}.{end}", "", value))

    # Well and implant
    vss_line = db.Region(db.Box(0, -1, width, 1))
    vdd_line = db.Region(db.Box(0, height - 1, width, height + 1))
    measure_piece("nwell", nwell.interacting(vdd_line), width, samples, flags)
    other_nwell = count(nwell.not_interacting(vdd_line))
    if other_nwell:
        flags.append(("nwell.other", other_nwell))
    measure_piece("psd_tap", psd.interacting(vss_line), width, samples, flags)
    rest = psd.not_interacting(vss_line)
    measure_piece("psd_pmos", rest.overlapping(nwell), width, samples, flags)
    other_psd = count(rest.not_overlapping(nwell))
    if other_psd:
        flags.append(("psd.other", other_psd))

    return samples, flags


# Shared values

def shared_values(measured, dbu):
    votes = {}
    for samples, _ in measured.values():
        for key, _, value in samples:
            votes.setdefault(key, Counter())[value] += 1
    shared = {}
    for key, counter in votes.items():
        ranked = counter.most_common()
        top_votes = ranked[0][1]
        tied = sorted(describe(value, dbu) for value, tally in ranked if tally == top_votes)
        if len(tied) > 1:
            raise InputError(f"no value of {key} is shared by most cells (tie between {', '.join(tied)})")
        value = ranked[0][0]
        if value == "missing" or value[0] != value[1]:
            raise InputError(f"the most common {key} is {describe(value, dbu)}, not one straight edge")
        shared[key] = value[0]
    return shared


def um(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def describe(value, dbu):
    if value == "missing":
        return value
    if value[0] == value[1]:
        return um(value[0], dbu)
    return f"{um(value[0], dbu)} {um(value[1], dbu)}"


def main():
    parser = argparse.ArgumentParser(description="Measure row geometry in the kit's stdcell GDS.")
    parser.add_argument("--gds", help="stdcell GDS (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--lef", help="LEF with SITE CoreSite (default: the kit's stdcell LEF)")
    parser.add_argument("--cells", nargs="+", metavar="NAME", help="measure only these cells")
    options = parser.parse_args()

    try:
        gds = kit_path(options.gds, DEFAULT_GDS, "--gds")
        lef = kit_path(options.lef, DEFAULT_LEF, "--lef")
        site_um = read_site(lef)
        layout = read_gds(gds)
        dbu = layout.dbu
        site = tuple(round(size / dbu) for size in site_um)
        layers = {layer: layout.layer(*layer) for layer in (ACTIV, PSD, NWELL, METAL1, BOUNDARY)}

        if options.cells:
            missing = [name for name in options.cells if not layout.has_cell(name)]
            if missing:
                raise InputError(f"cell {', '.join(missing)} is not in GDS file {gds}")
            names = list(dict.fromkeys(options.cells))
            inner = []
        else:
            names = sorted(cell.name for cell in layout.each_cell() if cell.is_top())
            inner = sorted(cell.name for cell in layout.each_cell() if not cell.is_top())

        measured = {name: measure_cell(layout.cell(name), site, layers) for name in names}
        shared = shared_values(measured, dbu)
    except InputError as error:
        print(f"read_kit: {error}", file=sys.stderr)
        return 2

    # Report
    left_out = (f"{len(inner)} cells used only inside others left out ({' '.join(inner)})"
                if inner else "none left out")
    print(f"# read_kit: {len(names)} cells of {gds} measured, {left_out}; each value below is "
          f"the one most of them share, and every cell that differs from it is listed")
    print(f"# cell_height and site_width are SITE CoreSite in {lef}; a pair is the least and "
          f"greatest position of a stepped edge")
    print(f"cell_height {um(site[1], dbu)}")
    print(f"site_width {um(site[0], dbu)}")
    for key in sorted(shared):
        print(f"{key} {um(shared[key], dbu)}")
    for name in sorted(names):
        samples, flags = measured[name]
        for key, side, value in samples:
            if value != (shared[key], shared[key]):
                label = f"{key}.{side}" if side else key
                print(f"differs {name} {label} {describe(value, dbu)}")
        for key, value in flags:
            number = um(value, dbu) if key.startswith(("boundary", "cell_height", "width")) else value
            print(f"differs {name} {key} {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
