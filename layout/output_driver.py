"""output_driver: the thick-oxide final stage of dio_pad in four legs, and its thin-oxide pre-driver."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import CUT, LICON_PITCH, MCON_PITCH, box, cuts, index, new_layout, port, to_origin  # noqa: E402

# kit layers that the other leaves do not use
THICK_OXIDE = (75, 20)  # hvi
THICK_N_TIP = (125, 20)  # hvntm, over the thick NMOS diffusion
ISOLATION = (81, 53)  # substrate isolation: a P-well of its own under each NMOS leg

# The drains, their contacts, the rings' contacts and the drain route are
# sized for the larger share of a 1.33 A pad pulse that the zap benches give
# the stage, 0.85 A through the PMOS under PS and 0.73 A through the NMOS
# under NS, at 66 mA per um of met3, 28 mA per um of met1 or met2, 2.25 mA a
# licon, mcon or via and 4 mA a via2 (the same 10 MA/cm^2 as the via). The
# sources carry only the channel's part of it, at most 0.33 A (zap_ps at
# ss_hot with the PMOS on), and their met3 is sized for that. The rings'
# met1 and met2 are as wide as the taps, so they carry far less than a leg's
# junction current around the ring to its port's pin.

# thick-oxide legs, fingers upright, S D S ... S
GATE = 0.5
STRIP = 0.29  # one licon column
WIDE_STRIP = 0.62  # two licon columns
VIA = 0.15
VIA_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.4
TAP = 0.29
WIDE_TAP = 0.63  # two licon rows
DIFF_TO_TAP = 0.37  # hvdifftap.15b
HEAD = {"n": 0.44, "p": 0.485}  # poly beyond the diffusion, holding one licon
HEAD_CUT = {"n": 0.19, "p": 0.235}  # that licon from the diffusion
HEAD_TO_TAP = 0.38
ENDCAP = 0.13
WELL_OVER_TAP = 0.33  # hvdifftap.19
WELL_GUARD = 2 * WELL_OVER_TAP + TAP
TAP_TO_WELL = 0.43  # a P+ tap 0.76 um from the N+ taps in a well
WELL_SPACING = 2.0  # hvnwell.8
IMPLANT = 0.125

# metal on each strip; the wide drains of the NMOS carry 61 mA
METAL = {"n_drain": 0.9, "n_source": 0.6, "p": 0.5}


def mark(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def column(cell, layout, name, x, bottom, top, size, pitch, margin):
    """One column of square cuts centred on x, between bottom and top less a margin."""
    for y in cuts(bottom + margin, top - margin, size, pitch):
        box(cell, layout, name, x - size / 2, y, x + size / 2, y + size)


def tap_side(cell, layout, left, bottom, right, top, metal=True):
    """A contacted side of a tap ring: licons in one or two lines along it, li1 and met1."""
    box(cell, layout, "tap", left, bottom, right, top)
    box(cell, layout, "li1", left, bottom, right, top)
    along_x = right - left > top - bottom
    across = top - bottom if along_x else right - left
    lines = 2 if across > 0.5 else 1
    for n in range(lines):
        if lines == 1:
            centre = ((bottom + top) if along_x else (left + right)) / 2
        else:
            start = bottom if along_x else left
            centre = start + 0.06 + CUT / 2 + n * 2 * CUT
        if along_x:
            for x in cuts(left + 0.12, right - 0.12, CUT, LICON_PITCH):
                box(cell, layout, "licon", x, centre - CUT / 2, x + CUT, centre + CUT / 2)
        else:
            for y in cuts(bottom + 0.12, top - 0.12, CUT, LICON_PITCH):
                box(cell, layout, "licon", centre - CUT / 2, y, centre + CUT / 2, y + CUT)
    if metal:
        box(cell, layout, "met1", left, bottom, right, top)
        middle = ((bottom + top) if along_x else (left + right)) / 2
        if along_x:
            rows = [middle] if lines == 1 else [bottom + 0.03 + CUT / 2, top - 0.03 - CUT / 2]
            for y in rows:
                for x in cuts(left + 0.06, right - 0.06, CUT, MCON_PITCH):
                    box(cell, layout, "mcon", x, y - CUT / 2, x + CUT, y + CUT / 2)
        else:
            for y in cuts(bottom + 0.2, top - 0.2, CUT, MCON_PITCH):
                box(cell, layout, "mcon", middle - CUT / 2, y, middle + CUT / 2, y + CUT)


def ring(cell, layout, inner, across, along):
    """A tap ring around the inner box, its bottom and top sides across wide and the others along; returns the outer box."""
    left, bottom, right, top = inner
    outer = (left - along, bottom - across, right + along, top + across)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
             (outer[0], bottom, left, top), (right, bottom, outer[2], top)]
    for side in sides:
        tap_side(cell, layout, *side)
    return outer


def strips(fingers, drain, source):
    """(left, right, net) of each strip of one leg, S D S ... S, from x = 0."""
    found, x = [], 0.0
    for n in range(fingers + 1):
        width = source if n % 2 == 0 else drain
        found.append((x, x + width, "source" if n % 2 == 0 else "drain"))
        x += width + GATE
    return found


def leg(cell, layout, kind, left, bottom, fingers, width, drain):
    """One thick-oxide leg with its gate heads above (NMOS) or below (PMOS) the row.

    Returns the strips (absolute left, right, net), the diffusion box and the
    gate strap's met1 box.
    """
    row = [(left + a, left + b, net) for a, b, net in strips(fingers, drain, STRIP)]
    right, top = row[-1][1], bottom + width
    box(cell, layout, "diff", left, bottom, right, top)

    # gates, each with a contacted head, joined on li1 and met1
    above = kind == "n"
    head = HEAD[kind]
    if above:
        low, high = bottom - ENDCAP, top + head
        cut = top + HEAD_CUT[kind]
    else:
        low, high = bottom - head, top + ENDCAP
        cut = bottom - HEAD_CUT[kind] - CUT
    gates = [(a[1], b[0]) for a, b in zip(row, row[1:])]
    for a, b in gates:
        box(cell, layout, "poly", a, low, b, high)
        centre = (a + b) / 2
        box(cell, layout, "licon", centre - CUT / 2, cut, centre + CUT / 2, cut + CUT)
        box(cell, layout, "mcon", centre - CUT / 2, cut, centre + CUT / 2, cut + CUT)
    first, last = (gates[0][0] + gates[0][1]) / 2, (gates[-1][0] + gates[-1][1]) / 2
    box(cell, layout, "npc", first - CUT / 2 - 0.1, cut - 0.1, last + CUT / 2 + 0.1, cut + CUT + 0.1)
    box(cell, layout, "li1", first - CUT / 2 - 0.08, cut, last + CUT / 2 + 0.08, cut + CUT)
    strap = (gates[0][0], cut - 0.06, gates[-1][1], cut + CUT + 0.06)
    box(cell, layout, "met1", *strap)

    # drain and source strips, contacted and stacked up to met2 along their length
    for a, b, net in row:
        centre = (a + b) / 2
        wide = b - a > 0.5
        xs = [a + 0.055 + CUT / 2, b - 0.055 - CUT / 2] if wide else [centre]
        for x in xs:
            column(cell, layout, "licon", x, bottom, top, CUT, LICON_PITCH, 0.06)
        mcons = [a + 0.045 + CUT / 2, b - 0.045 - CUT / 2] if wide else [centre]
        box(cell, layout, "li1", mcons[0] - CUT / 2, bottom - 0.02, mcons[-1] + CUT / 2, top + 0.02)
        for x in mcons:
            column(cell, layout, "mcon", x, bottom, top, CUT, MCON_PITCH, 0.09)
        metal = METAL["p" if kind == "p" else "n_" + net]
        strip_metal = (centre - metal / 2, bottom + 0.02, centre + metal / 2, top - 0.04)
        box(cell, layout, "met1", *strip_metal)
        box(cell, layout, "met2", *strip_metal)
        vias = [centre - 0.16, centre + 0.16] if wide else [centre]
        for x in vias:
            column(cell, layout, "via", x, strip_metal[1], strip_metal[3], VIA, VIA_PITCH, 0.085)
    return row, (left, bottom, right, top), strap


def implants(cell, layout, outer, inner, ring_layer, core_layer):
    """The ring's implant over the ring, and the other one over all that it holds."""
    left, bottom, right, top = outer
    a, b, c, d = inner
    for side in ((left, bottom, right, b), (left, d, right, top), (left, b, a, d), (c, b, right, d)):
        box(cell, layout, ring_layer, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT,
            side[3] + IMPLANT)
    box(cell, layout, core_layer, a + IMPLANT, b + IMPLANT, c - IMPLANT, d - IMPLANT)


