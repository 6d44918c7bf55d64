"""Checks a GDS against the latch-up rule LU.b and the wide-line spacing rules of IHP SG13G2.

The rules are those of the kit's layout rules (SG13G2_os_layout_rules.pdf, sections 5.16,
5.17, 5.25 and 7.2) as coded in its KLayout deck under libs.tech/klayout/tech/drc. LU.b is
measured exactly here: every point of N+ Activ in PWell must lie within 20 um of a substrate
tie, where the kit's deck only asks that each N+ shape touch the grown tie. Exits with 1 and
one line a violation when anything fails.
"""
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0  # um, 7.2 LU.b

# rule, layer, width above, parallel run above, minimum space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=64):
    """A polygon inscribed in the circle, so growing by it never reaches further than radius."""
    steps = [2 * math.pi * k / points for k in range(points)]
    return db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                       for a in steps])


def latch_up(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox().enlarged(1, 1)) - region(layout, cell, PWELL_BLOCK) \
        - region(layout, cell, NWELL)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(circle(LU_B, layout.dbu)) if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()
    return [("LU.b", f"N+ Activ in PWell further than {LU_B:g} um from a substrate tie", box)
            for box in (polygon.bbox() for polygon in far.each())]


def wide_spacing(layout, cell):
    violations = []
    inductor = region(layout, cell, IND)
    for rule, name, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, METALS[name])
        if name == "TopMetal2":
            metal -= inductor
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded, because the wide part lies on its own metal and would shield every pair.
        pairs = metal.separation_check(wide, round(space / layout.dbu), min_projection=round(run / layout.dbu) + 1,
                                       shielded=False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if (box.left, box.bottom, box.right, box.top) in seen:
                continue
            seen.add((box.left, box.bottom, box.right, box.top))
            text = (f"{name} space {pair.distance() * layout.dbu:.3f} um beside a line wider than {width:g} um "
                    f"over more than {run:g} um, {space:g} um required")
            violations.append((rule, text, box))
    return violations


def check(path, top=None):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise SystemExit(f"{path}: no cell {top}")
    found = latch_up(layout, cell) + wide_spacing(layout, cell)
    return [(rule, text, box.to_dtype(layout.dbu)) for rule, text, box in found]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--topcell")
    arguments = parser.parse_args()
    violations = check(arguments.gds, arguments.topcell)
    for rule, text, box in violations:
        print(f"{rule}: {text} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")
    print(f"{arguments.gds}: {len(violations)} violation(s)")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
