# Own rule checks: latch-up tie distance and wide-line spacing
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# Values of the kit's layout rules, sections 7.2 (LU.b), 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR), um
TIE_DISTANCE = 20.0
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{rule}", f"Metal{n}", width, run, space)
    for n in (2, 3, 4, 5)
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def tie_distance(layout, cell, distance=TIE_DISTANCE):
    # N+ active outside the wells, every part of it, against the reach of the P+ ties
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_active = activ - psd - nwell
    ties = (activ & psd) - nwell - region(layout, cell, GATPOLY)
    reach = ties.sized(int(round(distance / dbu)))
    return [polygon.bbox().to_dtype(dbu) for polygon in (n_active - reach).each()]


def wide_spacing(layout, cell, rules=WIDE_SPACING):
    dbu = layout.dbu
    found = []
    for name, metal, width, run, space in rules:
        shapes = region(layout, cell, METALS[metal])
        half = int(round(width / 2 / dbu))
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = shapes.separation_check(wide, int(round(space / dbu)), min_projection=int(round(run / dbu)) + 1)
        found += [(name, pair.bbox().to_dtype(dbu)) for pair in pairs.each()]
    return found


def check(path, name=None):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name) if name else layout.top_cell()
    errors = [("LU.b", box) for box in tie_distance(layout, cell)] + wide_spacing(layout, cell)
    return cell.name, errors


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: rules.py LAYOUT.gds [CELL]")
    name, errors = check(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    for rule, box in errors:
        print(f"rules: {name}: {rule} at {box}")
    print(f"rules: {name}: {len(errors)} violations of LU.b and wide-line spacing")
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