def nmos_leg(cell, layout, left, bottom, fingers, width):
    """An NMOS leg in its P+ ring under the isolation marker; left and bottom are the ring's outer corner."""
    diff_left = left + TAP + DIFF_TO_TAP
    diff_bottom = bottom + WIDE_TAP + DIFF_TO_TAP
    row, diff, strap = leg(cell, layout, "n", diff_left, diff_bottom, fingers, width, WIDE_STRIP)
    inner = (diff[0] - DIFF_TO_TAP, diff[1] - DIFF_TO_TAP, diff[2] + DIFF_TO_TAP,
             diff[3] + HEAD["n"] + HEAD_TO_TAP)
    outer = ring(cell, layout, inner, WIDE_TAP, TAP)
    implants(cell, layout, outer, inner, "psdm", "nsdm")
    mark(cell, layout, THICK_N_TIP, diff[0] - 0.185, diff[1] - 0.185, diff[2] + 0.185, diff[3] + 0.185)
    mark(cell, layout, ISOLATION, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    return row, diff, strap, outer


def pmos_leg(cell, layout, left, bottom, fingers, width):
    """A PMOS leg in its N+ ring and N-well; left and bottom are the well's corner."""
    diff_left = left + WELL_OVER_TAP + TAP + DIFF_TO_TAP
    diff_bottom = bottom + WELL_OVER_TAP + TAP + HEAD_TO_TAP + HEAD["p"]
    row, diff, strap = leg(cell, layout, "p", diff_left, diff_bottom, fingers, width, STRIP)
    inner = (diff[0] - DIFF_TO_TAP, diff[1] - HEAD["p"] - HEAD_TO_TAP, diff[2] + DIFF_TO_TAP,
             diff[3] + DIFF_TO_TAP)
    outer = ring(cell, layout, inner, TAP, TAP)
    implants(cell, layout, outer, inner, "nsdm", "psdm")
    well = (outer[0] - WELL_OVER_TAP, outer[1] - WELL_OVER_TAP, outer[2] + WELL_OVER_TAP,
            outer[3] + WELL_OVER_TAP)
    box(cell, layout, "nwell", *well)
    mark(cell, layout, THICK_OXIDE, *well)
    return row, diff, strap, outer, well


# final stage: NMOS legs low in their N-well guard, PMOS legs above in a P+ guard
N_BASE, N_BOOST, N_WIDTH = 6, 18, 8.0
P_BASE, P_BOOST, P_WIDTH = 18, 52, 10.0


def final_stage(cell, layout):
    """The four legs, their rings and guards. Returns the geometry that routing needs."""
    found = {}

    # NMOS legs, base then boost, each ring 0.43 um inside the guard's well
    ring_bottom = WELL_GUARD + TAP_TO_WELL
    base_left = WELL_GUARD + TAP_TO_WELL
    found["n_base"] = nmos_leg(cell, layout, base_left, ring_bottom, N_BASE, N_WIDTH)
    middle = found["n_base"][3][2] + TAP_TO_WELL
    boost_left = middle + WELL_GUARD + TAP_TO_WELL
    found["n_boost"] = nmos_leg(cell, layout, boost_left, ring_bottom, N_BOOST, N_WIDTH)
    right = found["n_boost"][3][2] + TAP_TO_WELL
    top = found["n_boost"][3][3] + TAP_TO_WELL

    # N-well guard on VDD, with met1 but for its side on the block's edge, which the input pins cross
    guard = (0.0, 0.0, right + WELL_GUARD, top + WELL_GUARD)
    wells = [(0.0, 0.0, guard[2], WELL_GUARD), (0.0, top, guard[2], guard[3]),
             (0.0, 0.0, WELL_GUARD, guard[3]), (middle, 0.0, middle + WELL_GUARD, guard[3]),
             (right, 0.0, guard[2], guard[3])]
    for well in wells:
        box(cell, layout, "nwell", *well)
    inset = WELL_OVER_TAP
    low, high = inset, guard[3] - inset
    taps = [((inset, low, guard[2] - inset, low + TAP), True),
            ((inset, high - TAP, guard[2] - inset, high), True),
            ((inset, low + TAP, inset + TAP, high - TAP), False),
            ((middle + inset, low + TAP, middle + inset + TAP, high - TAP), True),
            ((right + inset, low + TAP, right + inset + TAP, high - TAP), True)]
    for side, metal in taps:
        tap_side(cell, layout, *side, metal=metal)
        box(cell, layout, "nsdm", side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
    mark(cell, layout, THICK_OXIDE, *guard)
    found["n_guard"] = guard
    found["n_guard_taps"] = [side for side, _ in taps]

    # PMOS legs, base then boost, 2 um apart and 2 um above the guard's well
    well_bottom = guard[3] + WELL_SPACING
    found["p_base"] = pmos_leg(cell, layout, TAP + TAP_TO_WELL, well_bottom, P_BASE, P_WIDTH)
    gap = found["p_base"][4][2]
    found["p_boost"] = pmos_leg(cell, layout, gap + WELL_SPACING, well_bottom, P_BOOST, P_WIDTH)
    well_top = found["p_boost"][4][3]
    far = found["p_boost"][4][2] + TAP_TO_WELL

    # P+ guard on VSS around both, with a side between them
    low = well_bottom - TAP_TO_WELL - TAP
    high = well_top + TAP_TO_WELL + TAP
    between = gap + (WELL_SPACING - TAP) / 2
    sides = [(0.0, high - TAP, far + TAP, high), (0.0, low + TAP, TAP, high - TAP),
             (between, low + TAP, between + TAP, high - TAP), (far, low + TAP, far + TAP, high - TAP)]
    for side in sides:
        tap_side(cell, layout, *side)
        box(cell, layout, "psdm", side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
    found["p_guard"] = (0.0, low, far + TAP, high)
    return found


# pre-driver: one row of gates, PMOS low in the well on the VDD rail, NMOS
# above under the VSS rail, and a band between them where each gate's inputs
# and output come up on met1 bars and met2 tracks join them
THIN_STRIP = 0.29
P_TOP = 5.95  # PMOS fingers hang from here
N_BOTTOM = 10.1  # NMOS fingers stand on this
P_FINGER, N_FINGER = 5.0, 4.0
VDD_RAIL = (0.2, 0.49)
VSS_RAIL = (14.49, 14.78)
P_ROW = (6.14, 6.31)  # li1 joining each gate's PMOS drains
N_ROW = (9.74, 9.91)
PAD_CUTS = (6.66, 7.26)  # licons on the gates, alternating in a gate with several inputs
BAR = 0.26
TRACK = 0.26
TRACKS = [6.72 + 0.42 * k for k in range(8)]  # the top one is left to the outputs that leave
GATE_GAP = 0.3


def gate(name, columns, p, n, output, p_length=0.18, n_length=0.15):
    """A gate of the pre-driver: the input of each column, and for each island its strips and finger width."""
    return {"name": name, "columns": columns, "p": p, "n": n, "output": output,
            "p_length": p_length, "n_length": n_length}


def inverter(name, source, output, p_width, p_fingers, n_width, n_fingers, length=None):
    """An inverter whose islands both end on a drain strip, where its output bar stands."""
    def island(fingers, supply):
        first = supply if fingers % 2 else output
        return [first if k % 2 == 0 else (output if first == supply else supply) for k in range(fingers + 1)]
    lengths = {"p_length": length, "n_length": length} if length else {}
    return gate(name, [source] * max(p_fingers, n_fingers), (p_width / p_fingers, island(p_fingers, "VDD")),
                (n_width / n_fingers, island(n_fingers, "VSS")), output, **lengths)


# The boost leg's NOR and NAND are folded into two stacks of half width side
# by side, so that their 6 um series devices fit the row's height.
PREDRIVER = [
    # leg enables
    inverter("oe_inv", "OE", "oe_n", 2, 1, 1, 1),
    gate("en_nand", ["OE", "DS"], (2, ["VDD", "en_boost_n", "VDD"]),
         (2, ["en_boost_n", "en_stack", "VSS"]), "en_boost_n"),
    inverter("en_inv", "en_boost_n", "en_boost", 2, 1, 4, 1),
    # break-before-make delay
    inverter("delay1", "A", "delay1", 0.84, 1, 0.42, 1, length=0.2),
    inverter("delay2", "delay1", "delay2", 0.84, 1, 0.42, 1, length=0.2),
    inverter("delay3", "delay2", "delay3", 0.84, 1, 0.42, 1, length=0.2),
    inverter("delay4", "delay3", "a_late", 4, 1, 2, 1),
    # NMOS gates, boost leg then base leg
    gate("nor_boost", ["A", "a_late", "en_boost_n", "en_boost_n", "a_late", "A"],
         (3, ["VDD", "nor_boost_stack1", "nor_boost_stack2", "nor_boost", "nor_boost_stack3",
              "nor_boost_stack4", "VDD"]),
         (1, ["VSS", "nor_boost", "VSS", "nor_boost", "VSS", "nor_boost", "VSS"]), "nor_boost"),
    inverter("nfirst_boost", "nor_boost", "nfirst_boost", 8, 2, 3, 1),
    inverter("ngate_boost", "nfirst_boost", "ngate_boost", 10, 2, 20, 5),
    gate("nor_base", ["A", "a_late", "oe_n"], (3, ["VDD", "nor_base_stack1", "nor_base_stack2", "nor_base"]),
         (1, ["VSS", "nor_base", "VSS", "nor_base"]), "nor_base"),
    inverter("nfirst_base", "nor_base", "nfirst_base", 3, 1, 1, 1),
    inverter("ngate_base", "nfirst_base", "ngate_base", 3, 1, 6, 2),
    # PMOS gates, base leg then boost leg
    gate("nand_base", ["A", "a_late", "OE"], (1, ["VDD", "nand_base", "VDD", "nand_base"]),
         (3, ["nand_base", "nand_base_stack1", "nand_base_stack2", "VSS"]), "nand_base"),
    inverter("pfirst_base", "nand_base", "pfirst_base", 1.5, 1, 3, 1),
    inverter("pgate_base", "pfirst_base", "pgate_base", 12, 3, 4, 1),
    gate("nand_boost", ["A", "a_late", "en_boost", "en_boost", "a_late", "A"],
         (1, ["VDD", "nand_boost", "VDD", "nand_boost", "VDD", "nand_boost", "VDD"]),
         (3, ["nand_boost", "nand_boost_stack1", "nand_boost_stack2", "VSS", "nand_boost_stack3",
              "nand_boost_stack4", "nand_boost"]), "nand_boost"),
    inverter("pfirst_boost", "nand_boost", "pfirst_boost", 4, 1, 8, 2),
    inverter("pgate_boost", "pfirst_boost", "pgate_boost", 40, 8, 12, 3),
]


def draw_gate(cell, layout, spec, start):
    """One gate of the pre-driver, its extent starting at x = start.

    Returns its right extent, its inputs [(net, bar x, contact height)] and its output bar's x.
    """
    count = len(spec["columns"])
    lengths = {"p": spec["p_length"], "n": spec["n_length"]}
    pitch = max(lengths.values()) + THIN_STRIP
    first = start + THIN_STRIP + max(lengths.values()) / 2
    centres = [first + k * pitch for k in range(count)]

    # islands, their contacted strips on li1, and the li1 rows that join the drains
    out_strips = []
    edges = []
    for kind in ("p", "n"):
        width, nets = spec[kind]
        length = lengths[kind]
        fingers = len(nets) - 1
        bottom, top = (P_TOP - width, P_TOP) if kind == "p" else (N_BOTTOM, N_BOTTOM + width)
        left = centres[0] - length / 2 - THIN_STRIP
        right = centres[fingers - 1] + length / 2 + THIN_STRIP
        box(cell, layout, "diff", left, bottom, right, top)
        edges += [left, right]
        bounds = [left] + [centres[k] + s * length / 2 for k in range(fingers) for s in (-1, 1)] + [right]
        for k, net in enumerate(nets):
            a, b = bounds[2 * k], bounds[2 * k + 1]
            x = (a + b) / 2
            if net not in ("VDD", "VSS", spec["output"]):
                continue
            low = bottom + 0.06
            high = top - 0.06
            column(cell, layout, "licon", x, low, high, CUT, LICON_PITCH, 0.0)
            ends = cuts(low, high, CUT, LICON_PITCH)
            li_low, li_high = ends[0] - 0.08, ends[-1] + CUT + 0.08
            if net == "VDD":
                li_low = VDD_RAIL[0]
            elif net == "VSS":
                li_high = VSS_RAIL[1]
            elif kind == "p":
                li_high = P_ROW[1]
                out_strips.append(("p", x))
            else:
                li_low = N_ROW[0]
                out_strips.append(("n", x))
            box(cell, layout, "li1", x - CUT / 2, li_low, x + CUT / 2, li_high)

        # gates: fingers, with the poly carried into the band for the contacts
        for k in range(fingers):
            x = centres[k]
            if kind == "p":
                box(cell, layout, "poly", x - length / 2, bottom - 0.13, x + length / 2, PAD_CUTS[1] + 0.25)
            else:
                box(cell, layout, "poly", x - length / 2, PAD_CUTS[0], x + length / 2, top + 0.13)

    # output bar: on the last drain strip of an inverter, else beside the last column
    single = len(set(spec["columns"])) == 1
    if single and count > 1:
        output_x = max(x for _, x in out_strips)
    else:
        output_x = centres[-1] + pitch
    for kind, row in (("p", P_ROW), ("n", N_ROW)):
        xs = [x for k, x in out_strips if k == kind] + [output_x]
        box(cell, layout, "li1", min(xs) - CUT / 2, row[0], max(xs) + CUT / 2, row[1])
        box(cell, layout, "mcon", output_x - CUT / 2, row[0], output_x + CUT / 2, row[1])
    box(cell, layout, "met1", output_x - BAR / 2, P_ROW[0] - 0.06, output_x + BAR / 2, N_ROW[1] + 0.06)

    # inputs: one contact for an inverter's joined gates, else one for each
    # column or pair of like columns, alternating between two heights
    groups = []
    for k, net in enumerate(spec["columns"]):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(k)
        else:
            groups.append((net, [k]))
    inputs = []
    for n, (net, members) in enumerate(groups):
        level = PAD_CUTS[n % 2]
        a, b = centres[members[0]], centres[members[-1]]
        x = (a + b) / 2 if not single else a
        box(cell, layout, "poly", a - 0.165, level - 0.08, b + 0.165, level + CUT + 0.08)
        box(cell, layout, "licon", x - CUT / 2, level, x + CUT / 2, level + CUT)
        box(cell, layout, "li1", x - CUT / 2, level - 0.08, x + CUT / 2, level + CUT + 0.08)
        box(cell, layout, "mcon", x - CUT / 2, level, x + CUT / 2, level + CUT)
        inputs.append((net, x, level))
    top_cut = PAD_CUTS[1] if len(groups) > 1 else PAD_CUTS[0]
    box(cell, layout, "npc", centres[0] - 0.265, PAD_CUTS[0] - 0.1, centres[-1] + 0.265, top_cut + CUT + 0.1)
    right = max(edges + [output_x + BAR / 2, centres[-1] + 0.165])
    return right, inputs, output_x


def rail(cell, layout, left, right, span, implant):
    """A contacted tap strip under li1 and met1."""
    tap_side(cell, layout, left, span[0], right, span[1])
    box(cell, layout, implant, left - IMPLANT, span[0] - IMPLANT, right + IMPLANT, span[1] + IMPLANT)


def predriver(cell, layout, left):
    """The pre-driver's gates in a row from x = left, their rails, wells and implants.

    Returns {net: [(bar x, contact height)]} of the inputs, {net: bar x} of the outputs and the right end.
    """
    inputs, outputs = {}, {}
    x = left
    for spec in PREDRIVER:
        right, pins, output_x = draw_gate(cell, layout, spec, x)
        for net, bar, level in pins:
            inputs.setdefault(net, []).append((bar, level))
        outputs[spec["output"]] = output_x
        x = right + GATE_GAP
    end = x - GATE_GAP
    box(cell, layout, "nwell", left - 0.3, 0.0, end + 0.3, P_TOP + 0.18)
    box(cell, layout, "psdm", left - 0.2, P_TOP - P_FINGER - IMPLANT, end + 0.2, P_TOP + IMPLANT)
    box(cell, layout, "nsdm", left - 0.2, N_BOTTOM - IMPLANT, end + 0.2, N_BOTTOM + N_FINGER + IMPLANT)
    rail(cell, layout, left - 0.1, end + 0.1, VDD_RAIL, "nsdm")
    return inputs, outputs, end


def vias(cell, layout, left, bottom, right, top):
    """via1 in the overlap of met1 and met2, with their enclosures."""
    for x in cuts(left + 0.055, right - 0.055, VIA, VIA_PITCH):
        for y in cuts(bottom + 0.085, top - 0.085, VIA, VIA_PITCH):
            box(cell, layout, "via", x, y, x + VIA, y + VIA)


def via2s(cell, layout, left, bottom, right, top):
    for x in cuts(left + 0.065, right - 0.065, VIA2, VIA2_PITCH):
        for y in cuts(bottom + 0.065, top - 0.065, VIA2, VIA2_PITCH):
            box(cell, layout, "via2", x, y, x + VIA2, y + VIA2)


def landing(cell, layout, x, y):
    """A via1 at (x, y) with a met2 landing around it."""
    box(cell, layout, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(cell, layout, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def levels(spans, fixed, count):
    """A track level for each net span (left, right), leftmost first; fixed ones keep theirs."""
    taken = {level: [span] for span, level in ((spans[net], level) for net, level in fixed.items())}
    found = dict(fixed)
    for net in sorted((net for net in spans if net not in fixed), key=lambda net: spans[net][0]):
        left, right = spans[net]
        for level in range(count):
            if all(right + 0.3 < a or left > b + 0.3 for a, b in taken.get(level, [])):
                taken.setdefault(level, []).append((left, right))
                found[net] = level
                break
        else:
            raise ValueError(f"no track left for {net}")
    return found


# the block's outline, fixed by the assembly's floorplan
WIDTH = 74.0
PAD_BAR = (30.35, 43.35)  # 13 um of met3 on the bottom edge, centred
PREDRIVER_LEFT = 33.05  # 2 um from the guard's high-voltage well

# met3: VSS_STAGE low on the left, PAD from the bar up between the rows, and
# VDD_STAGE over the PMOS sources and down the right edge
VSS_TOP = 4.3
PAD_TOP = 21.55
SPACE3 = 0.4  # beside met3 over 3 um wide

# A, OE and DS enter from the bottom edge beside the PAD bar, each straight up to its track
INPUTS = {"A": (31.1, 6), "OE": (31.6, 5), "DS": (32.1, 4)}

# the gate nets leave the pre-driver upwards, above the NMOS legs, in this order
GATE_TRACKS = {"ngate_boost": 12.93, "ngate_base": 13.48, "pgate_base": 14.03, "pgate_boost": 14.58}
GATE_TAPS = {"ngate_boost": ("n_boost", 22.0), "ngate_base": ("n_base", 5.0),
             "pgate_base": ("p_base", 14.0), "pgate_boost": ("p_boost", 58.0)}


def draw(layout):
    cell = layout.create_cell("output_driver")
    stage = final_stage(cell, layout)
    inputs, outputs, end = predriver(cell, layout, PREDRIVER_LEFT)
    left = -IMPLANT  # the P+ guard's implant sets the block's left edge
    right = left + WIDTH - 0.05
    top = stage["p_guard"][3] + 0.2

    # VSS: the P+ guard's low side is also the pre-driver's VSS rail
    rail(cell, layout, 0.0, end + 0.1, VSS_RAIL, "psdm")

    # VDD: the pre-driver's rail joins the guard's low side, and leaves on the right
    guard_low = stage["n_guard_taps"][0]
    box(cell, layout, "met1", guard_low[2] - 0.5, VDD_RAIL[0], PREDRIVER_LEFT, guard_low[3])
    box(cell, layout, "met1", end, 0.14, right, 0.55)
    box(cell, layout, "met2", right - 1.0, 0.14, right, 0.55)
    vias(cell, layout, right - 1.0, 0.14, right, 0.55)

    # pre-driver tracks: one level for each net over the band, the top one left free
    bars = {net: [x for x, _ in pins] for net, pins in inputs.items()}
    spans = {net: (min(xs + [outputs[net]]) - 0.2, max(xs + [outputs[net]]) + 0.2)
             for net, xs in bars.items() if net in outputs}
    for net, (jog, _) in INPUTS.items():
        spans[net] = (jog - 0.2, max(bars[net]) + 0.2)
    assigned = levels(spans, {net: level for net, (_, level) in INPUTS.items()}, len(TRACKS) - 1)
    for net, level in assigned.items():
        y = TRACKS[level]
        box(cell, layout, "met2", spans[net][0], y - TRACK / 2, spans[net][1], y + TRACK / 2)
        for x in bars[net] + ([outputs[net]] if net in outputs else []):
            box(cell, layout, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

        # each input bar reaches only from its contact to its track, to keep the gates' load low
        for x, cut in inputs[net]:
            low, high = min(cut - 0.06, y - 0.16), max(cut + CUT + 0.06, y + 0.16)
            box(cell, layout, "met1", x - BAR / 2, low, x + BAR / 2, high)

    # A, OE and DS: met2 pins on the bottom edge
    for net, (jog, level) in INPUTS.items():
        box(cell, layout, "met2", jog - 0.13, 0.0, jog + 0.13, TRACKS[level] + TRACK / 2)
        port(cell, layout, "met2", net, jog - 0.13, 0.0, jog + 0.13, 0.5)

    # gate nets: up from the pre-driver, along their tracks, onto the legs' straps
    for net, y in GATE_TRACKS.items():
        leg_name, x = GATE_TAPS[net]
        strap = stage[leg_name][2]
        exit_x = outputs[net]
        box(cell, layout, "via", exit_x - VIA / 2, TRACKS[-1] - VIA / 2, exit_x + VIA / 2, TRACKS[-1] + VIA / 2)
        box(cell, layout, "met2", exit_x - 0.16, TRACKS[-1] - 0.13, exit_x + 0.16, y + TRACK / 2)
        box(cell, layout, "met2", x - 0.13, y - TRACK / 2, exit_x + 0.13, y + TRACK / 2)
        middle = (strap[1] + strap[3]) / 2
        landing(cell, layout, x, middle)
        box(cell, layout, "met2", x - 0.13, min(y, middle), x + 0.13, max(y, middle))

    # met3 regions
    vss = [(left, 0.0, 29.2, VSS_TOP), (left, 0.0, 1.2, 13.6)]
    pad = [(PAD_BAR[0], 0.0, PAD_BAR[1], PAD_TOP), (1.2 + SPACE3, VSS_TOP + SPACE3, PAD_BAR[1], PAD_TOP),
           (PAD_BAR[1], 13.5, stage["p_guard"][2], PAD_TOP)]
    vdd = [(left, PAD_TOP + SPACE3, right, top),
           (stage["p_guard"][2] + SPACE3, 0.0, right, top)]

    # PWELL_BOOST comes up through the PAD plate on a pad of its own
    ring_top = stage["n_boost"][3][3]
    well_pad = (26.3, ring_top - 0.88, 28.7, ring_top + 0.72)
    hole = (well_pad[0] - SPACE3, well_pad[1] - SPACE3, well_pad[2] + SPACE3, well_pad[3] + SPACE3)
    plate = db.Region()
    for shape in pad:
        plate.insert(db.Box(*[round(v * 1000) for v in shape]))
    plate -= db.Region(db.Box(*[round(v * 1000) for v in hole]))
    cell.shapes(index(layout, "met3")).insert(plate.merged())
    for shape in vss + vdd:
        box(cell, layout, "met3", *shape)
    box(cell, layout, "met2", *well_pad)
    box(cell, layout, "met3", *well_pad)
    via2s(cell, layout, *well_pad)

    # via2 from each strip's met2 to its net's met3
    def merged(shapes):
        found = db.Region()
        for shape in shapes:
            found.insert(db.Box(*[round(v * 1000) for v in shape]))
        return found.merged()

    nets = {"pad": plate.merged(), "vss": merged(vss), "vdd": merged(vdd)}
    for name in ("n_base", "n_boost", "p_base", "p_boost"):
        row = stage[name][0]
        diff = stage[name][1]
        for a, b, net in row:
            centre = (a + b) / 2
            kind = name[0]
            metal = METAL["n_" + net] if kind == "n" else METAL["p"]
            region = nets["pad" if net == "drain" else ("vss" if kind == "n" else "vdd")]
            strip_metal = db.Box(round((centre - metal / 2) * 1000), round((diff[1] + 0.02) * 1000),
                                 round((centre + metal / 2) * 1000), round((diff[3] - 0.04) * 1000))
            pieces = [p.bbox() for p in (region & db.Region(strip_metal)).each()
                      if p.bbox().width() == strip_metal.width()]
            if not pieces:
                raise ValueError(f"{name} strip at {centre:.2f} has no met3 over it")
            piece = max(pieces, key=lambda piece: piece.height())
            low = piece.bottom / 1000 + (0.065 if piece.bottom > strip_metal.bottom else 0.085)
            high = piece.top / 1000 - (0.065 if piece.top < strip_metal.top else 0.085)
            xs = [centre - 0.2, centre + 0.2] if metal > 0.8 else [centre]
            for x in xs:
                column(cell, layout, "via2", x, low, high, VIA2, VIA2_PITCH, 0.0)

    # met2 over the legs' rings for the junction current, but where the gate
    # straps' jogs cross and on the side of the boost PMOS that its port's
    # plate covers
    for name in ("p_base", "p_boost", "n_base", "n_boost"):
        outer = stage[name][3]
        across = WIDE_TAP if name[0] == "n" else TAP
        inner = (outer[0] + TAP, outer[1] + across, outer[2] - TAP, outer[3] - across)
        low = inner[1]
        sides = [(outer[0], low, inner[0], inner[3])]
        if name != "p_boost":
            sides.append((inner[2], low, outer[2], inner[3]))
        if name[0] == "p":
            facing = (outer[0], outer[1], outer[2], inner[1])
            sides.append((outer[0], inner[3], outer[2], outer[3]))
        else:
            facing = (outer[0], inner[3], outer[2], outer[3])
        jogs = [x for net, (leg_name, x) in GATE_TAPS.items() if leg_name == name]
        edges = [facing[0]] + [v for x in jogs for v in (x - 0.6, x + 0.6)] + [facing[2]]
        sides += [(a, facing[1], b, facing[3]) for a, b in zip(edges[::2], edges[1::2])]
        for side in sides:
            box(cell, layout, "met2", *side)
            vias(cell, layout, *side)

    # well ports: the base legs' and NWELL_BOOST on met2 to the edges
    for name, y, net in (("p_base", 19.5, "NWELL_BASE"), ("n_base", 5.0, "PWELL_BASE")):
        outer = stage[name][3]
        box(cell, layout, "met2", left, y, outer[0] + TAP, y + 2.0)
        port(cell, layout, "met2", net, left, y, left + 0.6, y + 2.0)

    # NWELL_BOOST: the ring's far side widened on met1 under a met2 plate to the right edge
    outer = stage["p_boost"][3]
    box(cell, layout, "met1", outer[2] - TAP, outer[1], outer[2] + 0.3, outer[3])
    box(cell, layout, "met2", outer[2], outer[1], right, outer[3])
    vias(cell, layout, outer[2], outer[1], outer[2] + 0.3, outer[3])
    port(cell, layout, "met2", "NWELL_BOOST", right - 0.6, 19.5, right, 21.5)
    port(cell, layout, "met3", "PWELL_BOOST", *well_pad)

    # supply and stage ports
    box(cell, layout, "met2", left, 15.0, TAP, 16.0)
    vias(cell, layout, 0.0, 15.0, TAP, 16.0)
    port(cell, layout, "met2", "VSS", left, 15.0, left + 0.4, 16.0)
    port(cell, layout, "met2", "VDD", right - 1.0, 0.14, right, 0.55)
    port(cell, layout, "met3", "PAD", PAD_BAR[0], 0.0, PAD_BAR[1], 2.0)
    port(cell, layout, "met3", "VSS_STAGE", left, 0.3, 1.2, 13.3)
    port(cell, layout, "met3", "VDD_STAGE", right - 1.0, 0.5, right, top - 0.5)

    to_origin(cell, layout)
    return cell


def main():
    layout = new_layout()
    draw(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
