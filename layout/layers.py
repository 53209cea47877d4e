"""SKY130 GDS layers (layer, purpose), from the kit's KLayout layer properties and Magic tech file."""

import math

import klayout.db as db

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "glass": (76, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
}

# port text on the label purpose, over a shape on the pin purpose
LABEL = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PIN = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}


def new_layout():
    """A layout in um with a 1 nm database unit, as the kit's GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def index(layout, name):
    return layout.layer(*DRAWING[name])


def box(cell, layout, name, left, bottom, right, top):
    """A rectangle on a drawing layer, corners in um."""
    cell.shapes(index(layout, name)).insert(db.DBox(left, bottom, right, top))


def to_origin(cell, layout):
    """Moves every shape of a flat cell so that its lower left corner is the origin."""
    area = cell.dbbox()
    shift = db.DTrans(db.DVector(-area.left, -area.bottom))
    for layer in layout.layer_indexes():
        cell.shapes(layer).transform(shift)


def port(cell, layout, metal, text, left, bottom, right, top):
    """A port: the pin shape and its text at the centre, on a metal already drawn there."""
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(left, bottom, right, top))
    centre = db.DTrans(db.DVector((left + right) / 2, (bottom + top) / 2))
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.DText(text, centre))


def cuts(start, stop, size, pitch):
    """Lower edges of a centred row of cuts that fits in [start, stop], on the 5 nm grid."""
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    if count < 1:
        return []
    first = (start + stop) / 2 - ((count - 1) * pitch + size) / 2
    first = round(first / 0.005) * 0.005
    return [first + i * pitch for i in range(count)]


def cut_array(cell, layout, name, left, bottom, right, top, size, pitch):
    """A centred array of square cuts inside a rectangle."""
    for x in cuts(left, right, size, pitch):
        for y in cuts(bottom, top, size, pitch):
            box(cell, layout, name, x, y, x + size, y + size)


# tap rings, 0.41 um wide, contacted on li1 and met1
TAP = 0.41
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
IMPLANT_OVER = 0.125


def ring(cell, layout, left, bottom, right, top):
    """A contacted tap ring, outer edges given; returns the inner box."""
    sides = [
        (left, bottom, right, bottom + TAP),
        (left, top - TAP, right, top),
        (left, bottom, left + TAP, top),
        (right - TAP, bottom, right, top),
    ]
    for side in sides:
        for name in ("tap", "li1", "met1"):
            box(cell, layout, name, *side)

    # contacts, kept clear of the corners
    for y in (bottom, top - TAP):
        cut_array(cell, layout, "licon", left + 0.12, y + 0.12, right - 0.12, y + TAP - 0.12,
                  CUT, LICON_PITCH)
        cut_array(cell, layout, "mcon", left + 0.12, y + 0.12, right - 0.12, y + TAP - 0.12,
                  CUT, MCON_PITCH)
    for x in (left, right - TAP):
        cut_array(cell, layout, "licon", x + 0.12, bottom + TAP + 0.12, x + TAP - 0.12,
                  top - TAP - 0.12, CUT, LICON_PITCH)
        cut_array(cell, layout, "mcon", x + 0.12, bottom + TAP + 0.12, x + TAP - 0.12,
                  top - TAP - 0.12, CUT, MCON_PITCH)
    return left + TAP, bottom + TAP, right - TAP, top - TAP


def ring_implants(cell, layout, outer, inner, ring_layer, core_layer):
    """The ring's implant around the tap, and the other one over everything inside."""
    left, bottom, right, top = outer
    a, b, c, d = inner
    grow = IMPLANT_OVER
    box(cell, layout, ring_layer, left - grow, bottom - grow, right + grow, b + grow)
    box(cell, layout, ring_layer, left - grow, d - grow, right + grow, top + grow)
    box(cell, layout, ring_layer, left - grow, b + grow, a + grow, d - grow)
    box(cell, layout, ring_layer, c - grow, b + grow, right + grow, d - grow)
    box(cell, layout, core_layer, a + grow, b + grow, c - grow, d - grow)
