"""Guard ring test layouts"""

import pathlib

import klayout.db as db

TOP = "rfb_array"
UNIT = "xhigh_po_5p73"

POLY = (66, 20)
POLY_RESISTOR = (66, 13)
URPM = (79, 20)
PSDM = (94, 20)
TAP = (65, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_TEXT = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_TEXT = (69, 5)
MET2_PIN = (69, 16)

UNIT_WIDTH = 5.73
HEAD_LENGTH = 2.5
BODY_LENGTH = 10.0
UNIT_LENGTH = 2 * HEAD_LENGTH + BODY_LENGTH

RING_SPACE = 1.5
RING_WIDTH = 0.5
GAP_WIDTH = 0.6
CONTACT_PITCH = 0.5


def closed(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(0.0, 0.0)))
    return write(layout, folder, "closed")


def gap(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0), gap=True)
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(0.0, 0.0)))
    return write(layout, folder, "gap")


def wrong_label(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VDD", ring_label_point(unit_box(0.0, 0.0)))
    return write(layout, folder, "wrong_label")


def no_label(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    return write(layout, folder, "no_label")


def no_contact(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0), contacts=False)
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(0.0, 0.0)))
    return write(layout, folder, "no_contact")


def met2_label(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_met2_tie(layout, top, ring_inner(unit_box(0.0, 0.0)), via=True)
    return write(layout, folder, "met2_label")


def met2_no_via(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_met2_tie(layout, top, ring_inner(unit_box(0.0, 0.0)), via=False)
    return write(layout, folder, "met2_no_via")


def ring_in_subcell(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    ring = layout.create_cell("guard_ring")
    draw_ring(layout, ring, unit_box(0.0, 0.0))
    place(top, unit, 10.0, 20.0)
    place(top, ring, 10.0, 20.0)
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(10.0, 20.0)))
    return write(layout, folder, "ring_in_subcell")


def unit_outside(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    place(top, unit, UNIT_WIDTH + 2 * RING_SPACE + 2 * RING_WIDTH + 2.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(0.0, 0.0)))
    return write(layout, folder, "unit_outside")


def unit_outside_first(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    offset = UNIT_WIDTH + 2 * RING_SPACE + 2 * RING_WIDTH + 2.0
    place(top, unit, 0.0, 0.0)
    place(top, unit, offset, 0.0)
    draw_ring(layout, top, unit_box(offset, 0.0))
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(offset, 0.0)))
    return write(layout, folder, "unit_outside_first")


def no_resistor(folder):
    layout, top = new_layout()
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(0.0, 0.0)))
    return write(layout, folder, "no_resistor")


def two_top_cells(folder):
    layout, top = new_layout()
    unit = draw_unit(layout)
    place(top, unit, 0.0, 0.0)
    draw_ring(layout, top, unit_box(0.0, 0.0))
    draw_label(layout, top, MET1_TEXT, MET1_PIN, "VSS", ring_label_point(unit_box(0.0, 0.0)))
    layout.create_cell("spare")
    return write(layout, folder, "two_top_cells")


def truncated(folder):
    source = pathlib.Path(closed(folder))
    content = source.read_bytes()
    path = pathlib.Path(folder) / "truncated.gds"
    path.write_bytes(content[: len(content) // 2])
    return str(path)


def garbled(folder):
    path = pathlib.Path(folder) / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return str(path)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(TOP)


def write(layout, folder, name):
    path = pathlib.Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def insert_box(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def place(top, unit, x, y):
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))


def unit_box(x, y):
    return db.DBox(x, y, x + UNIT_WIDTH, y + UNIT_LENGTH)


def ring_inner(unit_outline):
    return unit_outline.enlarged(RING_SPACE, RING_SPACE)


def ring_label_point(unit_outline):
    inner = ring_inner(unit_outline)
    return db.DPoint(inner.center().x, inner.bottom - RING_WIDTH / 2)


def draw_label(layout, cell, text_layer, pin_layer, name, point):
    cell.shapes(layout.layer(*text_layer)).insert(db.DText(name, db.DTrans(point)))
    insert_box(layout, cell, pin_layer, db.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1))


