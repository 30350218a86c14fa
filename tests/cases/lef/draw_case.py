import sys

CASES = (
    "two_pins", "floating_label", "split_port", "shared_piece", "unlabelled_port",
    "other_cell", "no_boundary", "two_boundaries", "off_grid", "slanted",
    "narrow", "short", "shifted", "ring", "joined", "joined_twice", "shared_net",
    "pass_input", "floating_gate", "no_drain", "stray_via",
)


def fail(message):
    print(f"draw_case: {message}", file=sys.stderr)
    sys.exit(2)


def draw(db, case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("u" if case == "other_cell" else "t")
    boundary = layout.layer(189, 4)
    metal1 = layout.layer(8, 0)
    pin1 = layout.layer(8, 2)
    text1 = layout.layer(8, 25)
    metal2 = layout.layer(10, 0)
    via1 = layout.layer(19, 0)
    activ = layout.layer(1, 0)
    gatpoly = layout.layer(5, 0)
    cont = layout.layer(6, 0)
    joined = case in ("joined", "joined_twice", "shared_net")

    # frame
    frames = {"narrow": (0, 0, 900, 3780), "short": (0, 0, 960, 3700), "shifted": (480, 0, 1440, 3780)}
    if case != "no_boundary":
        cell.shapes(boundary).insert(db.Box(*frames.get(case, (0, 0, 960, 3780))))
    if case == "two_boundaries":
        cell.shapes(boundary).insert(db.Box(0, 3780, 960, 7560))

    # pin A, an L from two overlapping boxes or a ring
    if case == "ring":
        ring = db.Polygon(db.Box(100, 1000, 340, 2000))
        ring.insert_hole(db.Box(180, 1200, 260, 1800))
        cell.shapes(metal1).insert(ring)
    else:
        cell.shapes(metal1).insert(db.Box(100, 1000, 260, 2000))
        cell.shapes(metal1).insert(db.Box(100, 1800, 500, 2000))
    if case == "shared_net":
        cell.shapes(text1).insert(db.Text("A", db.Trans(780, 2700)))
    elif case != "unlabelled_port":
        cell.shapes(text1).insert(db.Text("A", db.Trans(180, 1400)))

    # device under A's gate, 0.13 by 0.30 um, drain 0.57 by 0.30 um to X
    cell.shapes(activ).insert(db.Box(100, 3350, 900, 3650))
    cell.shapes(gatpoly).insert(db.Box(200, 1820, 330, 3750))
    if case != "floating_gate":
        cell.shapes(cont).insert(db.Box(220, 1860, 310, 1950))
    if case != "no_drain":
        cell.shapes(cont).insert(db.Box(740, 3450, 820, 3530))

    # source 0.10 by 0.30 um, joined to A through Metal2
    if case == "pass_input":
        cell.shapes(metal1).insert(db.Box(100, 3350, 180, 3650))
        cell.shapes(cont).insert(db.Box(110, 3460, 170, 3540))
        cell.shapes(metal2).insert(db.Box(100, 1850, 260, 3610))
        cell.shapes(via1).insert(db.Box(110, 1860, 250, 1990))
        cell.shapes(via1).insert(db.Box(110, 3400, 170, 3600))

    # pin X, labelled on the pin layer, in two bars joined on Metal2 for the joined cases
    if joined:
        cell.shapes(metal1).insert(db.Box(700, 500, 860, 1500))
        cell.shapes(metal1).insert(db.Box(700, 2300, 860, 3600))
        cell.shapes(metal2).insert(db.Box(690, 1300, 870, 2500))
        cell.shapes(via1).insert(db.Box(700, 1320, 860, 1480))
        cell.shapes(via1).insert(db.Box(700, 2320, 860, 2480))
    else:
        cell.shapes(metal1).insert(db.Box(700, 500, 860, 3600))
    cell.shapes(pin1).insert(db.Box(700, 500, 860, 3000))
    x_label = {"floating_label": (600, 3500), "shared_piece": (400, 1900)}.get(case, (780, 1000))
    cell.shapes(pin1).insert(db.Text("X", db.Trans(*x_label)))
    if case == "split_port":
        cell.shapes(text1).insert(db.Text("X", db.Trans(460, 800)))
    if case == "joined_twice":
        cell.shapes(text1).insert(db.Text("X", db.Trans(780, 2700)))

    # inner wires, one bare and one with a net label
    if case == "slanted":
        points = [db.Point(*p) for p in ((380, 300), (540, 300), (540, 1500), (380, 1340))]
        cell.shapes(metal1).insert(db.Polygon(points))
    else:
        left = 382 if case == "off_grid" else 380
        cell.shapes(metal1).insert(db.Box(left, 300, 540, 1500))
    cell.shapes(metal1).insert(db.Box(380, 2300, 540, 3200))
    cell.shapes(text1).insert(db.Text("n1", db.Trans(460, 2700)))

    # strap over both wires
    cell.shapes(metal2).insert(db.Box(360, 300, 560, 3300))
    cell.shapes(via1).insert(db.Box(365, 1300, 555, 1490))
    cell.shapes(via1).insert(db.Box(365, 2400, 555, 2590))
    if case == "stray_via":
        cell.shapes(via1).insert(db.Box(700, 3000, 860, 3190))

    layout.write(path)


def main(argv):
    if len(argv) != 3 or argv[1] not in CASES:
        fail(f"usage: draw_case.py CASE OUT.gds, CASE one of {' '.join(CASES)}")
    try:
        import klayout.db as db
    except ImportError as error:
        fail(f"no klayout module in {sys.executable}: {error}")
    draw(db, argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
