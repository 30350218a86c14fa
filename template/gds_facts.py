import sys

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)


class FactError(Exception):
    pass


def micron(value, dbu):
    text = f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def box_text(box, dbu):
    return " ".join(micron(v, dbu) for v in (box.left, box.bottom, box.right, box.top))


def region(db, layout, cell, pair):
    index = layout.find_layer(pair[0], pair[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(reg, what):
    found = []
    for polygon in reg.each():
        if not polygon.is_box():
            raise FactError(f"{what} shape {polygon} is not a rectangle")
        found.append(polygon.bbox())
    return sorted(found, key=lambda b: (b.bottom, b.left))


def facts(db, path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FactError(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise FactError(f"{path} has no cell {cell_name}")
    dbu = layout.dbu

    boundary = region(db, layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise FactError(f"{cell_name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    edge = boundary.bbox()

    nwell = region(db, layout, cell, NWELL)
    if nwell.is_empty():
        raise FactError(f"{cell_name} has no NWell on {NWELL[0]}/{NWELL[1]}")

    psd = region(db, layout, cell, PSD)
    psd_boxes = boxes(psd, "pSD")
    if not psd_boxes:
        raise FactError(f"{cell_name} has no pSD on {PSD[0]}/{PSD[1]}")

    # Tie strips on the cell edges
    ties = {"ptap": [], "ntap": []}
    for polygon in region(db, layout, cell, ACTIV).each():
        box = polygon.bbox()
        if box.bottom < edge.bottom < box.top:
            kind = "ptap"
        elif box.bottom < edge.top < box.top:
            kind = "ntap"
        else:
            continue
        if not polygon.is_box():
            raise FactError(f"{kind} strip {polygon} is not a rectangle")
        strip = db.Region(box)
        in_psd = (strip - psd).is_empty()
        in_nwell = (strip - nwell).is_empty()
        if kind == "ptap" and (not in_psd or in_nwell):
            raise FactError(f"Activ strip {box} on the bottom edge is not p+ outside NWell")
        if kind == "ntap" and (in_psd or not in_nwell):
            raise FactError(f"Activ strip {box} on the top edge is not n+ inside NWell")
        ties[kind].append(box)
    for kind, found in ties.items():
        if len(found) != 1:
            raise FactError(f"{cell_name} has {len(found)} {kind} strips, expected one")

    # The kit draws each tie contact twice; the merge folds the copies
    cont = region(db, layout, cell, CONT)
    lines = [
        f"dbu {micron(1, dbu)}",
        f"boundary {box_text(edge, dbu)}",
        f"nwell {box_text(nwell.bbox(), dbu)}",
    ]
    lines += [f"psd {box_text(box, dbu)}" for box in psd_boxes]
    for kind in ("ptap", "ntap"):
        strip = ties[kind][0]
        lines.append(f"{kind} {box_text(strip, dbu)}")
        cuts = [b for b in boxes(cont, "Cont") if strip.contains(b.p1) and strip.contains(b.p2)]
        if not cuts:
            raise FactError(f"{cell_name} has no Cont on the {kind} strip")
        cuts.sort(key=lambda b: b.left)
        lines += [f"{kind}_contact {box_text(box, dbu)}" for box in cuts]
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: gds_facts.py GDS CELL", file=sys.stderr)
        return 2
    try:
        import klayout.db as db
    except ImportError as error:
        print(f"gds_facts.py: no klayout module in {sys.executable}: {error}", file=sys.stderr)
        return 1
    try:
        lines = facts(db, argv[1], argv[2])
    except FactError as error:
        print(f"gds_facts.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
