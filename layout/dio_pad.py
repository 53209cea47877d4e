"""dio_pad: the protection of ain_pad, the output driver beyond the bond pad and the receiver beside the guard."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ain_pad import (CUTS, DBU, WIDTH, Leaf, Placed, cut_array, cut_boxes, draw as draw_protection,  # noqa: E402
                     label, snap, to_region)
from layers import box, new_layout  # noqa: E402
from lef import abstract  # noqa: E402

# The driver carries up to 0.85 A of a pad pulse (its PMOS under PS with the
# well lumps shorted), so the PAD landing and the stage rails are sized at the
# protection's densities: 66 mA per um of met3 or met4, 98 mA per um of met5,
# 3.1 mA a via3 and 50 mA a via4.

# A, OE and DS pass the diodes on met2 beside the VSS side bus, which gives up
# this much of its met2 for them (27 mA of its 1.33 A at 28 mA per um).
CHANNEL = 0.98
TRACK = 0.14
TRACK_PITCH = 0.28
MARGIN_X = 0.2  # first track, at the side buses' inset

# the driver's rails, reached beside it and under its lower edge
STAGE_COLUMN = 1.2  # the driver's own stage column on met3, at each side
UNDER_DRIVER = 1.0
PAD_REACH = 0.5  # the PAD column overlaps the diodes' PAD plate
TRUNK_HEIGHT = 13.0  # via3s over the driver's PAD trunk up to this height

# floorplan beyond the protection
DRIVER_GAP = 2.0  # the driver's high-voltage N-well 2.1 um from the diodes' N-well
TOP_MARGIN = 0.5
RECEIVER_GAP = 1.3  # guard's N-well to the receiver's
RECEIVER_RISE = 0.3  # above the array's top edge

# receiver signals run left under the guard on met1, below its own met1
UNDER_GUARD = 108.1
RUN_RISE = 0.5  # first run above the array's top edge
JOG_CLEAR = 0.3

# A, OE and DS run under the driver, above the side buses' ends
GAP_RUN = 0.35
GAP_PITCH = 0.4

# core-edge pins, in the free corner left of the detector
PIN_HEIGHT = 1.0
PIN_PITCH = 0.46
PIN_WIDTH = 0.3
PIN_X = 0.2
FAN_LOW = 2.0
FAN_PITCH = 0.5

CORE_SIGNALS = ("A", "OE", "DS")
RECEIVER_SIGNALS = ("Y", "IE", "PU", "PD")


def draw(layout, folder):
    top, pins, protection_top, plan = draw_protection(layout, folder, name="dio_pad", channel=CHANNEL,
                                                        core_route=False)
    driver_leaf = Leaf(layout, folder, "output_driver")
    receiver_leaf = Leaf(layout, folder, "input_receiver")
    missing = [leaf.name for leaf in (driver_leaf, receiver_leaf) if not leaf.present]
    if missing:
        raise FileNotFoundError(f"missing leaves in {folder}: {', '.join(missing)}")

    # driver as a band beyond the bond pad
    driver_x = snap((WIDTH - driver_leaf.bbox.width()) / 2 - driver_leaf.bbox.left)
    driver_y = snap(protection_top + DRIVER_GAP - driver_leaf.bbox.bottom)
    driver = Placed(top, driver_leaf, db.DTrans(db.DVector(driver_x, driver_y)))
    height = snap(driver.bbox.top + TOP_MARGIN)

    # receiver in the band above the array, right of the guard
    guard = plan["guard"]
    receiver_x = snap(guard.bbox.right + RECEIVER_GAP - receiver_leaf.bbox.left)
    receiver_y = snap(plan["array_top"] + RECEIVER_RISE - receiver_leaf.bbox.bottom)
    receiver = Placed(top, receiver_leaf, db.DTrans(db.DVector(receiver_x, receiver_y)))
    if receiver.bbox.right > plan["right_side"].left - 0.3 or receiver.bbox.top > plan["diodes"].bbox.bottom - 0.3:
        raise ValueError(f"the receiver {receiver.bbox} leaves its band")

    connect_pad(top, layout, plan, driver)
    connect_stage(top, layout, plan, driver)
    connect_receiver(top, layout, plan, receiver)
    tracks = route_signals(top, layout, plan, driver, receiver)

    for name, metal, shape in tracks:
        pins[name] = [(metal, shape)]
    return top, pins, height


def net_metal(placed, metal, pin):
    """The placed leaf's pieces of one metal that touch one of its pins."""
    pins = to_region(*[shape for layer, shape in placed.pins(pin) if layer == metal])
    return placed.metal(metal).interacting(pins)


