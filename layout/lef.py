"""LEF abstract of a drawn macro: its size, its pins, and obstructions over the rest of its metal."""

import klayout.db as db

from layers import DRAWING

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
SPACING = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
# gaps narrower than twice this are closed, so the obstructions stay a few hundred rectangles
CLOSING = 0.5
DBU = 0.001


def um(value):
    return f"{value * DBU:.3f}"


def rect(shape):
    return f"RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;"


def rectangles(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def abstract(cell, pins, width, height):
    """LEF text of a cell of the given size whose lower left corner is the origin.

    pins: (name, direction, use, [(metal, DBox)]) for each pin.
    """
    layout = cell.layout()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    pinned = {metal: db.Region() for metal in METALS}
    for name, direction, use, shapes in pins:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, shape in shapes:
            shape = shape.to_itype(DBU)
            pinned[metal].insert(shape)
            lines += [f"      LAYER {metal} ;", f"        {rect(shape)}"]
        lines += ["    END", f"  END {name}"]

    # every other piece of metal, kept a spacing clear of the pins
    lines.append("  OBS")
    for metal in METALS:
        grow = round(CLOSING / DBU)
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*DRAWING[metal]))).sized(grow).sized(-grow)
        clear = pinned[metal].sized(round(SPACING[metal] / DBU))
        blocked = rectangles(drawn - clear)
        if blocked:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {rect(shape)}" for shape in blocked]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
