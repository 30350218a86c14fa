import os
import sys

import klayout.db as db

# Magic grows pSD from each device and leaves 0.12 um steps that fail pSD.b
# once cells abut, so every pSD shape is replaced by the template's bands.
PSD = (14, 0)
BOUNDARY = (189, 4)


def main(gds, cell_name, x_extend, bands):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"psd_bands: no cell {cell_name} in {gds}")
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or cell.shapes(boundary).is_empty():
        sys.exit(f"psd_bands: {gds} has no prBoundary")
    box = cell.bbox_per_layer(boundary)
    psd = layout.layer(*PSD)
    cell.shapes(psd).clear()
    dbu = layout.dbu
    extend = round(x_extend / dbu)
    for y0, y1 in bands:
        cell.shapes(psd).insert(db.Box(box.left - extend, round(y0 / dbu), box.right + extend, round(y1 / dbu)))
    layout.write(gds + ".tmp.gds")
    os.replace(gds + ".tmp.gds", gds)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: psd_bands.py GDS CELL X_EXTEND Y0:Y1 [Y0:Y1 ...]")
    try:
        bands = [tuple(float(v) for v in band.split(":")) for band in sys.argv[4:]]
        main(sys.argv[1], sys.argv[2], float(sys.argv[3]), bands)
    except ValueError as error:
        sys.exit(f"psd_bands: {error}")
