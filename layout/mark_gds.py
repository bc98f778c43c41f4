"""Magic writes rppd without EXTBlock (111/0), so LVS finds no resistor there.
The marker and pSD (14/0) are added as the body with its poly heads grown by
0.18 um, in the cell that holds the body.
"""

import sys
from pathlib import Path

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
SALICIDE_BLOCK = (28, 0)
N_IMPLANT = (7, 0)
EXTBLOCK = (111, 0)
P_IMPLANT = (14, 0)

MARGIN_UM = 0.18


def layer(layout, pair):
    return layout.layer(*pair)


def local_region(cell, index):
    region = db.Region(cell.shapes(index))
    region.merge()
    return region


def rppd_bodies(layout, cell):
    """The resistor marker under the salicide block, without nSD (rhigh), with its poly heads."""
    bodies = local_region(cell, layer(layout, POLY_RESISTOR)) & local_region(cell, layer(layout, SALICIDE_BLOCK))
    bodies -= local_region(cell, layer(layout, N_IMPLANT))
    heads = local_region(cell, layer(layout, POLY)).interacting(bodies)
    return (bodies + heads).merged()


def mark(layout):
    margin = round(MARGIN_UM / layout.dbu)
    extblock = layer(layout, EXTBLOCK)
    implant = layer(layout, P_IMPLANT)
    marked = []

    for cell in layout.each_cell():
        bodies = rppd_bodies(layout, cell)
        if bodies.is_empty():
            continue
        grown = bodies.sized(margin)
        cell.shapes(extblock).insert(grown)
        cell.shapes(implant).insert(grown)
        marked.append(cell.name)

    return marked


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: mark_gds.py IN.gds OUT.gds")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"mark_gds: no such file: {source}")

    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        sys.exit(f"mark_gds: cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"mark_gds: {source} has {len(tops)} top cells, expected one")

    marked = mark(layout)
    layout.write(str(target))
    print(f"mark_gds: rppd marked in {len(marked)} cells of {tops[0].name} ({' '.join(marked)}), written to {target}")


if __name__ == "__main__":
    main(sys.argv)
