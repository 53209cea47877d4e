"""input_receiver: the receiver's devices in one row, its two pull resistors folded below."""

import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import CUT, box, cuts, new_layout, port, to_origin  # noqa: E402

# pull resistors, four res_high_po stripes of 24.5 um stacked below the row
STRIPE = 0.35
STRIPE_PITCH = 0.7
BODY = 24.5
HEAD = 2.16  # 0.08 of poly, the 2.0 um contact slot, 0.08 of poly
RES_LEFT = 0.2
RES_BOTTOM = 0.2
MARK_OVER = 0.2
RES_RIGHT = RES_LEFT + 2 * HEAD + BODY
BAND_TOP = RES_BOTTOM + 3 * STRIPE_PITCH + STRIPE + MARK_OVER

# rows, from the bottom
# The NMOS hang from one line and the PMOS stand on another, so every gate
# ends in the channel between them, whatever its width.
TAP = 0.41
VSS_TAP = 3.15  # 0.5 um above the resistor poly
N_TOP = VSS_TAP + TAP + 0.27 + 1.75
P_BOTTOM = 7.92
VDD_TAP = P_BOTTOM + 3.5 + 0.27
RAIL_LEFT = 0.6
VSS_RIGHT = 27.45  # clear of the pull-down's li1 down to its stripe
VDD_RIGHT = 28.9
ENDCAP = 0.13
IMPLANT_OVER = 0.125
WELL_OVER = 0.18

# met1 tracks in the channel
# Each gate contact sits on a track that carries its net. IE takes two, the
# low one for the NMOS gates and the high one for the keeper, and PU, PD and
# PU's complement take the low and the third track again at the right end.
IE_LOW, CORE_TRACK, IE_BAR_TRACK, SCHMITT_TRACK, IE_HIGH = 5.95, 6.35, 6.75, 7.15, 7.55

# met1 pin tracks over the resistor band, one above each stripe
Y_PIN, PD_PIN, PU_PIN, IE_PIN = (RES_BOTTOM + STRIPE / 2 + k * STRIPE_PITCH for k in range(4))
PIN_HEIGHT = 0.32

# region lengths along the row
END = 0.29  # contact 0.06 from the gate and from the end of the diffusion
SHARED = 0.28  # contact 0.055 from each gate
# The footer is 1.68 um wide and n1 1.75 um, so their shared diffusion steps
# halfway, and each half keeps the 0.25 um that poly.7 asks beyond a gate.
FOOT = 0.5

# gate columns from the left
IE_GATE = 1.7
FOOTER_GATE = IE_GATE + 1.2
N1_GATE = FOOTER_GATE + 0.65
N2_GATE = N1_GATE + 0.46
KEEPER_GATE = N2_GATE + 1.03
P3_GATE = KEEPER_GATE + 1.19
N3_GATE = P3_GATE + 0.8
NOR_GATE = P3_GATE + 1.9
NOR_IE_GATE = NOR_GATE + 0.5
SWITCH_GATE = RES_RIGHT - 1.8
PU_GATE = SWITCH_GATE - 1.19
PD_GATE = SWITCH_GATE + 0.45

# met2 risers from the pin tracks, and CORE down to its stripes
IE_RISER = IE_GATE + 0.75
PU_RISER = PU_GATE - 0.7
PD_RISER = (PU_GATE + SWITCH_GATE) / 2
CORE_RISER = SWITCH_GATE + 1.2

# met3 bars for the cell's supply plates, fed by via stacks on the rails
BAR = 1.0
VSS_BAR_RIGHT = 24.6
VSS_STACKS = [1.2, 14.0, 18.0, 22.0]
VDD_STACKS = [1.2, 14.0, 18.0, 22.0, 28.2]


def span(row, left, right, width):
    """Diffusion box of a given width: NMOS hang from N_TOP, PMOS stand on P_BOTTOM."""
    if row == "n":
        return left, N_TOP - width, right, N_TOP
    return left, P_BOTTOM, right, P_BOTTOM + width


