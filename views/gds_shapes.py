import sys

BOUNDARY = (189, 4)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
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


def pieces_of(region):
    return sorted(region.each(), key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right, str(p)))


def square_nanometres(area, dbu):
    return round(area * (dbu * 1000) ** 2)


def corner(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu * 1000:g}, {box.bottom * dbu * 1000:g}) nm"


# Numbers of the pieces that share area with the polygon
def overlapping(db, polygon, pieces):
    box = polygon.bbox()
    found = []
    for number, piece in enumerate(pieces, 1):
        if box.overlaps(piece.bbox()) and not (db.Region(polygon) & db.Region(piece)).is_empty():
            found.append(number)
    return found


class Joins:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, keys):
        roots = [self.find(key) for key in keys]
        for root in roots[1:]:
            if root != roots[0]:
                self.parent[root] = roots[0]

    def groups(self, keys):
        found = {}
        for key in keys:
            found.setdefault(self.find(key), []).append(key)
        return list(found.values())


def cut(db, piece, dbu, what):
    boxes = rectangles([piece], dbu, what)
    if not covers(db, boxes, db.Region(piece), dbu):
        raise Refused(f"{what} could not be cut into rectangles")
    return boxes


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

    # routing pieces
    metal1 = pieces_of(layer_region(db, layout, cell, METAL1))
    metal2 = pieces_of(layer_region(db, layout, cell, METAL2))
    via1 = pieces_of(layer_region(db, layout, cell, VIA1))
    for name, pieces in (("metal1", metal1), ("metal2", metal2), ("via1", via1)):
        for number, piece in enumerate(pieces, 1):
            for rectangle in cut(db, piece, dbu, f"{name.capitalize()} piece {number}"):
                lines.append(f"{name} {number} " + " ".join(map(str, rectangle)))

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
            under = [str(n) for n, polygon in enumerate(metal1, 1) if polygon.inside(point)]
            x = text.x * dbu * 1000
            y = text.y * dbu * 1000
            lines.append(f"label {{{text.string}}} {x:.3f} {y:.3f} {{{' '.join(under)}}}")

    # WIRES
    # A wire is the Metal1 and Metal2 that Via1 joins, which a pin holds whole.
    wires = Joins()
    via_owner = {}
    for number, via in enumerate(via1, 1):
        below = overlapping(db, via, metal1)
        above = overlapping(db, via, metal2)
        for layer, found in (("Metal1", below), ("Metal2", above)):
            if not found:
                raise Refused(f"Via1 piece {number} at {corner(via, dbu)} lands on no {layer}")
        keys = [("metal1", n) for n in below] + [("metal2", n) for n in above]
        wires.join(keys)
        via_owner[number] = keys[0]
    routing = [("metal1", n) for n in range(1, len(metal1) + 1)] + [("metal2", n) for n in range(1, len(metal2) + 1)]
    groups = sorted((sorted(group) for group in wires.groups(routing)), key=lambda g: (g[0][0] != "metal1", g[0][1]))
    wire_of = {}
    for number, group in enumerate(groups, 1):
        for key in group:
            wire_of[key] = number
    vias_of = {}
    for via, key in via_owner.items():
        vias_of.setdefault(wire_of[key], []).append(via)

    # NODES
    # Wires are joined further through Cont to GatPoly and to diffusion, which is
    # Activ outside GatPoly. A node's gate area is its GatPoly over Activ.
    activ = layer_region(db, layout, cell, ACTIV)
    gatpoly = layer_region(db, layout, cell, GATPOLY)
    poly = pieces_of(gatpoly)
    diffusion = pieces_of((activ - gatpoly).merged())
    nodes = Joins()
    for key in routing:
        nodes.join([key, ("wire", wire_of[key])])
    for contact in layer_region(db, layout, cell, CONT).each():
        keys = [(name, n) for name, pieces in (("metal1", metal1), ("poly", poly), ("diffusion", diffusion))
                for n in overlapping(db, contact, pieces)]
        nodes.join(keys)
    gate_area = {n: square_nanometres((db.Region(piece) & activ).area(), dbu) for n, piece in enumerate(poly, 1)}
    diffusion_area = {n: square_nanometres(piece.area(), dbu) for n, piece in enumerate(diffusion, 1)}

    keys = [("wire", n) for n in range(1, len(groups) + 1)]
    keys += [("poly", n) for n in gate_area] + [("diffusion", n) for n in diffusion_area]
    found = []
    for group in nodes.groups(keys):
        members = sorted(n for kind, n in group if kind == "wire")
        if not members:
            continue
        gate = sum(gate_area[n] for kind, n in group if kind == "poly")
        drain = sum(diffusion_area[n] for kind, n in group if kind == "diffusion")
        found.append((members, gate, drain))

    for number, group in enumerate(groups, 1):
        parts = [[n for kind, n in group if kind == "metal1"], [n for kind, n in group if kind == "metal2"],
                 sorted(vias_of.get(number, []))]
        lines.append(f"wire {number} " + " ".join("{" + " ".join(map(str, part)) + "}" for part in parts))
    for number, (members, gate, drain) in enumerate(sorted(found), 1):
        lines.append(f"node {number} {gate} {drain} {{{' '.join(map(str, members))}}}")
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
