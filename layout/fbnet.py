# ==============================================================================
# fbnet.py  Layout of gumtia_fbnet, cross-coupled R_F parallel C_F
# ==============================================================================
import gdstk

import devices as d

NAME = "gumtia_fbnet"

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
RES_W       = 2.85
RES_L       = 30.5
RES_PITCH   = 3.50
STRIP       = 0.80

# Units of the left half from the capacitors to its outer end, as side and
# group: 0 is R_F, 1 to 3 the low-gain branches. The right half is its mirror
# image, so every group of either side has its centroid on the axis. R_F sits
# next to the capacitors with a branch unit at each end of the half, which
# keeps the input and feedback buses short and R_F off the row's edges.
HALF_ORDER  = "P3 N0 P0 P0 N0 P1 N1 N2 P2 N3 P3 P2 N2 N1 P1 N3"

CAP_W       = 8.20
CAP_GAP     = 2.00
CAP_ORDER   = "PNNP"
CAP_MARGIN  = 1.50
CAP_RISE    = 1.80
CONTACT     = 1.00
RISER       = 1.00
DROP        = 1.00

BUS         = 1.00
BUS_SPACE   = 0.50
BRANCH_BUS  = 0.50
SIDE_GAP    = 1.50
SWITCH_GAP  = 0.60
LG_BUS      = 0.60
TAP_GAP     = 0.60
TAP_HEIGHT  = 0.41

SWITCHES = {
    "input":  {"w": 12.0, "nf": 2, "pitch": 3.8},
    "return": {"w": 20.0, "nf": 4, "pitch": 4.6},
}
SWITCH_L    = 0.15
SWITCH_AXIS = 2.40
STRAP       = 0.50
AROUND      = 1.00
GATE_STRAP  = 0.45
LG_STRAP    = 0.50

SIDES = {
    "P": {"input": "inp", "feedback": "fbn"},
    "N": {"input": "inn", "feedback": "fbp"},
}

# Buses from the row outwards, with the space beyond each. The inputs and the
# feedback nets lie next to the units, then the N branches beside inn and fbp,
# then the P branches. A wider space parts each side's nets from the other's,
# which swing in antiphase in low gain.
BRANCHES    = ["P1", "N1", "P2", "N2", "P3", "N3"]
LOWER_STACK = [("inp", BUS, BUS_SPACE), ("inn", BUS, SIDE_GAP),
               ("N1_input", BRANCH_BUS, BUS_SPACE), ("N2_input", BRANCH_BUS, BUS_SPACE),
               ("N3_input", BRANCH_BUS, SIDE_GAP),
               ("P1_input", BRANCH_BUS, BUS_SPACE), ("P2_input", BRANCH_BUS, BUS_SPACE),
               ("P3_input", BRANCH_BUS, 0.0)]
UPPER_STACK = [("fbn", BUS, BUS_SPACE), ("fbp", BUS, SIDE_GAP),
               ("N1_feedback", BRANCH_BUS, BUS_SPACE), ("N2_feedback", BRANCH_BUS, BUS_SPACE),
               ("N3_feedback", BRANCH_BUS, SIDE_GAP),
               ("P1_feedback", BRANCH_BUS, BUS_SPACE), ("P2_feedback", BRANCH_BUS, BUS_SPACE),
               ("P3_feedback", BRANCH_BUS, 0.0)]


def overlap(a, b, margin=0.1):
    return (max(a[0], b[0]) + margin, max(a[1], b[1]) + margin,
            min(a[2], b[2]) - margin, min(a[3], b[3]) - margin)


def unit_nets(token):
    side, group = token[0], token[1]
    if group == "0":
        return SIDES[side]["input"], SIDES[side]["feedback"]
    return f"{side}{group}_input", f"{side}{group}_feedback"


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
def footprint(kind, **options):
    """The boxes mos() draws for a switch at the origin, for placing it."""
    size = SWITCHES[kind]
    scratch = gdstk.Cell("scratch")
    return d.mos(scratch, "nfet_01v8_lvt", size["w"], SWITCH_L, size["nf"], 0, 0, **options)


