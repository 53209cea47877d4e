"""clamp_unit: 20 nfet_01v8 fingers of 15/0.18 um in one row, drains shared by pairs."""

import sys

from layers import box, new_layout, port, to_origin

# The metal that carries the pulse is sized for 10 MA/cm^2 over the 100 ns top.
# At that density aluminium heats adiabatically by J^2 rho t / (d c), about 20 K
# with rho from the kit's 0.125 ohm/sq at 0.35 um and d c = 2.4 J/(cm^3 K), far
# from melting. That is 35 mA per um of met1 or met2, 80 mA per um of met3,
# 2.25 mA a via and 4 mA a via2. The kit's 2.8 mA/um on met1 is a lifetime
# figure for steady current, which a single pulse does not see.
FINGERS = 20
WIDTH = 15.0
LENGTH = 0.18
STRIP = 0.58
PITCH = LENGTH + STRIP
ROW = FINGERS * LENGTH + (FINGERS + 1) * STRIP

CUT = 0.17
CUT_PITCH = 0.38
VIA = 0.15
VIA2 = 0.2
VIA2_PITCH = 0.4

# poly bars and gate straps, above the row; the bottom ones are mirrored
POLY_BAR = (15.13, 15.52)
LI_BAR = (15.17, 15.50)
GATE_STRAP = (15.10, 15.57)
NPC_BAR = (15.14, 15.53)

# tap ring, 0.41 um wide, and the rails
RING_GAP = 0.40
RING = 0.41
RING_TOP = 15.82
RAIL = 1.6
VDD_RAIL = 15.80
VSS_RAIL = -0.75
EDGE_LEFT = -0.86
EDGE_RIGHT = ROW + 0.86


def gate_left(index):
    return STRIP + index * PITCH


def strip_centre(index):
    return index * PITCH + STRIP / 2


def mirror(span):
    return WIDTH - span[1], WIDTH - span[0]


def cuts(cell, layout, name, size, left, right, bottom, top, pitch=CUT_PITCH):
    """A row or column of square cuts, centred in the span and on the 5 nm grid."""
    along_x = right - left > top - bottom
    start, stop = (left, right) if along_x else (bottom, top)
    count = int((stop - start - size) / pitch + 1e-6) + 1
    first = round((start + (stop - start - (count - 1) * pitch - size) / 2) / 0.005) * 0.005
    for n in range(count):
        low = first + n * pitch
        if along_x:
            middle = (bottom + top) / 2
            box(cell, layout, name, low, middle - size / 2, low + size, middle + size / 2)
        else:
            middle = (left + right) / 2
            box(cell, layout, name, middle - size / 2, low, middle + size / 2, low + size)


def stack(cell, layout, left, right, bottom, top, via=True):
    """licon, mcon and via stacked in one line over li1 and met1 already there."""
    cuts(cell, layout, "licon", CUT, left, right, bottom, top)
    cuts(cell, layout, "mcon", CUT, left, right, bottom, top)
    if via:
        cuts(cell, layout, "via", VIA, left, right, bottom, top)


