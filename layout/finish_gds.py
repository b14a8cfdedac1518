import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def finish(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # rppd bodies with their contact heads, as Magic wrote them
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        sys.exit(f"{path}: no rppd body (PolyRes {POLYRES[0]}/{POLYRES[1]}) found")
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    resistors = (poly + bodies).merged().interacting(bodies)

    # Rppd.d wants EXTBlock 0.18 um round the resistor poly, the same reach as its pSD
    block = resistors.sized(round(ENCLOSURE_UM / layout.dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: finish_gds.py CELL.gds")
    finish(sys.argv[1])