def island(draw, row, left, regions, gates):
    """One diffusion island, regions and gates alternating from the left.

    regions are (length, contacted) and gates (length, width). A region
    between gates of two widths steps halfway along. Returns the gate centres
    and, for each region, its centre and the ends of its li1 strip.
    """
    x = left
    centres, strips = [], []
    for i, (length, contacted) in enumerate(regions):
        before = gates[i - 1][1] if i > 0 else gates[0][1]
        after = gates[i][1] if i < len(gates) else gates[-1][1]
        draw("diff", *span(row, x, x + length / 2, before))
        draw("diff", *span(row, x + length / 2, x + length, after))
        centre = x + length / 2
        ends = contacts(draw, row, centre, min(before, after)) if contacted else None
        strips.append((centre, ends))
        x += length
        if i < len(gates):
            gate_length, width = gates[i]
            draw("diff", *span(row, x, x + gate_length, width))
            centres.append(x + gate_length / 2)
            x += gate_length
    return centres, strips


def contacts(draw, row, x, width):
    """A licon column along a region under a li1 strip; returns the strip's bottom and top."""
    low, high = span(row, 0, 0, width)[1::2]
    rows = cuts(low + 0.06, high - 0.06, CUT, 0.34)
    for y in rows:
        draw("licon", x - CUT / 2, y, x + CUT / 2, y + CUT)
    bottom, top = rows[0] - 0.08, rows[-1] + CUT + 0.08
    draw("li1", x - 0.095, bottom, x + 0.095, top)
    return bottom, top


def row_centre(row, width):
    low, high = span(row, 0, 0, width)[1::2]
    return round((low + high) / 2, 3)


def li1(draw, x, bottom, top):
    """A li1 strip along a column, as a strap to a tap strip or down to a link."""
    draw("li1", x - 0.095, bottom, x + 0.095, top)


def gate(draw, row, x, length, width, track):
    """Gate poly from its end cap across the diffusion to a track in the channel."""
    if row == "n":
        draw("poly", x - length / 2, N_TOP - width - ENDCAP, x + length / 2, track)
    else:
        draw("poly", x - length / 2, track, x + length / 2, P_BOTTOM + width + ENDCAP)


