"""Space beside wide metal lines in a drawn layout: the kit's rules M1.e, M1.f, Mn.e and Mn.f.

SG13G2 layout rules, sections 5.16 and 5.17: where at least one of two lines is wider than W and
they run side by side for more than L, they must stand at least S apart. The sign-off's DRC gives
no marker for these on this layout, so the project checks them here, on the flattened top cell.

    python3 layout/widespace.py build/layout/kusl_sa.gds [...]

prints one line per marker and a count per file; exits 1 if any file has a marker.
"""

import argparse
import sys

import klayout.db as db

# rule, GDS layer, width W (um), run L (um), space S (um): the kit's rule table
RULES = [("M1.e", (8, 0), 0.30, 1.0, 0.22), ("M1.f", (8, 0), 10.0, 10.0, 0.60)]
for _n, _layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{_n}.e", (_layer, 0), 0.39, 1.0, 0.24), (f"M{_n}.f", (_layer, 0), 10.0, 10.0, 0.60)]


def rule_markers(region, dbu, width, run, space):
    """Edge pairs closer than space, over a run longer than run, where one side is a line wider than width."""
    half = int(round(width / 2 / dbu))
    # Shrinking by half the width and growing back keeps only the parts strictly wider than width.
    wide = region.sized(-half).sized(half) & region
    edges = region.edges()
    wide_edges = edges & wide.edges()
    other_edges = edges - wide_edges
    d = int(round(space / dbu))
    least_run = int(round(run / dbu)) + 1
    pairs = list(wide_edges.space_check(d, False, db.Metrics.Projection, None, least_run).each())
    pairs += list(wide_edges.separation_check(other_edges, d, False, db.Metrics.Projection, None, least_run).each())
    return pairs


def markers(path):
    """(cell, rule, space um, (x, y) of the marker's centre in um) for every marker of the file's top cell."""
    layout = db.Layout()
    layout.read(path)  # raises on a missing or unreadable file
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu
    found = []
    for name, (number, datatype), width, run, space in RULES:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue  # the layout draws nothing on this metal
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for pair in rule_markers(region, dbu, width, run, space):
            box = pair.bbox()
            centre = (box.center().x * dbu, box.center().y * dbu)
            found.append((top.name, name, pair.distance() * dbu, centre))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    total = 0
    for path in args.gds:
        try:
            found = markers(path)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"widespace: {path}: {error}", file=sys.stderr)
            return 2
        for cell, rule, space, (x, y) in found:
            print(f"{cell}: {rule}: space {space:.3f} um at ({x:.3f}, {y:.3f})")
        print(f"{path}: {len(found)} markers of {', '.join(rule for rule, *_ in RULES)}")
        total += len(found)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
