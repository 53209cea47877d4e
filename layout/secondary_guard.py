"""secondary_guard: R_ser folded in two res_generic_po legs, and the two guard diodes."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (CUT, LICON_PITCH, MCON_PITCH, TAP, box, cut_array, new_layout, port, ring,  # noqa: E402
                    ring_implants, to_origin)

# R_ser, two legs of w 2, l 20.15 joined on met1 at their lower heads
LEG_WIDTH = 2.0
LEG_BODY = 20.15
LEG_GAP = 1.0
HEAD = 0.6  # poly beyond the marker, holding one row of contacts

# contacts and vias
VIA = 0.15
VIA_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.4

# diodes (width, length) as in the schematic, and their rings
UP_DIODE = (2.0, 16.0)
DOWN_DIODE = (2.0, 4.0)
DIFF_TO_TAP = 0.4
WELL_OVER_TAP = 0.18
DIODE_MARK = (81, 23)  # the kit's diode marker

# placement
RES_TO_RING = 1.2  # poly resistor to tap is at least 0.48 um
RING_GAP = 0.3  # P+ ring to the N-well is at least 0.13 um
CORE_STRIP = 0.8
PAD_SIZE = 2.0


def vias(cell, layout, left, bottom, right, top):
    """met1 to met2 vias in the overlap of the two, with their enclosures."""
    cut_array(cell, layout, "via", left + 0.085, bottom + 0.085, right - 0.085, top - 0.085,
              VIA, VIA_PITCH)


def via2s(cell, layout, left, bottom, right, top):
    cut_array(cell, layout, "via2", left + 0.085, bottom + 0.085, right - 0.085, top - 0.085,
              VIA2, VIA2_PITCH)


def head(cell, layout, left, bottom, right, top):
    """A resistor head: one row of poly contacts under li1 and met1."""
    middle = (bottom + top) / 2
    cut_array(cell, layout, "licon", left + 0.1, middle - CUT / 2, right - 0.1, middle + CUT / 2,
              CUT, LICON_PITCH)
    box(cell, layout, "npc", left - 0.1, middle - CUT / 2 - 0.1, right + 0.1, middle + CUT / 2 + 0.1)
    box(cell, layout, "li1", left, bottom, right, top)
    cut_array(cell, layout, "mcon", left + 0.1, middle - CUT / 2, right - 0.1, middle + CUT / 2,
              CUT, MCON_PITCH)
    box(cell, layout, "met1", left, bottom, right, top)


def leg(cell, layout, left, bottom):
    """One res_generic_po leg, the marker over its body only."""
    right = left + LEG_WIDTH
    body_top = bottom + LEG_BODY
    box(cell, layout, "poly", left, bottom - HEAD, right, body_top + HEAD)
    box(cell, layout, "poly_res", left, bottom, right, body_top)
    head(cell, layout, left, bottom - HEAD, right, bottom)
    head(cell, layout, left, body_top, right, body_top + HEAD)


def diode(cell, layout, left, top, size, ring_layer, core_layer):
    """A diode of size (width, length) in its own tap ring, upper left corner of the ring given.

    Returns the ring's outer box and the junction's diffusion, which is also its met1.
    """
    margin = TAP + DIFF_TO_TAP
    outer = (left, top - size[1] - 2 * margin, left + size[0] + 2 * margin, top)
    inner = ring(cell, layout, *outer)
    ring_implants(cell, layout, outer, inner, ring_layer, core_layer)
    junction = (inner[0] + DIFF_TO_TAP, inner[1] + DIFF_TO_TAP,
                inner[2] - DIFF_TO_TAP, inner[3] - DIFF_TO_TAP)
    box(cell, layout, "diff", *junction)
    cell.shapes(layout.layer(*DIODE_MARK)).insert(db.DBox(*junction))
    cut_array(cell, layout, "licon", junction[0] + 0.12, junction[1] + 0.12, junction[2] - 0.12,
              junction[3] - 0.12, CUT, LICON_PITCH)
    box(cell, layout, "li1", *junction)
    cut_array(cell, layout, "mcon", junction[0] + 0.12, junction[1] + 0.12, junction[2] - 0.12,
              junction[3] - 0.12, CUT, MCON_PITCH)
    box(cell, layout, "met1", *junction)
    return outer, junction


def draw(layout):
    cell = layout.create_cell("secondary_guard")

    # R_ser: PAD leg on the left, CORE leg on the right
    pad_leg = 0.0
    core_leg = LEG_WIDTH + LEG_GAP
    for left in (pad_leg, core_leg):
        leg(cell, layout, left, 0.0)
    box(cell, layout, "met1", pad_leg, -HEAD, core_leg + LEG_WIDTH, 0.0)
    top_head = (LEG_BODY, LEG_BODY + HEAD)

    # PAD on met3 over the top of the left leg, its vias on the head
    pad = (pad_leg, top_head[1] - PAD_SIZE, pad_leg + PAD_SIZE, top_head[1])
    box(cell, layout, "met2", *pad)
    box(cell, layout, "met3", *pad)
    vias(cell, layout, pad_leg, top_head[0], pad_leg + PAD_SIZE, top_head[1])
    via2s(cell, layout, *pad)

    # diodes to the right of the CORE leg: d_dn beside its head, d_up below in its N-well
    column = core_leg + LEG_WIDTH + RES_TO_RING
    down_ring, down_junction = diode(cell, layout, column, top_head[1], DOWN_DIODE,
                                     "psdm", "nsdm")
    well_top = down_ring[1] - RING_GAP
    up_ring, up_junction = diode(cell, layout, column + WELL_OVER_TAP, well_top - WELL_OVER_TAP,
                                 UP_DIODE, "nsdm", "psdm")
    box(cell, layout, "nwell", column, up_ring[1] - WELL_OVER_TAP, up_ring[2] + WELL_OVER_TAP,
        well_top)

    # CORE on met2 from the upper head of the right leg, then down the left half of both junctions
    strip = (up_junction[0], up_junction[1], up_junction[0] + CORE_STRIP, top_head[1])
    box(cell, layout, "met2", core_leg, top_head[0], strip[2], top_head[1])
    box(cell, layout, "met2", *strip)
    vias(cell, layout, core_leg, top_head[0], core_leg + LEG_WIDTH, top_head[1])

    # CORE onto the N+ of d_dn and the P+ of d_up
    vias(cell, layout, strip[0], down_junction[1], strip[2], down_junction[3])
    vias(cell, layout, strip[0], up_junction[1], strip[2], up_junction[3])

    # VSS and VDD onto the rings, on met2 over each ring's right side
    vss = (down_ring[2] - TAP, down_ring[1], down_ring[2], down_ring[3])
    vdd = (up_ring[2] - TAP, up_ring[1], up_ring[2], up_ring[3])
    for rail in (vss, vdd):
        box(cell, layout, "met2", *rail)
    vias(cell, layout, *vss)
    vias(cell, layout, *vdd)

    # ports
    port(cell, layout, "met3", "PAD", *pad)
    port(cell, layout, "met2", "CORE", core_leg, top_head[0], core_leg + LEG_WIDTH, top_head[1])
    port(cell, layout, "met2", "VDD", vdd[0], vdd[1] + 1.0, vdd[2], vdd[1] + 2.0)
    port(cell, layout, "met2", "VSS", vss[0], vss[1] + 1.0, vss[2], vss[1] + 2.0)

    to_origin(cell, layout)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    layout.write(sys.argv[1])