def cuts_over(top, layout, name, region, avoid):
    """Cut arrays over every rectangle of a region, leaving out cuts that would touch a cut already there."""
    keep_clear = avoid.sized(round(CUTS[name][0] / DBU))
    for piece in region.decompose_trapezoids_to_region().each():
        for cut in cut_boxes(name, piece.bbox().to_dtype(DBU)):
            if keep_clear.interacting(to_region(cut)).is_empty():
                box(top, layout, name, cut.left, cut.bottom, cut.right, cut.top)


def connect_pad(top, layout, plan, driver):
    """The diodes' PAD plate up to the driver's PAD trunk on met4, with met5 over it."""
    trunk = net_metal(driver, "met3", "PAD")
    bar = driver.pin("PAD", "met3")
    column = db.DBox(bar.left, plan["diodes"].bbox.top - PAD_REACH, bar.right, bar.bottom + TRUNK_HEIGHT)
    box(top, layout, "met4", column.left, column.bottom, column.right, column.top)
    cuts_over(top, layout, "via3", trunk & to_region(column), driver.metal("via3"))
    tongue = db.DBox(column.left, plan["pad"].top - 2.0, column.right, column.top)
    box(top, layout, "met5", tongue.left, tongue.bottom, tongue.right, tongue.top)
    cut_array(top, layout, "via4", db.DBox(column.left, plan["pad"].top + 0.5, column.right, column.top),
              inset=0.31)


