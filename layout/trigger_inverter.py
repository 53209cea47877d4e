"""Clamp gate driver: trigger_inverter, drawn layer by layer."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (CUT, LICON_PITCH, MCON_PITCH, TAP, box, cut_array, new_layout, port, ring,  # noqa: E402
                    ring_implants)

# devices
GATE_LENGTH = 0.18
FINGER = 15.0
NMOS_FINGER = 1.0
INNER = 0.58  # shared drain or source, half to each finger
OUTER = 0.48  # source at either end of a row
PMOS_FINGERS = 20
NMOS_FINGERS = 2

# contacts and vias
VIA = 0.15
VIA_PITCH = 0.32

# rings and spacings
DIFF_TO_TAP = 0.4
WELL_OVER_TAP = 0.18
POLY_BAR_GAP = 0.35  # gate poly from the diffusion down or up to its bar
POLY_BAR = 0.45
BAR_TO_TAP = 0.3
WELL_TO_PTAP = 0.3
STRIP = 0.3  # met1 over each drain and source

# GATE and VDD carry only the clamp gate's charge, about 6 pF brought up in
# under a nanosecond, which peaks at 17 mA in the 10 ns TLP. Even fed from
# one end, a 4 um met2 bar keeps that under the kit's 6.1 mA/um rms limit for
# met2, and 120 vias on the drains keep each via under its 0.29 mA.
RAIL = 4.0
RAIL_GAP = 0.5


def regions(fingers):
    """Left and right edges of the diffusion regions of one row, from x = 0."""
    edges = [(0.0, OUTER)]
    x = OUTER
    for finger in range(fingers):
        x += GATE_LENGTH
        width = OUTER if finger == fingers - 1 else INNER
        edges.append((x, x + width))
        x += width
    return edges


def row(cell, layout, left, bottom, fingers, bar_below, finger=FINGER):
    """A row of fingers with its gates joined by a contacted poly bar.

    Returns the diffusion regions (absolute x), the bar's met1 box and the
    diffusion's box.
    """
    spans = [(left + a, left + b) for a, b in regions(fingers)]
    right = spans[-1][1]
    top = bottom + finger
    box(cell, layout, "diff", left, bottom, right, top)

    # gates and their bar
    if bar_below:
        bar_top = bottom - POLY_BAR_GAP
        bar_bottom = bar_top - POLY_BAR
        gate_bottom, gate_top = bar_bottom, top + 0.15
    else:
        bar_bottom = top + POLY_BAR_GAP
        bar_top = bar_bottom + POLY_BAR
        gate_bottom, gate_top = bottom - 0.15, bar_top
    for (_, a), (b, _) in zip(spans, spans[1:]):
        box(cell, layout, "poly", a, gate_bottom, b, gate_top)
    bar_left, bar_right = spans[0][1], spans[-1][0]
    box(cell, layout, "poly", bar_left, bar_bottom, bar_right, bar_top)
    middle = (bar_bottom + bar_top) / 2
    cut_array(cell, layout, "licon", bar_left + 0.05, middle - CUT / 2,
              bar_right - 0.05, middle + CUT / 2, CUT, LICON_PITCH)
    box(cell, layout, "npc", bar_left - 0.1, middle - CUT / 2 - 0.1,
        bar_right + 0.1, middle + CUT / 2 + 0.1)
    box(cell, layout, "li1", bar_left, middle - CUT / 2 - 0.08,
        bar_right, middle + CUT / 2 + 0.08)
    cut_array(cell, layout, "mcon", bar_left + 0.06, middle - CUT / 2,
              bar_right - 0.06, middle + CUT / 2, CUT, MCON_PITCH)
    bar_metal = (bar_left, middle - 0.2, bar_right, middle + 0.2)
    box(cell, layout, "met1", *bar_metal)

    # drains and sources, each contacted along its whole width
    for a, b in spans:
        centre = (a + b) / 2
        cut_array(cell, layout, "licon", centre - CUT / 2, bottom + 0.12,
                  centre + CUT / 2, top - 0.12, CUT, LICON_PITCH)
        box(cell, layout, "li1", centre - CUT / 2, bottom + 0.04,
            centre + CUT / 2, top - 0.04)
        cut_array(cell, layout, "mcon", centre - CUT / 2, bottom + 0.2,
                  centre + CUT / 2, top - 0.2, CUT, MCON_PITCH)
        box(cell, layout, "met1", centre - STRIP / 2, bottom + 0.14,
            centre + STRIP / 2, top - 0.14)
    return spans, bar_metal, (left, bottom, right, top)


def vias(cell, layout, left, bottom, right, top):
    """A via array in the overlap of met1 and met2, with the enclosures."""
    cut_array(cell, layout, "via", left + 0.055, bottom + 0.085, right - 0.055,
              top - 0.085, VIA, VIA_PITCH)


def draw(layout):
    cell = layout.create_cell("trigger_inverter")
    width_p = OUTER * 2 + INNER * (PMOS_FINGERS - 1) + GATE_LENGTH * PMOS_FINGERS
    width_n = OUTER * 2 + INNER * (NMOS_FINGERS - 1) + GATE_LENGTH * NMOS_FINGERS
    margin = WELL_OVER_TAP + TAP + DIFF_TO_TAP
    cell_width = width_p + 2 * margin
    below_bar = POLY_BAR_GAP + POLY_BAR + BAR_TO_TAP + TAP

    # NMOS above the VSS bar, its gate bar above the row
    # The ring keeps the height of a 15 um row, so the cell's outline and ports
    # stay where the assembled cell expects them.
    nmos_bottom = TAP + DIFF_TO_TAP
    vss_bar = (0.0, nmos_bottom + 0.5, cell_width, nmos_bottom + 0.5 + RAIL)
    nmos_row = vss_bar[3] + RAIL_GAP
    nmos_left = (cell_width - width_n) / 2
    n_spans, n_bar, n_diff = row(cell, layout, nmos_left, nmos_row,
                                 NMOS_FINGERS, bar_below=False, finger=NMOS_FINGER)
    p_ring_outer = (0.0, 0.0, cell_width, nmos_bottom + FINGER + below_bar)
    p_ring_inner = ring(cell, layout, *p_ring_outer)
    ring_implants(cell, layout, p_ring_outer, p_ring_inner, "psdm", "nsdm")

    # PMOS in its well above, its gate bar below the row
    well_bottom = p_ring_outer[3] + WELL_TO_PTAP
    pmos_bottom = well_bottom + WELL_OVER_TAP + below_bar
    p_spans, p_bar, p_diff = row(cell, layout, margin, pmos_bottom,
                                 PMOS_FINGERS, bar_below=True)
    n_ring_outer = (WELL_OVER_TAP, well_bottom + WELL_OVER_TAP,
                    cell_width - WELL_OVER_TAP,
                    pmos_bottom + FINGER + DIFF_TO_TAP + TAP)
    n_ring_inner = ring(cell, layout, *n_ring_outer)
    ring_implants(cell, layout, n_ring_outer, n_ring_inner, "nsdm", "psdm")
    well_top = n_ring_outer[3] + WELL_OVER_TAP
    box(cell, layout, "nwell", 0.0, well_bottom, cell_width, well_top)

    # met2 bars across the cell: GATE low on the PMOS, VDD above it, and VSS, placed
    # with the NMOS row above it
    gate_bar = (0.0, pmos_bottom + 0.5, cell_width, pmos_bottom + 0.5 + RAIL)
    vdd_bar = (0.0, gate_bar[3] + RAIL_GAP, cell_width, gate_bar[3] + RAIL_GAP + RAIL)
    for bar in (gate_bar, vdd_bar, vss_bar):
        box(cell, layout, "met2", *bar)

    # drains to GATE, sources to VDD, both rings to their bars
    for index, (a, b) in enumerate(p_spans):
        centre = (a + b) / 2
        bar = vdd_bar if index % 2 == 0 else gate_bar
        vias(cell, layout, centre - STRIP / 2, bar[1], centre + STRIP / 2, bar[3])
    for x in (n_ring_outer[0], n_ring_outer[2] - TAP):
        vias(cell, layout, x, vdd_bar[1], x + TAP, vdd_bar[3])
    for index, (a, b) in enumerate(n_spans):
        if index % 2 == 0:
            centre = (a + b) / 2
            box(cell, layout, "met1", centre - STRIP / 2, vss_bar[1], centre + STRIP / 2, n_diff[3] - 0.14)
            vias(cell, layout, centre - STRIP / 2, vss_bar[1], centre + STRIP / 2, vss_bar[3])
    for x in (p_ring_outer[0], p_ring_outer[2] - TAP):
        vias(cell, layout, x, vss_bar[1], x + TAP, vss_bar[3])

    # NMOS drain up to the GATE bar on met2
    drain = (n_spans[1][0] + n_spans[1][1]) / 2
    strap = (drain - 0.5, n_diff[1], drain + 0.5, gate_bar[1] + 1.0)
    box(cell, layout, "met2", *strap)
    vias(cell, layout, drain - STRIP / 2, n_diff[1] + 0.14, drain + STRIP / 2, n_diff[3] - 0.14)

    # TRIG from the NMOS gate bar up to the PMOS gate bar on met2
    trig_x = drain - 3.0
    box(cell, layout, "met1", trig_x - 0.5, n_bar[1], n_bar[2], n_bar[3])
    trig = (trig_x - 0.5, n_bar[1], trig_x + 0.5, p_bar[3])
    box(cell, layout, "met2", *trig)
    vias(cell, layout, trig[0], n_bar[1], trig[2], n_bar[3])
    vias(cell, layout, trig[0], p_bar[1], trig[2], p_bar[3])

    # ports
    port(cell, layout, "met2", "TRIG", trig[0], trig[1] + 1.0, trig[2], trig[1] + 2.0)
    port(cell, layout, "met2", "GATE", 0.0, gate_bar[1], 1.0, gate_bar[3])
    port(cell, layout, "met2", "GATE", cell_width - 1.0, gate_bar[1], cell_width, gate_bar[3])
    port(cell, layout, "met2", "VDD", 0.0, vdd_bar[1], 1.0, vdd_bar[3])
    port(cell, layout, "met2", "VSS", 0.0, vss_bar[1], 1.0, vss_bar[3])
    return cell


def main():
    layout = new_layout()
    draw(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