def switch(cell, kind, x, y, sign, buses, inner, outer, gate_bus):
    """One lg switch, sign -1 on the P side and +1 on the mirrored N side.

    inner is the input or feedback net, on the odd strips, and outer the
    branch net, on the even ones. The strip bus that faces the buses reaches
    its net directly; the other net goes round the side towards the axis.
    """
    size = SWITCHES[kind]
    pad = "left" if sign < 0 else "right"
    gate = "bottom" if kind == "input" else "top"
    length = size["nf"] * (SWITCH_L + d.SD_WIDTH) + d.SD_WIDTH
    x0 = x - length if sign < 0 else x
    device = d.mos(cell, "nfet_01v8_lvt", size["w"], SWITCH_L, size["nf"], x0, y,
                   gate=gate, pad=pad)
    diff = device["diff"]
    middle = d.centre(diff)[0]
    if sign < 0:
        around = (diff[2] + AROUND, diff[2] + AROUND + STRAP)
    else:
        around = (diff[0] - AROUND - STRAP, diff[0] - AROUND)

    if kind == "input":
        direct, round_bus, round_net = device["drain"], device["source"], outer
        d.rect(cell, "met1", diff[0], direct[1], diff[2], direct[3])
        strap = d.rect(cell, "met1", middle - STRAP / 2, direct[1],
                       middle + STRAP / 2, buses[inner][3])
        d.via(cell, "met1", "met2", overlap(strap, buses[inner]))
        d.rect(cell, "met1", min(round_bus[0], around[0]), round_bus[1],
               max(round_bus[2], around[1]), round_bus[3])
        riser = d.rect(cell, "met1", around[0], round_bus[1], around[1], buses[round_net][3])
    else:
        direct, round_bus, round_net = device["source"], device["drain"], inner
        strap = d.rect(cell, "met1", middle - STRAP / 2, buses[outer][1],
                       middle + STRAP / 2, direct[3])
        d.via(cell, "met1", "met2", overlap(strap, buses[outer]))
        d.rect(cell, "met1", min(round_bus[0], around[0]), round_bus[1],
               max(round_bus[2], around[1]), round_bus[3])
        riser = d.rect(cell, "met1", around[0], buses[round_net][1], around[1], round_bus[3])
    d.via(cell, "met1", "met2", overlap(riser, buses[round_net]))

    # Gate down or up to its lg bus, on the outer side
    pad_box = device["gate"]
    if sign < 0:
        span = (pad_box[2] - GATE_STRAP, pad_box[2])
    else:
        span = (pad_box[0], pad_box[0] + GATE_STRAP)
    if kind == "input":
        strap = d.rect(cell, "met1", span[0], gate_bus[1], span[1], pad_box[3])
    else:
        strap = d.rect(cell, "met1", span[0], pad_box[1], span[1], gate_bus[3])
    d.via(cell, "met1", "met2", overlap(strap, gate_bus, 0.05))
    return device


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(library):
    cell = library.new_cell(NAME)
    half_order = HALF_ORDER.split()
    cap_span = len(CAP_ORDER) * CAP_W + (len(CAP_ORDER) - 1) * CAP_GAP
    gap = cap_span + 2 * CAP_MARGIN

    # Switch rows and buses, from the bottom
    input_shape = footprint("input", gate="bottom", pad="left")
    return_shape = footprint("return", gate="top", pad="left")

    tap_low = 0.0
    lg_low_y = tap_low + TAP_HEIGHT + TAP_GAP
    input_y = lg_low_y + LG_BUS + SWITCH_GAP - input_shape["outline"][1]
    lower_y = input_y + input_shape["outline"][3] + SWITCH_GAP

    # Buses, each as long as its outermost unit needs
    reach = {}
    for slot, token in enumerate(half_order):
        for name in unit_nets(token):
            reach[name] = gap / 2 + (slot + 1) * RES_PITCH
    buses = {}
    y = lower_y
    for index, (name, width, space) in enumerate(reversed(LOWER_STACK)):
        if index:
            y += space
        buses[name] = d.rect(cell, "met2", -reach[name], y, reach[name], y + width)
        y += width
    res_y = y + BUS_SPACE
    poly_top = res_y + RES_L + 2 * d.RES_HEAD
    y = poly_top + BUS_SPACE
    for name, width, space in UPPER_STACK:
        buses[name] = d.rect(cell, "met2", -reach[name], y, reach[name], y + width)
        y += width + space
    return_y = y + SWITCH_GAP - return_shape["outline"][1]
    lg_high_y = return_y + return_shape["outline"][3] + SWITCH_GAP
    tap_high = lg_high_y + LG_BUS + TAP_GAP

    # R_F and branch units, halves mirrored about the axis
    outlines = {"left": [], "right": []}
    for slot, token in enumerate(half_order):
        for half, x in (("left", -gap / 2 - (slot + 1) * RES_PITCH),
                        ("right", gap / 2 + slot * RES_PITCH)):
            x += (RES_PITCH - RES_W) / 2
            unit = d.res_high_po(cell, RES_W, RES_L, x, res_y + d.RES_HEAD, implants=False)
            outlines[half].append(unit["poly"])
            low, high = unit_nets(token)
            middle = d.centre(unit["poly"])[0]
            bottom = d.rect(cell, "met1", middle - STRIP / 2, buses[low][1],
                            middle + STRIP / 2, unit["bottom"][3])
            top = d.rect(cell, "met1", middle - STRIP / 2, unit["top"][1],
                         middle + STRIP / 2, buses[high][3])
            d.via(cell, "met1", "met2", overlap(bottom, buses[low]))
            d.via(cell, "met1", "met2", overlap(top, buses[high]))
    for half in outlines.values():
        d.res_implants(cell, d.union(*half))

    # C_F units in a row between the halves
    # Each top plate is contacted on a small via3 patch at its lower edge.
    # Magic counts met4 over the capm as wiring to the bottom plate, which a
    # full plate of met4 would add to C_F.
    cap_y = buses["inp"][3] + CAP_RISE
    for index, side in enumerate(CAP_ORDER):
        x = -cap_span / 2 + index * (CAP_W + CAP_GAP)
        middle = x + CAP_W / 2
        patch = (middle - CONTACT / 2, cap_y + d.CAPM_VIA3,
                 middle + CONTACT / 2, cap_y + d.CAPM_VIA3 + CONTACT)
        cap = d.mim(cell, CAP_W, CAP_W, x, cap_y, patch)
        # Top plate down to the input bus
        bus = buses[SIDES[side]["input"]]
        drop = d.rect(cell, "met4", middle - DROP / 2, bus[1], middle + DROP / 2, cap["top"][3])
        d.via_stack(cell, "met2", "met4", overlap(drop, bus, 0.15))
        # Bottom plate up to the feedback bus
        bus = buses[SIDES[side]["feedback"]]
        riser = d.rect(cell, "met3", middle - RISER / 2, cap["bottom"][3],
                       middle + RISER / 2, bus[3])
        d.via(cell, "met2", "met3", overlap(riser, bus))

    # Switch rows with their lg buses, joined on the axis
    rows = (("input", input_y, lg_low_y), ("return", return_y, lg_high_y))
    lg = {}
    for kind, row_y, bus_y in rows:
        count = len(BRANCHES) // 2
        pitch = SWITCHES[kind]["pitch"]
        span = SWITCH_AXIS + count * pitch
        lg[kind] = d.rect(cell, "met2", -span, bus_y, span, bus_y + LG_BUS)
        for branch in BRANCHES:
            side, number = branch[0], int(branch[1])
            sign = -1 if side == "P" else 1
            x = sign * (SWITCH_AXIS + (number - 1) * pitch)
            if kind == "input":
                inner, outer = SIDES[side]["input"], f"{branch}_input"
            else:
                inner, outer = SIDES[side]["feedback"], f"{branch}_feedback"
            switch(cell, kind, x, row_y, sign, buses, inner, outer, lg[kind])
    axis = d.rect(cell, "met1", -LG_STRAP / 2, lg["input"][1], LG_STRAP / 2, lg["return"][3])
    d.via(cell, "met1", "met2", overlap(axis, lg["input"], 0.05))
    d.via(cell, "met1", "met2", overlap(axis, lg["return"], 0.05))

    # Substrate taps beside both switch rows
    tap_span = max(lg["input"][2], lg["return"][2])
    ground_low = d.tap(cell, "p", -tap_span, tap_low, tap_span, tap_low + TAP_HEIGHT)
    d.tap(cell, "p", -tap_span, tap_high, tap_span, tap_high + TAP_HEIGHT)

    # Ports
    for name in ("inp", "inn", "fbn", "fbp"):
        d.pin(cell, "met2", name, buses[name])
    d.pin(cell, "met2", "lg", lg["input"])
    d.pin(cell, "met1", "vss", ground_low["met1"])
    return cell
