# Resistor layers for Magic's GDS

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (52, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# grow of the resistor body into EXTBlock and the implants (um)
BODY_GROW = 0.18
# closes the notch between the body implant and the guard ring's pSD (pSD.b)
PSD_CLOSE = 0.16


def main(source, target, expected):
    layout = db.Layout()
    layout.read(source)
    dbu = layout.dbu
    layers = {name: layout.layer(*number) for name, number in
              [("gatpoly", GATPOLY), ("polyres", POLYRES), ("salblock", SALBLOCK),
               ("psd", PSD), ("nsd", NSD), ("extblock", EXTBLOCK)]}

    patched = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue

        # find the body: poly that touches the salicide block
        poly = db.Region(cell.shapes(layers["gatpoly"])) + db.Region(cell.shapes(layers["polyres"]))
        salblock = db.Region(cell.shapes(layers["salblock"]))
        body = poly.merged().interacting(salblock)
        if body.is_empty():
            sys.exit(f"gds_post: no resistor body in {cell.name}")
        marker = body.sized(round(BODY_GROW / dbu))

        # add EXTBlock, pSD and for rhigh nSD
        cell.shapes(layers["extblock"]).insert(marker)
        close = round(PSD_CLOSE / dbu)
        implant = (db.Region(cell.shapes(layers["psd"])) + marker).merged().sized(close).sized(-close)
        cell.shapes(layers["psd"]).clear()
        cell.shapes(layers["psd"]).insert(implant)
        if kind == "rhigh":
            cell.shapes(layers["nsd"]).insert(marker)
        print(f"gds_post: {cell.name}: EXTBlock and implants added")
        patched += 1

    if patched != expected:
        sys.exit(f"gds_post: patched {patched} resistor cells, expected {expected}")
    layout.write(target)
    print(f"gds_post: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: gds_post.py SOURCE.gds TARGET.gds RESISTOR_CELLS")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
