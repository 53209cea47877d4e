"""ain_pad: the five drawn leaves, their buses and the bond pad, as one hard macro with its LEF."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import DRAWING, LABEL, PIN, box, index, new_layout, port  # noqa: E402
from lef import abstract  # noqa: E402

# The buses, the PAD route and every strap on the pulse's path are sized for
# the whole 1.33 A, or 133 mA a clamp unit, at the PAD route's density of
# 66 mA per um of met3. With met3 0.845 um thick that is 78 mA/um^2, which
# gives 28 mA per um of met1 or met2, 66 mA per um of met4, 98 mA per um of
# met5 (1.26 um), 1.75 mA a via, 3.1 mA a via2 or via3 and 50 mA a via4.
LEAVES = ("rc_detector", "trigger_inverter", "clamp_unit", "primary_diodes", "secondary_guard")
GRID = 0.005
DBU = 0.001

# floorplan, from the core edge (y = 0) out to the bond pad
WIDTH = 75.0
DETECTOR_Y = 1.0
HOOKUP = 2.3  # detector ports to the first row of units
UNIT_GAP = 0.4  # between units, and between facing VSS rails
COLUMNS = 4
GUARD_X = 12.0
GUARD_STACKS = 2.4  # room for the guard's supply stacks under it
GUARD_TO_DIODES = 1.2
TOP_MARGIN = 0.5

# A metal that reaches a side edge is the same net at the same height on both
# sides, so an abutted neighbour merges with it. Every other piece keeps half
# its spacing from the edge.
INSET = 0.2
INSET_MET5 = 0.8

# bond pad
# The passivation opening is 2.7 um inside the met5 and the via4 ring lies outside the
# opening, as in the kit's bare pad. The pad is 59 um, a little under the
# kit's 60.8 um, so that the met5 strips beside it can carry the diodes' current.
PAD_SIZE = 59.0
GLASS_INSIDE = 2.7

# A VDD strap island on met4 is 9 um long, so that the VSS plate keeps 8 um
# necks between the islands for the VSS current that crosses a VDD rail line.
ISLAND = 9.0

# routes without pulse current, the clamp gate (17 mA while it charges) and CORE
GATE_ROUTE = 0.8
CORE_ROUTE = 0.5
CORE_X = 0.4

# cut size, pitch and inset inside its metal
CUTS = {
    "via": (0.15, 0.32, 0.085),
    "via2": (0.2, 0.4, 0.085),
    "via3": (0.2, 0.4, 0.09),
    "via4": (0.8, 1.6, 0.31),
}
CUT_ABOVE = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
METALS = ("met1", "met2", "met3", "met4", "met5")
WIDE_SPACE = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4, "met5": 1.6}


def snap(value):
    return round(value / GRID) * GRID


def to_region(*boxes):
    """Rectangles in um, as one merged region in database units."""
    found = db.Region()
    for shape in boxes:
        found.insert(db.DBox(*shape).to_itype(DBU) if isinstance(shape, tuple) else shape.to_itype(DBU))
    return found.merged()


def grown(region, distance):
    return region.sized(round(distance / DBU))


def opened(region, width):
    """The region without the pieces narrower than width."""
    half = round(width / 2 / DBU)
    return region.sized(-half).sized(half) & region


def cut_boxes(name, area, inset=None):
    """The cuts of a centred array inside a DBox, on the 5 nm grid."""
    size, pitch, margin = CUTS[name]
    margin = margin if inset is None else inset
    left, bottom, right, top = area.left + margin, area.bottom + margin, area.right - margin, area.top - margin

    def starts(low, high):
        count = int((high - low - size) / pitch + 1e-6) + 1
        if high - low < size:
            return []
        first = snap((low + high) / 2 - ((count - 1) * pitch + size) / 2)
        return [first + n * pitch for n in range(count)]

    return [db.DBox(x, y, x + size, y + size) for x in starts(left, right) for y in starts(bottom, top)]


def cut_array(cell, layout, name, area, inset=None):
    """A centred array of cuts inside a DBox, on the 5 nm grid."""
    for cut in cut_boxes(name, area, inset):
        box(cell, layout, name, cut.left, cut.bottom, cut.right, cut.top)


def stack(cell, layout, lowest, highest, area):
    """Metal on every level from lowest to highest over a DBox, with cut arrays between."""
    levels = METALS[METALS.index(lowest):METALS.index(highest) + 1]
    for metal in levels:
        box(cell, layout, metal, area.left, area.bottom, area.right, area.top)
    for metal in levels[:-1]:
        cut_array(cell, layout, CUT_ABOVE[metal], area)


def draw_region(cell, layout, name, region):
    cell.shapes(index(layout, name)).insert(region)


class Leaf:
    """A drawn block read from its GDS, with its ports from the pin shapes under its labels."""

    def __init__(self, layout, folder, name):
        path = Path(folder) / f"{name}.gds"
        self.name = name
        self.present = path.exists()
        if not self.present:
            return
        source = db.Layout()
        source.read(str(path))
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source.cell(name))
        self.cell.flatten(True)
        self.layout = layout
        self.bbox = self.cell.dbbox()
        self.pins = {}
        for metal in LABEL:
            shapes = [shape.dbox for shape in self.cell.shapes(layout.layer(*PIN[metal])).each() if shape.is_box()]
            for text in self.cell.shapes(layout.layer(*LABEL[metal])).each():
                if text.is_text():
                    where = text.dtext.trans.disp.to_p()
                    for shape in shapes:
                        if shape.contains(where):
                            self.pins.setdefault(text.text_string, []).append((metal, shape))

    def metal(self, name):
        """All of one metal of the leaf, in its own um."""
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*DRAWING[name])))


class Placed:
    """A leaf placed in the top cell by a DTrans."""

    def __init__(self, top, leaf, trans):
        self.leaf = leaf
        self.trans = trans
        top.insert(db.DCellInstArray(leaf.cell.cell_index(), trans))
        self.bbox = leaf.bbox.transformed(trans)

    def pins(self, name, metal=None):
        found = [(layer, shape.transformed(self.trans)) for layer, shape in self.leaf.pins.get(name, [])
                 if metal in (None, layer)]
        if not found:
            raise ValueError(f"{self.leaf.name} has no {name} pin on {metal or 'any metal'}")
        return found

    def pin(self, name, metal=None):
        return self.pins(name, metal)[0][1]

    def metal(self, name):
        return self.leaf.metal(name).transformed(self.trans.to_itype(DBU))


def draw(layout, folder, name="ain_pad", channel=0.0, core_route=True):
    """The protection's floorplan in a new top cell, with its pins and the places a variant builds on.

    channel: met2 left off the outer side of the VSS side bus, for signals that pass the diodes.
    core_route: CORE runs down the left margin to the core edge.
    """
    top = layout.create_cell(name)
    leaves = {name: Leaf(layout, folder, name) for name in LEAVES}
    missing = [name for name, leaf in leaves.items() if not leaf.present]
    if missing:
        raise FileNotFoundError(f"missing leaves in {folder}: {', '.join(missing)}")
    detector, inverter, unit = leaves["rc_detector"], leaves["trigger_inverter"], leaves["clamp_unit"]
    diodes, guard = leaves["primary_diodes"], leaves["secondary_guard"]
    islands = []  # VDD on met4, which the VSS plate keeps clear of
    keepouts = []  # other met4 in the VSS plate's area

    # detector at the core edge, ports up
    detector_x = snap((WIDTH - detector.bbox.width()) / 2 - detector.bbox.left)
    detector_top = DETECTOR_Y + detector.bbox.height()
    placed_detector = Placed(top, detector, db.DTrans(db.DTrans.M0, db.DVector(
        detector_x, detector_top + detector.bbox.bottom)))
    keepouts.append(placed_detector.metal("met4"))

    # rows A (VDD rail down), B and C (mirrored onto B's VDD rail)
    unit_width, unit_height = unit.bbox.width(), unit.bbox.height()
    array_left = snap((WIDTH - COLUMNS * unit_width - (COLUMNS - 1) * UNIT_GAP) / 2)
    columns = [array_left + k * (unit_width + UNIT_GAP) for k in range(COLUMNS)]
    row_a = snap(detector_top + HOOKUP)
    row_b = row_a + unit_height + UNIT_GAP
    row_c = row_b + unit_height
    array_top = row_c + unit_height
    rows = [(row_a, True, columns[2:]), (row_b, False, columns), (row_c, True, columns)]
    units = []
    for bottom, mirrored, lefts in rows:
        row = []
        for x in lefts:
            if mirrored:
                trans = db.DTrans(db.DTrans.M0, db.DVector(x - unit.bbox.left, bottom + unit.bbox.top))
            else:
                trans = db.DTrans(db.DVector(x - unit.bbox.left, bottom - unit.bbox.bottom))
            row.append(Placed(top, unit, trans))
        units.append(row)

    # inverter in row A's first two slots, bars upright, pins down
    turned = db.DTrans(db.DTrans.M45, db.DVector(0, 0))
    extent = inverter.bbox.transformed(turned)
    driver = Placed(top, inverter, db.DTrans(db.DTrans.M45, db.DVector(
        snap(array_left - extent.left), snap(row_a + (unit_height - extent.height()) / 2 - extent.bottom))))

    # gate across each row
    for row in units:
        for left, right in zip(row, row[1:]):
            gate = left.pin("GATE", "met1")
            start = gate_bar(left, gate, "right")
            finish = right.pin("GATE", "met1")
            box(top, layout, "met1", start.right - 0.1, gate.bottom, finish.left + 0.1, gate.top)

    # gate from the inverter to row A, under the hookup stacks
    gate_pin = min((shape for _, shape in driver.pins("GATE", "met2")), key=lambda shape: shape.bottom)
    first = units[0][0].pin("GATE", "met1")
    run = (snap(detector_top + 1.3), snap(detector_top + 1.3) + GATE_ROUTE)
    landing = db.DBox(first.left - 0.675, first.bottom, first.left - 0.275, first.top)
    box(top, layout, "met2", gate_pin.left, run[0], gate_pin.right, gate_pin.bottom + 0.5)
    box(top, layout, "met2", gate_pin.left, run[0], landing.right, run[1])
    box(top, layout, "met2", landing.left, run[0], landing.right, landing.top)
    box(top, layout, "met1", landing.left, landing.bottom, first.right, landing.top)
    cut_array(top, layout, "via", landing)

    # gate up the right margin to rows B and C
    route_x = (WIDTH - 0.55 - GATE_ROUTE, WIDTH - 0.55)
    heights = []
    for row in units:
        gate = row[-1].pin("GATE", "met1")
        bar = gate_bar(row[-1], gate, "right")
        box(top, layout, "met1", bar.right - 0.1, gate.bottom, route_x[1], gate.top)
        cut_array(top, layout, "via", db.DBox(route_x[0], gate.bottom, route_x[1], gate.top))
        heights += [gate.bottom, gate.top]
    box(top, layout, "met2", route_x[0], min(heights), route_x[1], max(heights))

    # TRIG over the inverter on met3, down to the detector on met4
    trig_pin = driver.pin("TRIG", "met2")
    detector_trig = placed_detector.pin("TRIG", "met4")
    band = (detector_top + 0.3, detector_top + 1.1)
    box(top, layout, "met3", trig_pin.left, band[0], trig_pin.right, trig_pin.top)
    cut_array(top, layout, "via2", trig_pin)
    box(top, layout, "met3", detector_trig.left, band[0], trig_pin.right, band[1])
    hookup = db.DBox(detector_trig.left, band[0], detector_trig.right, band[1] + 0.8)
    box(top, layout, "met3", hookup.left, hookup.bottom, hookup.right, hookup.top)
    box(top, layout, "met4", detector_trig.left, detector_trig.bottom, detector_trig.right, hookup.top)
    cut_array(top, layout, "via3", hookup)
    keepouts.append(to_region((detector_trig.left, detector_trig.bottom, detector_trig.right, hookup.top)))

    # detector supplies
    vdd_pin = placed_detector.pin("VDD", "met1")
    middle = (vdd_pin.left + vdd_pin.right) / 2
    vdd_stack = db.DBox(snap(middle - 1.0), snap(detector_top + 0.3), snap(middle + 1.0), snap(detector_top + 2.3))
    box(top, layout, "met1", vdd_pin.left, vdd_pin.bottom, vdd_pin.right, vdd_stack.bottom + 0.5)
    stack(top, layout, "met1", "met4", vdd_stack)
    cut_array(top, layout, "via4", vdd_stack, inset=0.19)
    islands.append(vdd_stack)
    vss_pin = placed_detector.pin("VSS", "met3")
    cut_array(top, layout, "via3", vss_pin)

    # inverter supplies
    low_vss = min((shape for _, shape in driver.pins("VSS", "met2")), key=lambda shape: shape.bottom)
    box(top, layout, "met3", low_vss.left, low_vss.bottom, low_vss.right, low_vss.top)
    cut_array(top, layout, "via2", low_vss)
    cut_array(top, layout, "via3", low_vss)
    low_vdd = min((shape for _, shape in driver.pins("VDD", "met2")), key=lambda shape: shape.bottom)
    vdd_island = db.DBox(low_vdd.left, snap(low_vdd.top - 1.6), low_vdd.right, low_vdd.top)
    cut_array(top, layout, "via2", low_vdd)
    stack(top, layout, "met3", "met4", vdd_island)
    cut_array(top, layout, "via4", vdd_island, inset=0.19)
    islands.append(vdd_island)

    # unit straps, VSS to met4 and VDD through islands to met5
    for row in units:
        for placed in row:
            cut_array(top, layout, "via3", placed.pin("VSS", "met3"))
    lines = [[placed.pin("VDD", "met3") for placed in units[0]]]
    lines.append([placed.pin("VDD", "met3") + above.pin("VDD", "met3") for placed, above in zip(units[1], units[2])])
    for line in lines:
        for rail in line:
            centre = (rail.left + rail.right) / 2
            island = db.DBox(snap(centre - ISLAND / 2), snap(rail.bottom - 0.4), snap(centre + ISLAND / 2),
                             snap(rail.top + 0.4 if rail.height() > 2 else rail.top + 0.8))
            box(top, layout, "met4", island.left, island.bottom, island.right, island.top)
            cut_array(top, layout, "via3", island & rail)
            cut_array(top, layout, "via4", island, inset=0.19)
            islands.append(island)

    # guard above the array, PAD up and CORE left; diodes under the pad
    turned = db.DTrans(db.DTrans.M135, db.DVector(0, 0))
    extent = guard.bbox.transformed(turned)
    guard_y = snap(array_top + GUARD_STACKS)
    placed_guard = Placed(top, guard, db.DTrans(db.DTrans.M135, db.DVector(snap(GUARD_X - extent.left),
                                                                      snap(guard_y - extent.bottom))))
    diodes_y = snap(placed_guard.bbox.top + GUARD_TO_DIODES)
    diodes_x = snap((WIDTH - diodes.bbox.width()) / 2 - diodes.bbox.left)
    placed_diodes = Placed(top, diodes, db.DTrans(db.DVector(diodes_x, diodes_y - diodes.bbox.bottom)))
    height = snap(placed_diodes.bbox.top + TOP_MARGIN)

    # PAD to R_ser
    # The tongue carries only the few mA that R_ser passes, so it is the pin's width.
    plate = placed_diodes.pin("PAD", "met4")
    guard_pad = placed_guard.pin("PAD", "met3")
    tongue = db.DBox(guard_pad.left, guard_pad.bottom, guard_pad.right, plate.bottom + 0.5)
    box(top, layout, "met4", tongue.left, tongue.bottom, tongue.right, tongue.top)
    cut_array(top, layout, "via3", guard_pad)
    keepouts.append(to_region(tongue))

    # guard supplies
    for name in ("VDD", "VSS"):
        pin = placed_guard.pin(name, "met2")
        centre = (pin.left + pin.right) / 2
        foot = db.DBox(snap(centre - 0.8), snap(array_top + 0.5), snap(centre + 0.8), snap(array_top + 2.1))
        box(top, layout, "met2", snap(centre - 0.25), foot.top - 0.5, snap(centre + 0.25), pin.top)
        stack(top, layout, "met2", "met4", foot)
        if name == "VDD":
            cut_array(top, layout, "via4", foot, inset=0.19)
            islands.append(foot)

    # CORE down the left margin
    core = placed_guard.pin("CORE", "met2")
    core_pin = None
    if core_route:
        box(top, layout, "met2", CORE_X, core.bottom, core.right, core.top)
        box(top, layout, "met2", CORE_X, 0, CORE_X + CORE_ROUTE, core.top)
        core_pin = db.DBox(CORE_X, 0, CORE_X + CORE_ROUTE, 1.0)

    # side buses from the diodes
    # Each of the diodes' 2.7 um bars carries only 0.5 A, so strips on met1 to
    # met4 beside it, and on met5 beside the pad, make up the 1.33 A where the
    # current leaves the diodes.
    vss_bar = placed_diodes.pin("VSS", "met4")
    vdd_bar = placed_diodes.pin("VDD", "met4")
    if vss_bar.left - INSET < 0.5 or WIDTH - INSET - vdd_bar.right < 0.5:
        raise ValueError("the diodes leave no room beside their bars for the side buses")
    band_bottom = snap(array_top + 0.5)
    left_side = db.DBox(INSET, band_bottom, vss_bar.right, vss_bar.top)
    right_side = db.DBox(vdd_bar.left, band_bottom, WIDTH - INSET, vdd_bar.top)
    low_metals = snap(core.top + 1.0)
    for side, bar in ((left_side, vss_bar), (right_side, vdd_bar)):
        # the cuts keep 0.1 um more from the bar, whose own cuts sit at its edges
        beside = db.DBox(side.left, bar.bottom, bar.left - 0.1, side.top) if side is left_side \
            else db.DBox(bar.right + 0.1, bar.bottom, side.right, side.top)
        for metal in METALS[:4]:
            low = low_metals if metal in ("met1", "met2") and side is left_side else side.bottom
            carved = side is left_side and metal == "met2"
            box(top, layout, metal, side.left + channel if carved else side.left, low, side.right, side.top)
            # the cuts above and below the carved met2 keep to it
            left = side.left + channel if side is left_side and metal in ("met1", "met2") else side.left
            if metal != "met4":
                cut_array(top, layout, CUT_ABOVE[metal], db.DBox(max(left, beside.left), beside.bottom,
                                                                 beside.right, beside.top))
                cut_array(top, layout, CUT_ABOVE[metal], db.DBox(left, low, side.right, bar.bottom - 0.1))
    keepouts.append(to_region(right_side))

    # bond pad with its via4 ring
    pad_middle = (plate.bottom + plate.top) / 2
    pad = db.DBox(snap(WIDTH / 2 - PAD_SIZE / 2), snap(pad_middle - PAD_SIZE / 2),
                  snap(WIDTH / 2 + PAD_SIZE / 2), snap(pad_middle + PAD_SIZE / 2))
    box(top, layout, "met5", pad.left, pad.bottom, pad.right, pad.top)
    opening = pad.enlarged(-GLASS_INSIDE, -GLASS_INSIDE)
    box(top, layout, "glass", opening.left, opening.bottom, opening.right, opening.top)
    ring = to_region(pad) - to_region(opening)
    for piece in ring.decompose_trapezoids_to_region().each():
        cut_array(top, layout, "via4", piece.bbox().to_dtype(DBU), inset=0.31)

    # met5 strips beside the pad
    vss_strip = db.DBox(INSET_MET5, band_bottom, snap(pad.left - 1.6), vss_bar.top)
    vdd_strip = db.DBox(snap(pad.right + 1.6), band_bottom, WIDTH - INSET_MET5, vdd_bar.top)
    box(top, layout, "met5", vss_strip.left, vss_strip.bottom, vss_strip.right, vss_strip.top)
    cut_array(top, layout, "via4", db.DBox(vss_strip.left, vss_strip.bottom, vss_strip.right, vss_bar.bottom - 0.5),
              inset=0.31)
    cut_array(top, layout, "via4", db.DBox(vss_strip.left, vss_bar.bottom - 0.5, vss_bar.right + 0.12, vss_strip.top))
    cut_array(top, layout, "via4", db.DBox(vdd_bar.left - 0.12, vdd_strip.bottom, vdd_strip.right, vdd_strip.top))

    # VDD plate on met5
    edge_top = snap(vss_strip.bottom - 1.6)
    vdd_top = snap(pad.bottom - 1.6)
    vdd_plate = to_region((0, snap(detector_top - 0.7), WIDTH, edge_top),
                          (INSET_MET5, edge_top, WIDTH - INSET_MET5, vdd_top), vdd_strip)
    vdd_plate -= grown(to_region(vss_strip), 1.6) + grown(to_region(pad), 1.6)
    draw_region(top, layout, "met5", opened(vdd_plate, 1.6))

    # VSS plate on met4
    vss_plate = to_region((vss_pin.left - 1.0, snap(vss_pin.bottom - 0.5), WIDTH, row_a),
                          (0, row_a, WIDTH, array_top),
                          (INSET, array_top, WIDTH - INSET, snap(placed_diodes.bbox.bottom - 0.3)),
                          db.DBox(INSET, band_bottom, vss_bar.right, vss_bar.bottom + 0.5))
    diodes_met4 = placed_diodes.metal("met4")
    own_bar = diodes_met4.interacting(to_region(vss_bar))
    keepouts.append(diodes_met4 - own_bar)
    blocked = db.Region()
    for region in [to_region(*islands)] + keepouts:
        blocked += grown(region, WIDE_SPACE["met4"])
    draw_region(top, layout, "met4", opened(vss_plate - blocked, 0.3))

    # pins, labelled by the caller
    pins = {"PAD": [("met5", pad)], "CORE": [("met2", core_pin)] if core_pin else [], "VDD": [], "VSS": []}
    for left in (0.0, WIDTH - 2.0):
        pins["VDD"].append(("met5", db.DBox(left, snap(detector_top - 0.7), left + 2.0, edge_top)))
        pins["VSS"].append(("met4", db.DBox(left, row_a, left + 2.0, array_top)))
    plan = {"pad": pad, "left_side": left_side, "right_side": right_side, "vss_strip": vss_strip,
            "vdd_strip": vdd_strip, "guard": placed_guard, "diodes": placed_diodes, "core": core,
            "array_top": array_top}
    return top, pins, height, plan


def label(top, layout, pins):
    """Port labels on the pins' own metal, in the pins' order."""
    for name, shapes in pins.items():
        for metal, shape in shapes:
            port(top, layout, metal, name, shape.left, shape.bottom, shape.right, shape.top)


def gate_bar(placed, gate, side):
    """The unit's vertical gate bar on met1 at one side, found from its metal at the GATE pin's height."""
    met1 = placed.metal("met1")
    probe = to_region(db.DBox(placed.bbox.left, gate.bottom, placed.bbox.right, gate.top))
    pieces = [polygon.bbox().to_dtype(DBU) for polygon in (met1 & probe).each()]
    if side == "right":
        return max(pieces, key=lambda piece: piece.right)
    return min(pieces, key=lambda piece: piece.left)


def main(path):
    path = Path(path)
    layout = new_layout()
    top, pins, height, _ = draw(layout, path.parent)
    label(top, layout, pins)
    if not top.dbbox().inside(db.DBox(0, 0, WIDTH, height)):
        raise ValueError(f"the drawing {top.dbbox()} leaves the cell of {WIDTH} by {height} um")
    layout.write(str(path))
    entries = [("PAD", "INOUT", "SIGNAL", pins["PAD"]), ("CORE", "INOUT", "SIGNAL", pins["CORE"]),
               ("VDD", "INOUT", "POWER", pins["VDD"]), ("VSS", "INOUT", "GROUND", pins["VSS"])]
    path.with_suffix(".lef").write_text(abstract(top, entries, WIDTH, height))


if __name__ == "__main__":
    main(sys.argv[1])
