"""primary_diodes: D_dn and D_up as stripes between tap fingers, PAD on a met4 plate over both."""

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import box, index, new_layout, port, to_origin  # noqa: E402

# Every piece on a current path is sized for the whole 1.33 A TLP at the
# density of the cell's PAD route, 66 mA per um of met3. With met3 0.845 um
# thick that is 78 mA/um^2, which gives 7.8 mA per um of li1 (0.1 um),
# 28 mA per um of met1 or met2 (0.36 um), 66 mA per um of met3 or met4,
# 2.25 mA a licon or mcon (0.17 um square), 1.75 mA a via (0.15 um) and
# 3.1 mA a via2 or via3 (0.2 um).
DIODE_MARK = (81, 23)

# stripes, with 0.5 um of well from every junction edge to its tap
STRIPE = 0.5
LENGTH = 30.5
GAP = 0.5

# D_dn: 20 N+ stripes of 66.5 mA each, between P+ tap fingers on VSS
DOWN_STRIPES = 20
DOWN_TAP = 1.5
DOWN_PITCH = STRIPE + 2 * GAP + DOWN_TAP

# D_up: 10 P+ stripes of 133 mA each, between N+ tap fingers on VDD
UP_STRIPES = 10
UP_TAP = 4.2
UP_PITCH = STRIPE + 2 * GAP + UP_TAP

# A tap finger hands its whole current to the bar at its end, 66.5 mA from
# D_dn and 133 mA from D_up, so its met1 and met2 are 1.3 and 2.7 um wide
# (73 and 151 mA). A PAD finger only carries current down from the plate,
# and one column of each cut along 30 um takes at least 150 mA, so the PAD
# fingers are kept narrow, which keeps them far from the rails.
DOWN_RAIL = 1.3
UP_RAIL = 2.7
PAD_FINGER = 0.4
DOWN_TAP_ROWS = 1
UP_TAP_ROWS = 2

# rings, well and bars, from the left edge of the VSS bar
BAR = 2.7
BAR_TAP_INSET = 0.3
GUARD = 1.0
WELL_GAP = 1.2
WELL_OVER_TAP = 0.3
IMPLANT_OVER = GAP / 2

# cuts: size, pitch, and the enclosure kept around an array
CUTS = {
    "licon": (0.17, 0.34, 0.12),
    "mcon": (0.17, 0.36, 0.1),
    "via": (0.15, 0.32, 0.09),
    "via2": (0.2, 0.4, 0.1),
    "via3": (0.2, 0.4, 0.1),
}
LI_OVER_LICON = 0.08
GRID = 0.005
DBU = 0.001


def snap(value):
    return round(value / GRID) * GRID


def positions(start, stop, size, pitch):
    """Lower edges of a centred row of cuts that fits in [start, stop]."""
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    if count < 1:
        return []
    first = snap((start + stop) / 2 - ((count - 1) * pitch + size) / 2)
    return [first + i * pitch for i in range(count)]


def cut_array(cell, layout, name, left, bottom, right, top):
    """A centred array of cuts, kept inside the rectangle by its enclosure."""
    size, pitch, inset = CUTS[name]
    for x in positions(left + inset, right - inset, size, pitch):
        for y in positions(bottom + inset, top - inset, size, pitch):
            box(cell, layout, name, x, y, x + size, y + size)


def cut_rows(cell, layout, name, left, right, centre, rows):
    """Rows of cuts along x, centred on y = centre, spaced at the cut's pitch."""
    size, pitch, inset = CUTS[name]
    for row in range(rows):
        low = snap(centre - (rows * pitch - (pitch - size)) / 2 + row * pitch)
        for x in positions(left + inset, right - inset, size, pitch):
            box(cell, layout, name, x, low, x + size, low + size)


def strap(cell, layout, left, right, centre, rows):
    """Licons under a narrow li1 strip along x, and mcons over it."""
    size, pitch, _ = CUTS["licon"]
    half = (rows * pitch - (pitch - size)) / 2 + LI_OVER_LICON
    cut_rows(cell, layout, "licon", left, right, centre, rows)
    box(cell, layout, "li1", left, snap(centre - half), right, snap(centre + half))
    cut_rows(cell, layout, "mcon", left, right, centre, rows)


def stack(cell, layout, metals, left, bottom, right, top):
    """The metals listed over one rectangle, with full cut arrays between each pair."""
    above = {"met1": "via", "met2": "via2", "met3": "via3"}
    for metal in metals:
        box(cell, layout, metal, left, bottom, right, top)
    for lower in metals[:-1]:
        cut_array(cell, layout, above[lower], left, bottom, right, top)


def region(boxes):
    """Rectangles in um merged into one region in database units."""
    result = db.Region()
    for left, bottom, right, top in boxes:
        result.insert(db.DBox(left, bottom, right, top).to_itype(DBU))
    return result.merged()


def grow(shapes, distance):
    return shapes.sized(round(distance / DBU))


