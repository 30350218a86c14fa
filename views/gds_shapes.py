import sys

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_TEXTS = [(8, 0), (8, 1), (8, 2), (8, 25)]
METAL2 = (10, 0)
VIA1 = (19, 0)
GRID = 5  # nm


class Refused(Exception):
    pass


def nanometres(value, dbu, what):
    nm = value * dbu * 1000
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID:
        raise Refused(f"{what} has a coordinate of {nm:g} nm, off the {GRID} nm grid")
    return whole


# RECTANGLES
# Horizontal bands between vertex heights, cut where the winding count of the
# vertical edges changes; a span that repeats in the next band is extended.
def band_spans(edges, bottom, top):
    crossing = sorted((x, turn) for x, low, high, turn in edges if low <= bottom and high >= top)
    spans = []
    count = 0
    for x, turn in crossing:
        before = count
        count += turn
        if before == 0 and count != 0:
            start = spans.pop()[0] if spans and spans[-1][1] == x else x
        elif before != 0 and count == 0:
            spans.append((start, x))
    return spans


def rectangles(polygons, dbu, what):
    edges = []
    heights = set()
    for polygon in polygons:
        for edge in polygon.each_edge():
            x1, y1 = nanometres(edge.p1.x, dbu, what), nanometres(edge.p1.y, dbu, what)
            x2, y2 = nanometres(edge.p2.x, dbu, what), nanometres(edge.p2.y, dbu, what)
            if y1 == y2:
                continue
            if x1 != x2:
                raise Refused(f"{what} has a slanted edge from ({x1}, {y1}) to ({x2}, {y2}) nm")
            edges.append((x1, min(y1, y2), max(y1, y2), 1 if y2 > y1 else -1))
            heights.update((y1, y2))

    heights = sorted(heights)
    done = []
    rising = {}
    for bottom, top in zip(heights, heights[1:]):
        spans = band_spans(edges, bottom, top)
        for (left, right), start in rising.items():
            if (left, right) not in spans:
                done.append((left, start, right, bottom))
        rising = {span: rising.get(span, bottom) for span in spans}
    for (left, right), start in rising.items():
        done.append((left, start, right, heights[-1]))
    return sorted(done)


# The rectangles must not overlap, so their summed area is compared as well.
def covers(db, boxes, region, dbu):
    scale = 1 / (dbu * 1000)
    rebuilt = db.Region()
    summed = 0
    for x0, y0, x1, y1 in boxes:
        box = db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))
        rebuilt.insert(box)
        summed += box.area()
    return (rebuilt ^ region).is_empty() and summed == region.area()


# READING
def layer_region(db, layout, cell, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def report(db, path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise Refused(f"{path} holds no cell {cell_name}")
    dbu = layout.dbu
    lines = [f"cell {cell_name}"]

    index = layout.find_layer(*BOUNDARY)
    drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if drawn.is_empty():
        raise Refused(f"{cell_name} in {path} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    boundary = drawn.merged()
    if drawn.count() != 1 or boundary.count() != 1 or not boundary[0].is_box():
        raise Refused(f"{cell_name} in {path} has a prBoundary that is not one rectangle")
    box = boundary.bbox()
    corners = [nanometres(v, dbu, "prBoundary") for v in (box.left, box.bottom, box.right, box.top)]
    lines.append("boundary " + " ".join(map(str, corners)))

    # Metal1 pieces
    metal1 = layer_region(db, layout, cell, METAL1)
    pieces = sorted(metal1.each(), key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right, str(p)))
    for number, polygon in enumerate(pieces, 1):
        what = f"Metal1 piece {number}"
        boxes = rectangles([polygon], dbu, what)
        if not covers(db, boxes, db.Region(polygon), dbu):
            raise Refused(f"{what} could not be cut into rectangles")
        for rectangle in boxes:
            lines.append(f"metal1 {number} " + " ".join(map(str, rectangle)))

    # labels
    # Only the top cell's labels name ports, as sign-off reads them.
    for key in METAL1_TEXTS:
        index = layout.find_layer(*key)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            if not text.string or any(c.isspace() or c in "{}" for c in text.string):
                raise Refused(f"label '{text.string}' on {key[0]}/{key[1]} cannot name a net")
            point = db.Point(text.x, text.y)
            under = [str(n) for n, polygon in enumerate(pieces, 1) if polygon.inside(point)]
            x = text.x * dbu * 1000
            y = text.y * dbu * 1000
            lines.append(f"label {{{text.string}}} {x:.3f} {y:.3f} {{{' '.join(under)}}}")

    for name, key in (("metal2", METAL2), ("via1", VIA1)):
        region = layer_region(db, layout, cell, key)
        boxes = rectangles(list(region.each()), dbu, name.capitalize())
        if not covers(db, boxes, region, dbu):
            raise Refused(f"{name.capitalize()} could not be cut into rectangles")
        for rectangle in boxes:
            lines.append(f"{name} " + " ".join(map(str, rectangle)))
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: gds_shapes.py GDS CELL", file=sys.stderr)
        return 2
    try:
        import klayout.db as db
    except ImportError as error:
        print(f"gds_shapes: no klayout module in {sys.executable}: {error}", file=sys.stderr)
        return 1
    try:
        lines = report(db, argv[1], argv[2])
    except Refused as error:
        print(f"gds_shapes: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
