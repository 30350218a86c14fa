import sys


def fail(message):
    print(f"same_geometry: {message}", file=sys.stderr)
    sys.exit(2)


def shapes(db, path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{path} has no cell {cell_name}")

    regions = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[key] = region
        found = []
        shape_iter = cell.begin_shapes_rec(index)
        while not shape_iter.at_end():
            shape = shape_iter.shape()
            if shape.is_text():
                text = shape.text.transformed(shape_iter.trans())
                found.append((text.string, text.x, text.y))
            shape_iter.next()
        if found:
            texts[key] = sorted(found)
    cells = sorted(layout.cell(index).name for index in cell.called_cells())
    return regions, texts, cells


def main(argv):
    if len(argv) != 4:
        fail("usage: same_geometry.py A.gds B.gds CELL")
    try:
        import klayout.db as db
    except ImportError as error:
        fail(f"no klayout module in {sys.executable}: {error}")

    first, second, cell_name = argv[1:]
    regions_a, texts_a, cells_a = shapes(db, first, cell_name)
    regions_b, texts_b, cells_b = shapes(db, second, cell_name)

    differences = []
    for key in sorted(set(regions_a) | set(regions_b)):
        a = regions_a.get(key, db.Region())
        b = regions_b.get(key, db.Region())
        xor = a ^ b
        if not xor.is_empty():
            differences.append(f"layer {key[0]}/{key[1]} differs by {xor.area() * 1e-6:.4f} um2 around {xor.bbox()}")
    for key in sorted(set(texts_a) | set(texts_b)):
        if texts_a.get(key, []) != texts_b.get(key, []):
            differences.append(f"labels on {key[0]}/{key[1]} differ: {texts_a.get(key, [])} against {texts_b.get(key, [])}")
    if cells_a != cells_b:
        differences.append(f"subcells differ: {cells_a} against {cells_b}")

    if differences:
        print("\n".join(differences))
        return 1
    print("same")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