def gate_contact(draw, x, y, half=0.135):
    """Poly pad, licon, li1 and mcon under a track."""
    draw("poly", x - half, y - 0.165, x + half, y + 0.165)
    draw("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    draw("li1", x - CUT / 2, y - 0.175, x + CUT / 2, y + 0.175)
    mcon(draw, x, y)


def mcon(draw, x, y):
    draw("mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def via(draw, x, y, on_li1=False):
    """met1 to met2 at a point; on a li1 strip it gets an mcon and its own met1 pad."""
    if on_li1:
        mcon(draw, x, y)
        draw("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    draw("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    draw("met2", x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def riser(draw, low, high):
    """met2 between two vias given as (x, y); the ends may differ a little in x."""
    (x0, y0), (x1, y1) = low, high
    draw("met2", min(x0, x1) - 0.13, y0 - 0.17, max(x0, x1) + 0.13, y1 + 0.17)


def track(draw, y, left, right):
    """met1 along a track between two contact or via centres."""
    draw("met1", left - 0.16, y - 0.13, right + 0.16, y + 0.13)


def pin_track(draw, y, right):
    """met1 from the block's left edge to a riser."""
    draw("met1", 0.0, y - PIN_HEIGHT / 2, right + 0.16, y + PIN_HEIGHT / 2)


def complement(draw, p_x, n_x, p_width, gate_x):
    """An inverter's output from its PMOS and 0.42 um NMOS drains up to the spare track and on to a gate."""
    p_end, n_end = row_centre("p", p_width), row_centre("n", 0.42)
    via(draw, p_x, p_end, on_li1=True)
    via(draw, n_x, n_end, on_li1=True)
    via(draw, n_x, IE_BAR_TRACK)
    riser(draw, (n_x, n_end), (p_x, p_end))
    track(draw, IE_BAR_TRACK, n_x, gate_x)


def tap_strip(draw, bottom, left, right):
    """A contacted tap strip under a met1 rail."""
    for name in ("tap", "li1", "met1"):
        draw(name, left, bottom, right, bottom + TAP)
    centre = bottom + TAP / 2
    for x in cuts(left + 0.12, right - 0.12, CUT, 0.34):
        draw("licon", x, centre - CUT / 2, x + CUT, centre + CUT / 2)
    for x in cuts(left + 0.12, right - 0.12, CUT, 0.36):
        draw("mcon", x, centre - CUT / 2, x + CUT, centre + CUT / 2)


def stack(draw, x, rail):
    """Vias from a met1 rail through a met2 pad up to the met3 bar, 1.2 um along the rail."""
    left, right = x - 0.6, x + 0.6
    centre = rail + TAP / 2
    draw("met2", left, rail, right, rail + TAP)
    for cut in cuts(left + 0.1, right - 0.1, 0.15, 0.32):
        draw("via", cut, centre - 0.075, cut + 0.15, centre + 0.075)
    for cut in cuts(left + 0.1, right - 0.1, 0.2, 0.4):
        draw("via2", cut, centre - 0.1, cut + 0.2, centre + 0.1)


def resistors(draw):
    """Four stripes: pull-up 0 and 1, pull-down 2 and 3, joined on li1 at their heads."""
    bottoms = [RES_BOTTOM + k * STRIPE_PITCH for k in range(4)]
    body_left, body_right = RES_LEFT + HEAD, RES_RIGHT - HEAD
    for bottom in bottoms:
        top = bottom + STRIPE
        draw("poly", RES_LEFT, bottom, RES_RIGHT, top)
        draw("poly_res", body_left, bottom, body_right, top)
        for head in (RES_LEFT, body_right):
            draw("licon", head + 0.08, bottom + 0.08, head + 2.08, top - 0.08)
    for name in ("rpm", "psdm", "npc"):
        draw(name, RES_LEFT - MARK_OVER, RES_BOTTOM - MARK_OVER, RES_RIGHT + MARK_OVER, BAND_TOP)

    # the folds on the left, pull_up, CORE and pull_down on the right
    for low, high in ((0, 1), (2, 3)):
        draw("li1", RES_LEFT, bottoms[low], body_left, bottoms[high] + STRIPE)
    for low, high in ((0, 0), (1, 2), (3, 3)):
        draw("li1", body_right, bottoms[low], RES_RIGHT, bottoms[high] + STRIPE)
    return bottoms


def draw_block(layout):
    cell = layout.create_cell("input_receiver")
    draw = partial(box, cell, layout)
    contacted, bare = True, False
    bottoms = resistors(draw)

    # IE inverter
    _, ((ie_bar_p, _), (vdd_ie, vdd_ie_strip)) = island(
        draw, "p", IE_GATE - 0.09 - END, [(END, contacted), (END, contacted)], [(0.18, 0.84)])
    _, ((ie_bar_n, _), (vss_ie, vss_ie_strip)) = island(
        draw, "n", IE_GATE - 0.075 - END, [(END, contacted), (END, contacted)], [(0.15, 0.42)])
    gate(draw, "p", IE_GATE, 0.18, 0.84, IE_LOW)
    gate(draw, "n", IE_GATE, 0.15, 0.42, IE_LOW)
    gate_contact(draw, IE_GATE, IE_LOW)

    # Schmitt pull-down stack on the footer: VSS, foot, sn, schmitt_out
    _, ((vss_footer, vss_footer_strip), _, (sn, _), (so_n, _)) = island(
        draw, "n", FOOTER_GATE - 0.075 - END,
        [(END, contacted), (FOOT, bare), (0.31, contacted), (END, contacted)],
        [(0.15, 1.68), (0.15, 1.75), (0.15, 1.75)])
    gate(draw, "n", FOOTER_GATE, 0.15, 1.68, IE_LOW)
    gate_contact(draw, FOOTER_GATE, IE_LOW)

    # Schmitt pull-up stack: VDD, sp, schmitt_out; the keeper beside it
    _, ((vdd_p1, vdd_p1_strip), (sp, _), (so_p, _)) = island(
        draw, "p", N1_GATE - 0.09 - END, [(END, contacted), (SHARED, contacted), (END, contacted)],
        [(0.18, 3.5), (0.18, 3.5)])
    _, ((so_keeper, _), (vdd_keeper, vdd_keeper_strip)) = island(
        draw, "p", KEEPER_GATE - 0.09 - END, [(END, contacted), (END, contacted)], [(0.18, 0.42)])
    for x in (N1_GATE, N2_GATE):
        gate(draw, "n", x, 0.15, 1.75, CORE_TRACK)
        gate(draw, "p", x, 0.18, 3.5, CORE_TRACK)
    draw("poly", N1_GATE - 0.09, CORE_TRACK - 0.165, N2_GATE + 0.09, CORE_TRACK + 0.165)
    gate_contact(draw, (N1_GATE + N2_GATE) / 2, CORE_TRACK)
    gate(draw, "p", KEEPER_GATE, 0.18, 0.42, IE_HIGH)
    gate_contact(draw, KEEPER_GATE, IE_HIGH)

    # feedback pair, their gates joined on one poly bar
    _, ((sp_p3, _), (vss_p3, _)) = island(
        draw, "p", P3_GATE - 0.25 - END, [(END, contacted), (END, contacted)], [(0.5, 0.42)])
    _, ((sn_n3, _), (vdd_n3, _)) = island(
        draw, "n", N3_GATE - 0.075 - END, [(END, contacted), (END, contacted)], [(0.15, 0.7)])
    gate(draw, "p", P3_GATE, 0.5, 0.42, SCHMITT_TRACK)
    gate(draw, "n", N3_GATE, 0.15, 0.7, SCHMITT_TRACK)
    draw("poly", P3_GATE - 0.25, SCHMITT_TRACK - 0.165, N3_GATE + 0.075, SCHMITT_TRACK + 0.165)
    gate_contact(draw, (P3_GATE + N3_GATE) / 2, SCHMITT_TRACK)

    # output NOR
    _, ((vdd_nor, vdd_nor_strip), _, (y_p, _)) = island(
        draw, "p", NOR_GATE - 0.09 - END, [(END, contacted), (0.32, bare), (END, contacted)],
        [(0.18, 1.68), (0.18, 1.68)])
    _, ((y_left, y_left_strip), (vss_nor, vss_nor_strip), (y_right, y_right_strip)) = island(
        draw, "n", NOR_GATE - 0.075 - END, [(END, contacted), (0.35, contacted), (END, contacted)],
        [(0.15, 0.65), (0.15, 0.65)])
    for x, track_y in ((NOR_GATE, SCHMITT_TRACK), (NOR_IE_GATE, IE_BAR_TRACK)):
        gate(draw, "n", x, 0.15, 0.65, track_y)
        gate(draw, "p", x, 0.18, 1.68, track_y)
        gate_contact(draw, x, track_y)

    # pull enable inverter, pull-up switch, and the pull-down switch behind PU's block
    _, ((pu_bar_p, _), (vdd_pu, vdd_pu_strip)) = island(
        draw, "p", PU_GATE - 0.09 - END, [(END, contacted), (END, contacted)], [(0.18, 0.42)])
    _, ((vdd_switch, vdd_switch_strip), (pull_up, _)) = island(
        draw, "p", SWITCH_GATE - 0.25 - END, [(END, contacted), (END, contacted)], [(0.5, 2.0)])
    _, ((pu_bar_n, _), (vss_pu, vss_pu_strip)) = island(
        draw, "n", PU_GATE - 0.075 - END, [(END, contacted), (END, contacted)], [(0.15, 0.42)])
    _, ((vss_block, vss_block_strip), _, (pull_down, pull_down_strip)) = island(
        draw, "n", SWITCH_GATE - 0.075 - END, [(END, contacted), (0.30, bare), (END, contacted)],
        [(0.15, 1.0), (0.15, 1.0)])
    gate(draw, "n", PU_GATE, 0.15, 0.42, IE_LOW)
    gate(draw, "p", PU_GATE, 0.18, 0.42, IE_LOW)
    gate_contact(draw, PU_GATE, IE_LOW)
    gate(draw, "n", SWITCH_GATE, 0.15, 1.0, IE_BAR_TRACK)
    gate(draw, "p", SWITCH_GATE, 0.5, 2.0, IE_BAR_TRACK)
    gate_contact(draw, SWITCH_GATE, IE_BAR_TRACK, half=0.25)
    gate(draw, "n", PD_GATE, 0.15, 1.0, IE_LOW)
    gate_contact(draw, PD_GATE, IE_LOW)

    # taps, rails and straps
    tap_strip(draw, VSS_TAP, RAIL_LEFT, VSS_RIGHT)
    tap_strip(draw, VDD_TAP, RAIL_LEFT, VDD_RIGHT)
    for x, (bottom, top) in ((vss_ie, vss_ie_strip), (vss_footer, vss_footer_strip), (vss_nor, vss_nor_strip),
                             (vss_pu, vss_pu_strip), (vss_block, vss_block_strip)):
        li1(draw, x, VSS_TAP, top)
    for x, (bottom, top) in ((vdd_ie, vdd_ie_strip), (vdd_p1, vdd_p1_strip), (vdd_keeper, vdd_keeper_strip),
                             (vdd_nor, vdd_nor_strip), (vdd_pu, vdd_pu_strip), (vdd_switch, vdd_switch_strip)):
        li1(draw, x, bottom, VDD_TAP + TAP)
    vss_rail, vdd_rail = VSS_TAP + TAP / 2, VDD_TAP + TAP / 2

    # IE: pin, both gates of the inverter and footer low, the keeper high
    pin_track(draw, IE_PIN, IE_RISER)
    for y in (IE_PIN, IE_LOW, IE_HIGH):
        via(draw, IE_RISER, y)
    riser(draw, (IE_RISER, IE_PIN), (IE_RISER, IE_HIGH))
    track(draw, IE_LOW, IE_GATE, FOOTER_GATE)
    track(draw, IE_HIGH, IE_RISER, KEEPER_GATE)

    # IE's complement to the NOR
    complement(draw, ie_bar_p, ie_bar_n, 0.84, NOR_IE_GATE)

    # CORE: pin, the Schmitt gates, and down to the middle stripes' heads
    core_head = (bottoms[1] + bottoms[2] + STRIPE) / 2
    draw("met2", 0.0, CORE_TRACK - 0.6, 0.6, CORE_TRACK + 0.6)
    via(draw, 0.3, CORE_TRACK)
    track(draw, CORE_TRACK, 0.3, CORE_RISER)
    via(draw, CORE_RISER, CORE_TRACK)
    via(draw, CORE_RISER, core_head, on_li1=True)
    riser(draw, (CORE_RISER, core_head), (CORE_RISER, CORE_TRACK))

    # schmitt_out: both stack drains and the keeper to the feedback pair and the NOR
    # The vias sit low in the NMOS and high in the PMOS, clear of the sn and sp runs.
    so_low, so_high, keeper_end = 4.3, 9.0, row_centre("p", 0.42)
    via(draw, so_n, so_low, on_li1=True)
    via(draw, so_p, so_high, on_li1=True)
    via(draw, so_n, SCHMITT_TRACK)
    riser(draw, (so_n, so_low), (so_p, so_high))
    draw("li1", so_p - 0.095, keeper_end - CUT / 2, so_keeper + 0.095, keeper_end + CUT / 2)
    track(draw, SCHMITT_TRACK, so_n, NOR_GATE)

    # sp and sn to the feedback pair, on met1 inside their rows
    sp_y, sn_y = keeper_end, 5.2
    for x in (sp, sp_p3):
        mcon(draw, x, sp_y)
    track(draw, sp_y, sp, sp_p3)
    for x in (sn, sn_n3):
        mcon(draw, x, sn_y)
    track(draw, sn_y, sn, sn_n3)

    # feedback drains to the far rails
    via(draw, vss_p3, keeper_end, on_li1=True)
    via(draw, vss_p3, vss_rail)
    riser(draw, (vss_p3, vss_rail), (vss_p3, keeper_end))
    via(draw, vdd_n3, sn_y, on_li1=True)
    via(draw, vdd_n3, vdd_rail)
    riser(draw, (vdd_n3, sn_y), (vdd_n3, vdd_rail))

    # Y: NOR drains, joined below the NMOS, and down to the pin
    link, y_high = 4.4, row_centre("p", 1.68)
    for x, (bottom, _) in ((y_left, y_left_strip), (y_right, y_right_strip)):
        li1(draw, x, link - 0.17, bottom)
        mcon(draw, x, link)
    track(draw, link, y_left, y_right)
    via(draw, y_right, link)
    via(draw, y_p, y_high, on_li1=True)
    via(draw, y_right, Y_PIN)
    riser(draw, (y_right, Y_PIN), (y_p, y_high))
    pin_track(draw, Y_PIN, y_right)

    # PU and PD from their pins
    for riser_x, pin_y, gate_x in ((PU_RISER, PU_PIN, PU_GATE), (PD_RISER, PD_PIN, PD_GATE)):
        pin_track(draw, pin_y, riser_x)
        via(draw, riser_x, pin_y)
        via(draw, riser_x, IE_LOW)
        riser(draw, (riser_x, pin_y), (riser_x, IE_LOW))
        track(draw, IE_LOW, riser_x, gate_x)

    # PU's complement to both switch gates
    complement(draw, pu_bar_p, pu_bar_n, 0.42, SWITCH_GATE)

    # switches to their stripes: pull_up on met2 to stripe 0, pull_down on li1 to stripe 3
    up_end, up_head = row_centre("p", 2.0), bottoms[0] + STRIPE / 2
    via(draw, pull_up, up_end, on_li1=True)
    via(draw, pull_up, up_head, on_li1=True)
    riser(draw, (pull_up, up_head), (pull_up, up_end))
    li1(draw, pull_down, bottoms[3], pull_down_strip[1])

    # implants, well and the channel's npc
    n_left, n_right = IE_GATE - 0.075 - END, PD_GATE + 0.075 + END
    p_left, p_right = IE_GATE - 0.09 - END, SWITCH_GATE + 0.25 + END
    tap_implant = (VSS_TAP + TAP + IMPLANT_OVER, VDD_TAP - IMPLANT_OVER)
    draw("psdm", RAIL_LEFT - IMPLANT_OVER, BAND_TOP, VSS_RIGHT + IMPLANT_OVER, tap_implant[0])
    draw("nsdm", n_left - IMPLANT_OVER, tap_implant[0], n_right + IMPLANT_OVER, N_TOP + IMPLANT_OVER)
    draw("psdm", p_left - IMPLANT_OVER, P_BOTTOM - IMPLANT_OVER, p_right + IMPLANT_OVER, tap_implant[1])
    draw("nsdm", RAIL_LEFT - IMPLANT_OVER, tap_implant[1], VDD_RIGHT + IMPLANT_OVER,
         VDD_TAP + TAP + IMPLANT_OVER)
    draw("nwell", RAIL_LEFT - WELL_OVER, P_BOTTOM - WELL_OVER, VDD_RIGHT + WELL_OVER, VDD_TAP + TAP + WELL_OVER)
    draw("npc", n_left, N_TOP + 0.1, n_right, P_BOTTOM - 0.1)

    # supply bars
    vss_bar = (RAIL_LEFT, VSS_TAP + TAP - BAR, VSS_BAR_RIGHT, VSS_TAP + TAP)
    vdd_bar = (RAIL_LEFT, VDD_TAP + TAP - BAR, VDD_RIGHT, VDD_TAP + TAP)
    draw("met3", *vss_bar)
    draw("met3", *vdd_bar)
    for x in VSS_STACKS:
        stack(draw, x, VSS_TAP)
    for x in VDD_STACKS:
        stack(draw, x, VDD_TAP)

    # ports
    port(cell, layout, "met2", "CORE", 0.0, CORE_TRACK - 0.6, 0.6, CORE_TRACK + 0.6)
    for name, y in (("IE", IE_PIN), ("PU", PU_PIN), ("PD", PD_PIN), ("Y", Y_PIN)):
        port(cell, layout, "met1", name, 0.0, y - PIN_HEIGHT / 2, 0.5, y + PIN_HEIGHT / 2)
    port(cell, layout, "met3", "VDD", *vdd_bar)
    port(cell, layout, "met3", "VSS", *vss_bar)

    to_origin(cell, layout)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw_block(layout)
    layout.write(sys.argv[1])