def diode(cell, layout, columns, base, pitch, tap, stripes, rail, tap_rows):
    """Stripes between tap fingers, the ring's sides, and the metal of both nets.

    columns: x spans of the ring side under the bar, the stripes, the guard
    side and the rail fingers' metal. Returns the stripes and the taps as regions.
    """
    outer, stripe_span, guard, rail_span = columns
    ring = (min(outer[0], guard[0]), max(outer[1], guard[1]))
    if outer[0] < guard[0]:
        rail_vias = (outer[1], rail_span[1])
    else:
        rail_vias = (rail_span[0], outer[0])
    marker = layout.layer(*DIODE_MARK)
    taps = []
    stripe_boxes = []

    # tap fingers with their rails, and the stripes between them with their PAD fingers
    for k in range(stripes + 1):
        bottom = base + k * pitch
        middle = bottom + tap / 2
        taps.append((ring[0], bottom, ring[1], bottom + tap))
        strap(cell, layout, ring[0], ring[1], middle, tap_rows)
        for metal in ("met1", "met2"):
            box(cell, layout, metal, rail_span[0], middle - rail / 2, rail_span[1], middle + rail / 2)
        cut_array(cell, layout, "via", rail_vias[0], middle - rail / 2, rail_vias[1], middle + rail / 2)
        if k == stripes:
            break

        low = bottom + tap + GAP
        stripe = (stripe_span[0], low, stripe_span[1], low + STRIPE)
        stripe_boxes.append(stripe)
        box(cell, layout, "diff", *stripe)
        cell.shapes(marker).insert(db.DBox(*stripe))
        centre = low + STRIPE / 2
        strap(cell, layout, stripe_span[0], stripe_span[1], centre, 1)
        stack(cell, layout, ["met1", "met2", "met3"], stripe_span[0], centre - PAD_FINGER / 2,
              stripe_span[1], centre + PAD_FINGER / 2)

    # ring sides: the outer one under its bar, the guard facing the other diode
    top = base + stripes * pitch + tap
    for left, right in (outer, guard):
        taps.append((left, base, right, top))
        box(cell, layout, "li1", left, base, right, top)
        for k in range(stripes):
            bottom = base + k * pitch + tap
            cut_array(cell, layout, "licon", left, bottom, right, bottom + pitch - tap)
            cut_array(cell, layout, "mcon", left, bottom, right, bottom + pitch - tap)
    box(cell, layout, "met1", guard[0], base, guard[1], top)
    for tap_box in taps:
        box(cell, layout, "tap", *tap_box)
    return region(stripe_boxes), region(taps)


def draw(layout):
    cell = layout.create_cell("primary_diodes")

    # x of each column, from the left edge of the VSS bar
    down_outer = (BAR_TAP_INSET, BAR)
    down_stripes = (BAR + GAP, BAR + GAP + LENGTH)
    down_guard = (down_stripes[1] + GAP, down_stripes[1] + GAP + GUARD)
    well_left = down_guard[1] + WELL_GAP
    up_guard = (well_left + WELL_OVER_TAP, well_left + WELL_OVER_TAP + GUARD)
    up_stripes = (up_guard[1] + GAP, up_guard[1] + GAP + LENGTH)
    up_outer = (up_stripes[1] + GAP, up_stripes[1] + GAP + BAR - BAR_TAP_INSET)
    right_edge = up_outer[1] + BAR_TAP_INSET

    # D_dn from y = 0, and D_up centred on it
    down_height = DOWN_STRIPES * DOWN_PITCH + DOWN_TAP
    up_height = UP_STRIPES * UP_PITCH + UP_TAP
    up_base = snap((down_height - up_height) / 2)
    down_stripe_region, down_taps = diode(
        cell, layout, (down_outer, down_stripes, down_guard, (0, down_guard[1])),
        0, DOWN_PITCH, DOWN_TAP, DOWN_STRIPES, DOWN_RAIL, DOWN_TAP_ROWS)
    up_stripe_region, up_taps = diode(
        cell, layout, (up_outer, up_stripes, up_guard, (up_guard[0], right_edge)),
        up_base, UP_PITCH, UP_TAP, UP_STRIPES, UP_RAIL, UP_TAP_ROWS)

    # implants meet halfway between each junction and its tap
    nsdm = grow(down_stripe_region, IMPLANT_OVER)
    psdm = db.Region(grow(down_taps, IMPLANT_OVER).bbox()) - nsdm
    up_psdm = grow(up_stripe_region, IMPLANT_OVER)
    up_nsdm = db.Region(grow(up_taps, IMPLANT_OVER).bbox()) - up_psdm
    cell.shapes(index(layout, "nsdm")).insert(nsdm + up_nsdm)
    cell.shapes(index(layout, "psdm")).insert(psdm + up_psdm)
    cell.shapes(index(layout, "nwell")).insert(db.Region(grow(up_taps, WELL_OVER_TAP).bbox()))

    # VSS and VDD bars on met1 to met4 along the left and right edges
    # A bar takes 1.33 A up through 918 via2 and 918 via3 but is only 2.7 um
    # wide, so the cell's rail must meet it along its whole outer edge, where
    # the current crosses at 22 mA per um of bar. Fed from one end, a bar
    # would need 10 um of met3 and met4.
    bottom = min(DOWN_TAP / 2 - DOWN_RAIL / 2, up_base + UP_TAP / 2 - UP_RAIL / 2)
    top = max(down_height - DOWN_TAP / 2 + DOWN_RAIL / 2,
              up_base + up_height - UP_TAP / 2 + UP_RAIL / 2)
    vss_bar = (0, bottom, BAR, top)
    vdd_bar = (up_outer[0], bottom, right_edge, top)
    for bar in (vss_bar, vdd_bar):
        stack(cell, layout, ["met1", "met2", "met3", "met4"], *bar)

    # PAD plate on met4 over both diodes, joined to every PAD finger's met3;
    # 61 um across, it takes 4 A from any side
    plate = (down_stripes[0], bottom, up_stripes[1], top)
    box(cell, layout, "met4", *plate)
    for stripes in (down_stripe_region, up_stripe_region):
        for stripe in stripes.each():
            area = stripe.bbox().to_dtype(DBU)
            centre = area.center().y
            cut_rows(cell, layout, "via3", area.left, area.right, centre, 1)

    # ports
    port(cell, layout, "met4", "PAD", *plate)
    port(cell, layout, "met4", "VSS", *vss_bar)
    port(cell, layout, "met4", "VDD", *vdd_bar)

    to_origin(cell, layout)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    layout.write(sys.argv[1])