def connect_stage(top, layout, plan, driver):
    """Side buses up beside and under the driver onto its stage rails, feeds and well ports."""
    via2 = driver.metal("via2")
    bottom = plan["left_side"].top - 0.5

    # VSS side: a met3 column beside the driver's VSS_STAGE column, a met3 strip under its VSS plate,
    # met4 and met5 over the column, and PWELL_BOOST on a met4 strap
    side = plan["left_side"]
    vss = net_metal(driver, "met3", "VSS_STAGE")
    column_top = driver.pin("VSS", "met2").top + 0.1
    reach = vss.bbox().to_dtype(DBU)
    column = db.DBox(side.left, bottom, snap(driver.bbox.left + STAGE_COLUMN), column_top)
    strip = db.DBox(side.left, snap(driver.bbox.bottom - UNDER_DRIVER), reach.right, driver.bbox.bottom + 0.3)
    for shape in (column, strip):
        box(top, layout, "met3", shape.left, shape.bottom, shape.right, shape.top)
    upper = db.DBox(side.left, bottom, side.right, column_top)
    box(top, layout, "met4", upper.left, upper.bottom, upper.right, upper.top)
    cuts_over(top, layout, "via3", to_region(db.DBox(column.left, side.top, column.right, column.top)),
              driver.metal("via3"))
    five = plan["vss_strip"]
    box(top, layout, "met5", five.left, five.top - 0.5, five.right, column_top)
    cut_array(top, layout, "via4", db.DBox(five.left, five.top, min(five.right, upper.right), column_top), inset=0.31)
    for pin in ("VSS", "PWELL_BASE"):
        cuts_over(top, layout, "via2", net_metal(driver, "met2", pin) & to_region(column), via2)
    well = driver.pin("PWELL_BOOST", "met3")
    box(top, layout, "met4", side.left, well.bottom, well.right, well.top)
    cut_array(top, layout, "via3", well)

    # VDD side: the bus up over the driver's VDD_STAGE column and under its foot, met4 and met5 over it
    side = plan["right_side"]
    vdd = net_metal(driver, "met3", "VDD_STAGE")
    foot = vdd & to_region(db.DBox(driver.bbox.left, driver.bbox.bottom, driver.bbox.right, driver.bbox.bottom + 0.5))
    foot_box = foot.bbox().to_dtype(DBU)
    column = db.DBox(side.left, bottom, side.right, driver.pin("VDD_STAGE", "met3").top)
    strip = db.DBox(foot_box.left, snap(driver.bbox.bottom - UNDER_DRIVER), side.right, driver.bbox.bottom + 0.3)
    for shape in (column, strip):
        box(top, layout, "met3", shape.left, shape.bottom, shape.right, shape.top)
    box(top, layout, "met4", column.left, column.bottom, column.right, column.top)
    mine = to_region(db.DBox(column.left, side.top, column.right, column.top))
    cuts_over(top, layout, "via3", mine & (vdd + to_region(db.DBox(column.left, side.top, column.right,
                                                                     driver.bbox.bottom))), driver.metal("via3"))
    five = plan["vdd_strip"]
    box(top, layout, "met5", five.left, five.top - 0.5, five.right, column.top)
    cut_array(top, layout, "via4", db.DBox(max(five.left, column.left), five.top, five.right, column.top), inset=0.31)
    for pin in ("VDD", "NWELL_BOOST"):
        cuts_over(top, layout, "via2", net_metal(driver, "met2", pin) & (vdd + to_region(column)), via2)

    # NWELL_BASE: a met3 patch from its met2 up onto the driver's VDD_STAGE band above it
    base = driver.pin("NWELL_BASE", "met2")
    band = vdd & to_region(db.DBox(driver.bbox.left, base.top, driver.bbox.left + STAGE_COLUMN, driver.bbox.top))
    patch = db.DBox(base.left, base.bottom, snap(driver.bbox.left + STAGE_COLUMN), band.bbox().to_dtype(DBU).bottom + 0.5)
    box(top, layout, "met3", patch.left, patch.bottom, patch.right, patch.top)
    cuts_over(top, layout, "via2", net_metal(driver, "met2", "NWELL_BASE") & to_region(patch), via2)


def connect_receiver(top, layout, plan, receiver):
    """CORE from the guard over it on met3, VSS up to the plate and VDD across to the side bus."""
    core = plan["core"]
    target = receiver.pin("CORE", "met2")
    middle = (target.bottom + target.top) / 2
    run = (snap(middle - 0.25), snap(middle + 0.25))
    box(top, layout, "met3", core.left, min(core.bottom, run[0]), core.right, max(core.top, run[1]))
    box(top, layout, "met3", core.left, run[0], target.right, run[1])
    box(top, layout, "met3", target.left, target.bottom, target.right, target.top)
    cut_array(top, layout, "via2", core)
    cut_array(top, layout, "via2", target)
    cut_array(top, layout, "via3", receiver.pin("VSS", "met3"))
    supply = receiver.pin("VDD", "met3")
    side = plan["right_side"]
    box(top, layout, "met3", supply.left, supply.bottom, side.left + 0.5, supply.top)


