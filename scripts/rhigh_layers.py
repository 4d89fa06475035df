"""Adds EXTBlock (111/0) and nSD (7/0) over every rhigh body in a GDS written by Magic, in place.

Run with the kit's KLayout Python after Magic: $PYTHON_EXE scripts/rhigh_layers.py FILE.gds
The layers are drawn as the kit's KLayout rhigh PCell draws them for a straight resistor: nSD over
pSD's own boxes, the body and both heads grown by Rhi.c, and EXTBlock over the heads grown by Rhi.c
and over the body grown across by Sal.c.
"""
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

HEAD_UM = 0.43      # GatPoly from the body to the contact's far side (Cnt.a + Cnt.d + Rhi.d)
IMPLANT_UM = 0.18   # Rhi.c
SALBLOCK_UM = 0.2   # Sal.c


def fail(message):
    print(f"rhigh_layers: {message}", file=sys.stderr)
    sys.exit(1)


# Magic writes rppd and rhigh with the same layers, so an rhigh body is told apart by its cell,
# which the layout names after the device (rhigh_w0p5_l33p8).
def is_rhigh(cell):
    return cell.name.lower().startswith("rhigh")


def heads(body, gatpoly, depth):
    """The GatPoly heads at the two ends of a straight body, and whether the body runs along y."""
    for vertical in (True, False):
        if vertical:
            ends = [db.Box(body.left, body.bottom - depth, body.right, body.bottom),
                    db.Box(body.left, body.top, body.right, body.top + depth)]
        else:
            ends = [db.Box(body.left - depth, body.bottom, body.left, body.top),
                    db.Box(body.right, body.bottom, body.right + depth, body.top)]
        found = [gatpoly & db.Region(end) for end in ends]
        if all(not part.is_empty() for part in found):
            return [part.bbox() for part in found], vertical
    return None, None


def layers_for(body, head_boxes, vertical, implant, salblock):
    poly = db.Region(body) + db.Region(head_boxes[0]) + db.Region(head_boxes[1])
    nsd = db.Region(poly.bbox().enlarged(implant, implant))
    extblock = db.Region()
    for head in head_boxes:
        extblock.insert(head.enlarged(implant, implant))
    across = (salblock, 0) if vertical else (0, salblock)
    extblock.insert(body.enlarged(*across))
    return nsd, extblock.merged()


def add_layers(layout):
    dbu = layout.dbu
    depth = round(HEAD_UM / dbu)
    implant = round(IMPLANT_UM / dbu)
    salblock = round(SALBLOCK_UM / dbu)
    indexes = {name: layout.layer(*pair) for name, pair in
               (("gatpoly", GATPOLY), ("nsd", NSD), ("extblock", EXTBLOCK), ("polyres", POLYRES))}
    bodies = 0
    for cell in layout.each_cell():
        if not is_rhigh(cell):
            continue
        gatpoly = db.Region(cell.shapes(indexes["gatpoly"])).merged()
        for polygon in db.Region(cell.shapes(indexes["polyres"])).merged().each():
            if not polygon.is_box():
                fail(f"rhigh body in {cell.name} at {polygon.bbox()} is not straight")
            body = polygon.bbox()
            head_boxes, vertical = heads(body, gatpoly, depth)
            if head_boxes is None:
                fail(f"rhigh body in {cell.name} at {body} has no GatPoly head at each end")
            nsd, extblock = layers_for(body, head_boxes, vertical, implant, salblock)
            for name, wanted in (("nsd", nsd), ("extblock", extblock)):
                missing = wanted - db.Region(cell.shapes(indexes[name]))
                cell.shapes(indexes[name]).insert(missing)
            bodies += 1
    return bodies


def main(argv):
    if len(argv) != 2:
        fail("usage: rhigh_layers.py FILE.gds")
    path = Path(argv[1])
    if not path.is_file():
        fail(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    bodies = add_layers(layout)
    # a layout with no rhigh is not written again, so it stays exactly as it was
    if bodies:
        layout.write(str(path))
    print(f"rhigh_layers: {bodies} rhigh bodies in {path}")


if __name__ == "__main__":
    main(sys.argv)