def draw(layout):
    cell = layout.create_cell("clamp_unit")

    # diffusion and gates
    box(cell, layout, "diff", 0, 0, ROW, WIDTH)
    box(cell, layout, "nsdm", -0.125, -0.125, ROW + 0.125, WIDTH + 0.125)
    for index in range(FINGERS):
        box(cell, layout, "poly", gate_left(index), WIDTH - POLY_BAR[1],
            gate_left(index) + LENGTH, POLY_BAR[1])

    # drain and source strips, S D S ... S, each stacked up to met2
    # A shared strip carries up to 15 mA at 150 mA a unit, so 0.5 um of met2
    # (17 mA) and 39 vias (88 mA) are enough.
    for index in range(FINGERS + 1):
        centre = strip_centre(index)
        box(cell, layout, "li1", centre - 0.145, 0.115, centre + 0.145, WIDTH - 0.115)
        box(cell, layout, "met1", centre - 0.22, 0.135, centre + 0.22, WIDTH - 0.135)
        stack(cell, layout, centre - 0.085, centre + 0.085, 0.195, WIDTH - 0.195)
        if index % 2:
            box(cell, layout, "met2", centre - 0.25, 0.13, centre + 0.25, VDD_RAIL + RAIL / 2)
        else:
            box(cell, layout, "met2", centre - 0.25, VSS_RAIL - RAIL / 2, centre + 0.25, WIDTH - 0.13)

    # gate contacts at both ends, strapped on met1 into one loop
    first = gate_left(0) + LENGTH / 2 - CUT / 2
    last = gate_left(FINGERS - 1) + LENGTH / 2 + CUT / 2
    for bar, li_bar, strap, npc in ((POLY_BAR, LI_BAR, GATE_STRAP, NPC_BAR),
                                    (mirror(POLY_BAR), mirror(LI_BAR),
                                     mirror(GATE_STRAP), mirror(NPC_BAR))):
        box(cell, layout, "poly", first - 0.085, bar[0], last + 0.085, bar[1])
        box(cell, layout, "npc", first - 0.185, npc[0], last + 0.185, npc[1])
        box(cell, layout, "li1", first - 0.085, li_bar[0], last + 0.085, li_bar[1])
        box(cell, layout, "met1", EDGE_LEFT, strap[0], EDGE_RIGHT, strap[1])
        middle = (bar[0] + bar[1]) / 2
        stack(cell, layout, first, last, middle - CUT / 2, middle + CUT / 2, via=False)
    for left in (EDGE_LEFT, EDGE_RIGHT - 0.5):
        box(cell, layout, "met1", left, mirror(GATE_STRAP)[0], left + 0.5, GATE_STRAP[1])

    # P+ tap ring on VSS, the body tap; met1 and vias only on its bottom side
    outer = (-RING_GAP - RING, -(RING_TOP - WIDTH) - RING, ROW + RING_GAP + RING, RING_TOP + RING)
    inner = (-RING_GAP, -(RING_TOP - WIDTH), ROW + RING_GAP, RING_TOP)
    sides = ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3]))
    for left, bottom, right, top in sides:
        box(cell, layout, "tap", left, bottom, right, top)
        box(cell, layout, "li1", left, bottom, right, top)
    box(cell, layout, "psdm", outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, inner[1] + 0.125)
    box(cell, layout, "psdm", outer[0] - 0.125, inner[3] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    box(cell, layout, "psdm", outer[0] - 0.125, inner[1], inner[0] + 0.125, inner[3])
    box(cell, layout, "psdm", inner[2] - 0.125, inner[1], outer[2] + 0.125, inner[3])
    middle = (outer[1] + inner[1]) / 2
    box(cell, layout, "met1", outer[0], middle - 0.145, outer[2], middle + 0.145)
    stack(cell, layout, outer[0] + 0.12, outer[2] - 0.12, middle - CUT / 2, middle + CUT / 2)
    middle = (outer[3] + inner[3]) / 2
    cuts(cell, layout, "licon", CUT, outer[0] + 0.12, outer[2] - 0.12, middle - CUT / 2, middle + CUT / 2)
    for left, right in ((outer[0], inner[0]), (inner[2], outer[2])):
        middle = (left + right) / 2
        cuts(cell, layout, "licon", CUT, middle - CUT / 2, middle + CUT / 2, inner[1] + 0.2, inner[3] - 0.2)

    # VDD and VSS rails, met2 doubled on met3
    # A rail may carry the whole 150 mA to one end: 1.6 um of met2 and met3
    # take 184 mA, and each of the 4 rows of via2 takes 170 mA.
    for bottom in (VDD_RAIL, VSS_RAIL - RAIL):
        box(cell, layout, "met2", EDGE_LEFT, bottom, EDGE_RIGHT, bottom + RAIL)
        box(cell, layout, "met3", EDGE_LEFT, bottom, EDGE_RIGHT, bottom + RAIL)
        for row in range(4):
            low = bottom + 0.1 + row * VIA2_PITCH
            cuts(cell, layout, "via2", VIA2, EDGE_LEFT + 0.1, EDGE_RIGHT - 0.1, low, low + VIA2,
                 pitch=VIA2_PITCH)

    # ports
    port(cell, layout, "met3", "VDD", EDGE_LEFT, VDD_RAIL, EDGE_RIGHT, VDD_RAIL + RAIL)
    port(cell, layout, "met3", "VSS", EDGE_LEFT, VSS_RAIL - RAIL, EDGE_RIGHT, VSS_RAIL)
    port(cell, layout, "met1", "GATE", EDGE_LEFT, 7.0, EDGE_LEFT + 0.5, 8.0)

    to_origin(cell, layout)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    layout.write(sys.argv[1])