def route_signals(top, layout, plan, driver, receiver):
    """Tracks from the core edge up the left margin, the receiver's on met1 and the driver's on met2.

    Returns (name, metal, pin box) for each core-edge pin.
    """
    tracks = []

    # receiver: each pin runs left under the guard at its own height, or from a jog down to the first
    # free height below the guard's met1; the lowest run turns down innermost, so no two cross
    pins = sorted(((receiver.pin(name, "met1"), name) for name in RECEIVER_SIGNALS), key=lambda item: item[0].bottom)
    count = len(pins)
    ends = []
    free = plan["array_top"] + RUN_RISE
    for index, (pin, name) in enumerate(pins):
        x = snap(MARGIN_X + (count - 1 - index) * TRACK_PITCH)
        y = snap(max(free, min(pin.bottom, UNDER_GUARD - TRACK)))
        if y + TRACK > UNDER_GUARD + 1e-6:
            raise ValueError(f"the receiver's {name} finds no room under the guard")
        reach = pin.right
        if y < pin.bottom:
            reach = snap(pin.left - JOG_CLEAR)
            box(top, layout, "met1", reach - TRACK, pin.bottom, pin.right, pin.bottom + TRACK)
            box(top, layout, "met1", reach - TRACK, y, reach, pin.bottom + TRACK)
        box(top, layout, "met1", x, y, reach, y + TRACK)
        free = y + TRACK + TRACK
        ends.append((x, y + TRACK, name))
    fan(top, layout, "met1", ends, [PIN_X + k * PIN_PITCH for k in range(count)], tracks)

    # driver: up the margin on met2 and through the side bus's channel, right under the driver and up
    # into its pins; the innermost track turns lowest and takes the rightmost pin
    pins = sorted(((driver.pin(name, "met2"), name) for name in CORE_SIGNALS), key=lambda item: -item[0].left)
    count = len(pins)
    ends = []
    for index, (pin, name) in enumerate(pins):
        x = snap(MARGIN_X + (count - 1 - index) * TRACK_PITCH)
        y = snap(plan["left_side"].top + GAP_RUN + index * GAP_PITCH)
        box(top, layout, "met2", x, y, pin.right, y + TRACK)
        box(top, layout, "met2", pin.left, y, pin.right, pin.top)
        ends.append((x, y + TRACK, name))
    first = PIN_X + len(RECEIVER_SIGNALS) * PIN_PITCH
    fan(top, layout, "met2", ends, [first + k * PIN_PITCH for k in range(count)], tracks)
    return tracks


def fan(top, layout, metal, ends, targets, tracks):
    """Tracks from (x, top, name) down to pins at the core edge at the target x, the rightmost jogging highest."""
    order = sorted(range(len(ends)), key=lambda k: ends[k][0])
    targets = sorted(targets)
    for rank, k in enumerate(order):
        x, y_top, name = ends[k]
        target = targets[rank]
        jog = FAN_LOW + rank * FAN_PITCH
        box(top, layout, metal, x, jog, x + TRACK, y_top)
        box(top, layout, metal, x, jog, target + PIN_WIDTH, jog + TRACK)
        box(top, layout, metal, target, 0, target + PIN_WIDTH, jog + TRACK)
        tracks.append((name, metal, db.DBox(target, 0, target + PIN_WIDTH, PIN_HEIGHT)))


def main(path):
    path = Path(path)
    layout = new_layout()
    top, pins, height = draw(layout, path.parent)
    if not top.dbbox().inside(db.DBox(0, 0, WIDTH, height)):
        raise ValueError(f"the drawing {top.dbbox()} leaves the cell of {WIDTH} by {height} um")
    label(top, layout, pins)
    layout.write(str(path))
    entries = [("PAD", "INOUT", "SIGNAL", pins["PAD"])]
    entries += [(name, "INPUT", "SIGNAL", pins[name]) for name in ("A", "OE", "DS", "IE", "PU", "PD")]
    entries += [("Y", "OUTPUT", "SIGNAL", pins["Y"]), ("VDD", "INOUT", "POWER", pins["VDD"]),
                ("VSS", "INOUT", "GROUND", pins["VSS"])]
    path.with_suffix(".lef").write_text(abstract(top, entries, WIDTH, height))


if __name__ == "__main__":
    main(sys.argv[1])