def draw_met2_tie(layout, cell, inner, via):
    x = inner.left - RING_WIDTH / 2
    y = inner.center().y

    # run met2 over the left side of the ring and out to the label
    if via:
        insert_box(layout, cell, VIA, db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    insert_box(layout, cell, MET2, db.DBox(x - 4.0, y - 0.2, x + 0.2, y + 0.2))
    draw_label(layout, cell, MET2_TEXT, MET2_PIN, "VSS", db.DPoint(x - 3.8, y))


def draw_unit(layout):
    unit = layout.create_cell(UNIT)
    strip = db.DBox(0.0, 0.0, UNIT_WIDTH, UNIT_LENGTH)

    # draw the strip and its implants
    insert_box(layout, unit, POLY, strip)
    insert_box(layout, unit, POLY_RESISTOR, db.DBox(0.0, HEAD_LENGTH, UNIT_WIDTH, HEAD_LENGTH + BODY_LENGTH))
    insert_box(layout, unit, URPM, strip.enlarged(0.2, 0.2))
    insert_box(layout, unit, PSDM, strip.enlarged(0.11, 0.11))

    # draw both heads
    for bottom in (0.0, HEAD_LENGTH + BODY_LENGTH):
        head = db.DBox(0.0, bottom, UNIT_WIDTH, bottom + HEAD_LENGTH)
        insert_box(layout, unit, LI1, head.enlarged(-0.08, -0.08))
        insert_box(layout, unit, MET1, head.enlarged(-0.08, -0.08))
        for index in range(10):
            x = 0.3 + index * 0.55
            insert_box(layout, unit, LICON, db.DBox(x, bottom + 0.25, x + 0.19, bottom + 2.25))
            for step in range(4):
                y = bottom + 0.4 + step * 0.5
                insert_box(layout, unit, MCON, db.DBox(x + 0.01, y, x + 0.18, y + 0.17))
    return unit


def draw_ring(layout, cell, unit_outline, gap=False, contacts=True):
    inner = ring_inner(unit_outline)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    gap_box = db.DBox(
        inner.center().x - GAP_WIDTH / 2, inner.top, inner.center().x + GAP_WIDTH / 2, outer.top
    )

    # split the ring into four sides
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    if gap:
        top_side = sides.pop(1)
        sides.append(db.DBox(top_side.left, top_side.bottom, gap_box.left, top_side.top))
        sides.append(db.DBox(gap_box.right, top_side.bottom, top_side.right, top_side.top))

    # draw tap and implant only where the tap runs
    for side in sides:
        insert_box(layout, cell, TAP, side)
        insert_box(layout, cell, PSDM, side.enlarged(0.125, 0.125))

    # keep li1 and met1 closed so only the tap carries the gap
    metal_sides = sides + [gap_box] if gap else sides
    for layer in (LI1, MET1):
        for side in metal_sides:
            insert_box(layout, cell, layer, side)

    # step contacts along the centre line of each side
    if not contacts:
        return
    for center in ring_contact_points(inner):
        if gap and gap_box.enlarged(0.2, 0.2).contains(center):
            continue
        insert_box(layout, cell, LICON, db.DBox(center, center).enlarged(0.085, 0.085))
        insert_box(layout, cell, MCON, db.DBox(center, center).enlarged(0.085, 0.085))


def ring_contact_points(inner):
    half = RING_WIDTH / 2
    points = []
    count_x = int(inner.width() / CONTACT_PITCH)
    count_y = int(inner.height() / CONTACT_PITCH)
    for index in range(count_x + 1):
        x = inner.left + index * CONTACT_PITCH
        points.append(db.DPoint(x, inner.bottom - half))
        points.append(db.DPoint(x, inner.top + half))
    for index in range(1, count_y):
        y = inner.bottom + index * CONTACT_PITCH
        points.append(db.DPoint(inner.left - half, y))
        points.append(db.DPoint(inner.right + half, y))
    return points
