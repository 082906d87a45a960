# ==============================================================================
# ftd.py  Layout of gumtia_ftd, fT doubler with input common-mode loop
# ==============================================================================
import gdstk

import devices as d

NAME = "gumtia_ftd"

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes as in cells/gumtia_ftd.sp; w is the total width over nf fingers.
DEVICES = {
    "pair":    {"kind": "nfet_01v8_lvt", "w": 12.0, "l": 0.15, "nf": 4},
    "neutral": {"kind": "nfet_01v8_lvt", "w":  6.0, "l": 0.15, "nf": 2},
    "tail":    {"kind": "nfet_01v8",     "w": 24.0, "l": 0.50, "nf": 4},
    "error":   {"kind": "pfet_01v8",     "w":  4.0, "l": 0.15, "nf": 1},
    "mirror":  {"kind": "nfet_01v8",     "w":  1.5, "l": 0.50, "nf": 1},
    "switch":  {"kind": "pfet_01v8",     "w": 24.0, "l": 0.18, "nf": 4},
    "off":     {"kind": "nfet_01v8",     "w": 0.42, "l": 0.15, "nf": 1},
    "load":    {"w": 2.0, "l": 5.3},
    "rtail":   {"w": 0.5, "l": 8.6},
    "cc":      {"w": 22.0, "l": 22.0},
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The pair row's diffusion starts at the origin. Tracks are heights above the
# diffusion's lower edge as shares of the finger.
DP_TRACK       = 0.90
SA_TRACK       = 0.62
SB_TRACK       = 0.38
DN_TRACK       = 0.10
TRACK          = 0.26
SOURCE_BUS     = 0.34
DRAIN_CONTACT  = 0.60
SOURCE_CONTACT = 1.40
DROP           = 0.55
DROP_OUT       = 0.20

LOAD_GAP       = 1.30
HEAD_GAP       = 0.25
POLY_SPACE     = 0.21
HEAD           = d.LICON + 2 * d.POLY_LICON_END
HEAD_PITCH     = d.LICON + 2 * d.POLY_LICON + POLY_SPACE

O1N_Y          = -1.45
O1P_Y          = -1.95
O1_BUS         = 0.30
TAIL_TOP       = -2.60
TAP_Y          = -10.40
TAP_HEIGHT     = 0.41
VDD_Y          = 12.60
VDD_BUS        = 0.60

COLUMN_GAP     = 1.50
RPM_WIDTH      = 1.27
RPM_CLEAR      = 1.00
ERROR_GAP      = 1.20
ERROR_TOP      = -2.70
MIRROR_TOP     = -7.40
NWELL_EDGE     = 0.20
NTAP_GAP       = 0.45
NTAP_WIDTH     = 0.41
ETAIL_Y        = -1.85
SWITCH_Y       = 4.00
FEED_Y         = 12.125
FEED_BUS       = 0.29
OFF_GAP        = 0.60
OFF_Y          = -8.55

CAP_GAP        = 1.50
CAP_CLEAR      = 1.50
CAP_BOTTOM     = -8.50
CAP_PATCH      = 1.00
CAP_TAB        = 2.00
VTAIL_STACK    = (0.60, 0.50)


def box_at(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def footprint(kind, **options):
    """The boxes mos() draws for a device at the origin, for placing it."""
    size = DEVICES[kind]
    scratch = gdstk.Cell("scratch")
    return d.mos(scratch, size["kind"], size["w"], size["l"], size["nf"], 0, 0, **options)


def mos(cell, kind, x, y, **options):
    size = DEVICES[kind]
    return d.mos(cell, size["kind"], size["w"], size["l"], size["nf"], x, y, **options)


# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------
def fingers(cell, finger, l, x, y, strips, gates, spans=None):
    """One diffusion of fingers, each gate contacted at its own end.

    strips names the net of each source or drain strip, gates the net and the
    side ("top" or "bottom") of each gate, and optionally the level of its
    head, 1 for a head set one head further out beside its neighbours'.
    Neighbouring gates of one net, side and level share a head. spans may
    give the contacted height (y0, y1) of a net's strips; other strips are
    contacted over the whole finger. Returns the diffusion, the li1 of every
    strip and the head groups with their licons and li1. Draws no implant.
    """
    spans = spans or {}
    gates = [tuple(gate) + (0,) * (3 - len(gate)) for gate in gates]
    # A strip between two heads of different nets on one side is widened so
    # that the heads keep the poly space.
    widths = []
    for index in range(len(strips)):
        left  = gates[index - 1] if index > 0 else None
        right = gates[index] if index < len(gates) else None
        clash = left and right and left[1:] == right[1:] and left[0] != right[0]
        widths.append(max(d.SD_WIDTH, HEAD_PITCH - l) if clash else d.SD_WIDTH)
    lefts = [x]
    for width in widths[:-1]:
        lefts.append(lefts[-1] + width + l)
    length = lefts[-1] + widths[-1] - x
    top    = y + finger
    diff   = d.rect(cell, "diff", x, y, x + length, top)
    gate_x = [lefts[index] + widths[index] for index in range(len(gates))]

    # Strips
    lis = []
    for left, width, net in zip(lefts, widths, strips):
        middle = left + width / 2
        low, high = spans.get(net, (y, top))
        region = (middle - d.LICON / 2, max(low, y + d.DIFF_LICON),
                  middle + d.LICON / 2, min(high, top - d.DIFF_LICON))
        array = d.cuts(cell, "licon", region, d.LICON, d.LICON_SPACE)
        lis.append(d.fill(cell, "li1", d.grow(array, 0, d.LI_LICON_END)))

    # Heads
    groups = []
    for index, (net, side, level) in enumerate(gates):
        last = groups[-1] if groups else None
        if (last and (last["net"], last["side"], last["level"]) == (net, side, level)
                and last["gates"][-1] == index - 1):
            last["gates"].append(index)
        else:
            groups.append({"net": net, "side": side, "level": level, "gates": [index]})
    for group in groups:
        drop = group["level"] * (HEAD + POLY_SPACE)
        base = top + HEAD_GAP + drop if group["side"] == "top" else y - HEAD_GAP - HEAD - drop
        licons = []
        for index in group["gates"]:
            middle = gate_x[index] + l / 2
            licons.append(d.rect(cell, "licon", middle - d.LICON / 2, base + d.POLY_LICON_END,
                                 middle + d.LICON / 2, base + d.POLY_LICON_END + d.LICON))
        row = d.union(*licons)
        group["poly"]   = d.fill(cell, "poly", (row[0] - d.POLY_LICON, base,
                                                row[2] + d.POLY_LICON, base + HEAD))
        if group["side"] == "top":
            group["li1"] = d.fill(cell, "li1", d.grow(row, d.LI_LICON_END + 0.01, 0))
        else:
            group["li1"] = d.fill(cell, "li1", d.grow(row, 0, d.LI_LICON_END + 0.01))
        group["licons"] = licons
    # One npc strip a side, since heads of different nets sit closer than
    # npc's own space
    for side in ("top", "bottom"):
        licons = [licon for g in groups if g["side"] == side for licon in g["licons"]]
        if licons:
            d.fill(cell, "npc", d.grow(d.union(*licons), d.NPC_PCON))

    # Gates
    for index, (net, side, level) in enumerate(gates):
        left = gate_x[index]
        drop = level * (HEAD + POLY_SPACE)
        if side == "top":
            d.rect(cell, "poly", left, y - d.GATE_EXTENSION, left + l, top + HEAD_GAP + HEAD + drop)
        else:
            d.rect(cell, "poly", left, y - HEAD_GAP - HEAD - drop, left + l, top + d.GATE_EXTENSION)
    return {"diff": diff, "strips": lis, "groups": groups}


def strip_contact(cell, x, y, top):
    """mcon, and via and via2 as top asks, stacked on a strip at (x, y)."""
    d.fill(cell, "mcon", box_at(x, y, d.MCON / 2, d.MCON / 2))
    d.fill(cell, "met1", box_at(x, y, 0.13, 0.165))
    if top in ("met2", "met3"):
        d.fill(cell, "via", box_at(x, y, 0.075, 0.075))
    if top == "met3":
        d.fill(cell, "met2", box_at(x, y, 0.14, 0.185))
        d.fill(cell, "via2", box_at(x, y, 0.10, 0.10))


def bus_stack(cell, bus, x0, x1):
    """via and via2 from a met1 bus up to met3 between x0 and x1.

    The cuts keep to the bus's height, since the straps of the strips it
    crosses end 0.14 um below it. Returns the via2 array.
    """
    y = d.centre(bus)[1]
    lower = d.cuts(cell, "via", (x0, y - 0.075, x1, y + 0.075), 0.15, 0.17)
    upper = d.cuts(cell, "via2", (x0, y - 0.10, x1, y + 0.10), 0.20, 0.20)
    d.fill(cell, "met2", d.union(d.grow(lower, 0.085, 0.085), d.grow(upper, 0.085, 0.085)))
    return upper


def head_contact(cell, group):
    """mcons on a head's licons; returns the met1 over them."""
    for licon in group["licons"]:
        d.fill(cell, "mcon", licon)
    return d.grow(d.union(*group["licons"]), d.MET1_MCON, d.MET1_MCON_END)


# ------------------------------------------------------------------------------
# Pair row
# ------------------------------------------------------------------------------
# Each period holds one finger of each pair device, xm1 and xm2 sharing srca,
# xm3 and xm4 srcb, and xm1 and xm3 (xm2 and xm4) sharing a drain strip.
# Periods alternate with their mirror images, which puts the four centroids
# on the row's middle.
FORWARD = {
    "strips": ["srca", "o2p", "srcb", "o2n"],
    "gates":  [("o1n", "bottom"), ("o1cm", "top"), ("o1p", "bottom"), ("o1cm", "top")],
}
MIRROR = {
    "strips": ["srca", "o2n", "srcb", "o2p"],
    "gates":  [("o1cm", "top"), ("o1p", "bottom"), ("o1cm", "top"), ("o1n", "bottom")],
}
TRACKS = {"o2p": DP_TRACK, "srca": SA_TRACK, "srcb": SB_TRACK, "o2n": DN_TRACK}

# The neutralising fingers split drain strips of their own net, taken from
# both ends of the row. Magic gives a device whose drain is its source the
# whole node's diffusion area, so they add as little diffusion as can be.
NEUTRAL = {"o2p": "o1p", "o2n": "o1n"}


def pair_pattern(periods, neutral_fingers):
    strips, gates = [], []
    for index in range(periods):
        period = FORWARD if index % 2 == 0 else MIRROR
        strips += period["strips"]
        gates  += period["gates"]
    strips.append("srca")
    slots = []
    for net in NEUTRAL:
        found = [index for index, name in enumerate(strips) if name == net]
        half = neutral_fingers // 2
        slots += found[:half] + found[len(found) - half:]
    for slot in sorted(slots, reverse=True):
        net = strips[slot]
        strips.insert(slot, net)
        gates.insert(slot, (NEUTRAL[net], "bottom", 1))
    return strips, gates


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(library):
    cell = library.new_cell(NAME)
    pair    = DEVICES["pair"]
    neutral = DEVICES["neutral"]
    finger  = d.snap(pair["w"] / pair["nf"])
    if abs(neutral["w"] / neutral["nf"] - finger) > 1e-6:
        raise ValueError("the neutralising devices share the pair's finger width")

    # Pair row with the neutralising fingers inside it.
    # Drain strips are contacted only beside their tracks at the finger ends,
    # sources only over the middle, so that no drain li1 runs beside a source
    # li1. The drain strip's own resistance lies in series with a current
    # source; the sources' uncontacted ends add some 13 ohm a strip.
    strips, gates = pair_pattern(pair["nf"], neutral["nf"])
    contacted = {}
    for net in ("o2p", "o2n"):
        y = finger * TRACKS[net]
        contacted[net] = (y - DRAIN_CONTACT / 2, y + DRAIN_CONTACT / 2)
    for net in ("srca", "srcb"):
        contacted[net] = (finger / 2 - SOURCE_CONTACT / 2, finger / 2 + SOURCE_CONTACT / 2)
    row = fingers(cell, finger, pair["l"], 0, 0, strips, gates, contacted)
    length = row["diff"][2]
    d.fill(cell, "nsdm", d.grow(row["diff"], d.IMPLANT_DIFF))
    d.fill(cell, "lvtn", d.grow(row["diff"], d.LVTN_GATE))

    # Strip contacts
    track_y = {net: finger * share for net, share in TRACKS.items()}
    spans = {net: [] for net in TRACKS}
    for strip, net in zip(row["strips"], strips):
        x = d.centre(strip)[0]
        strip_contact(cell, x, track_y[net], "met3" if net.startswith("src") else "met2")
        spans[net].append(x)

    # Loads beside the row ends, their lower heads level with the drain tracks
    load = DEVICES["load"]
    load_x = {"o2p": -LOAD_GAP - load["w"], "o2n": length + LOAD_GAP}
    loads = {}
    for net in ("o2p", "o2n"):
        y = track_y[net]
        y_body = y - d.POLY_LICON_END - d.LICON / 2 + d.RES_HEAD
        loads[net] = d.res_high_po(cell, load["w"], load["l"], load_x[net], y_body, implants=False)
        d.res_implants(cell, loads[net]["poly"])
        pad = loads[net]["bottom"]
        x = pad[2] - 0.25 if net == "o2p" else pad[0] + 0.25
        reach = spans[net] + [x]
        track = d.rect(cell, "met2", min(reach) - 0.16, y - TRACK / 2,
                       max(reach) + 0.16, y + TRACK / 2)
        d.fill(cell, "via", box_at(x, y, 0.075, 0.075))
        d.pin(cell, "met2", net, track)

    # Source buses on met3, dropped at the row's ends to the tails
    drops = {"srca": (-DROP_OUT, -DROP_OUT + DROP),
             "srcb": (length + DROP_OUT - DROP, length + DROP_OUT)}
    for net, (x0, x1) in drops.items():
        y = track_y[net]
        d.rect(cell, "met3", min(spans[net] + [x0]) - 0.2, y - SOURCE_BUS / 2,
               max(spans[net] + [x1]) + 0.2, y + SOURCE_BUS / 2)

    # Gate heads, o1cm on top
    tops = [g for g in row["groups"] if g["side"] == "top"]
    d.fill(cell, "li1", d.union(*[g["li1"] for g in tops]))
    corner = tops[0]["licons"][0]
    d.fill(cell, "mcon", corner)
    o1cm = d.fill(cell, "met1", d.pad_for(corner, d.MET1_MCON_END, d.MET1_AREA))
    d.pin(cell, "met1", "o1cm", o1cm)

    # Gate heads, o1n on met1 and o1p on met2 below
    bottoms = [g for g in row["groups"] if g["side"] == "bottom"]
    o1p_bus = (O1P_Y - O1_BUS / 2, O1P_Y + O1_BUS / 2)
    o1n_bus = (O1N_Y - O1_BUS / 2, O1N_Y + O1_BUS / 2)
    xs = {"o1p": [], "o1n": []}
    for group in bottoms:
        pad = head_contact(cell, group)
        x = d.centre(pad)[0]
        xs[group["net"]].append(x)
        if group["net"] == "o1p":
            # Down on met2 across the o1n bus
            y = d.centre(pad)[1]
            d.fill(cell, "met1", d.union(pad, box_at(x, y, 0.13, 0.165)))
            d.fill(cell, "via", box_at(x, y, 0.075, 0.075))
            d.fill(cell, "met2", (x - 0.13, o1p_bus[0], x + 0.13, y + 0.165))
        else:
            d.fill(cell, "met1", (pad[0], o1n_bus[0], pad[2], pad[3]))
    o1p = d.rect(cell, "met2", min(xs["o1p"]) - 0.3, o1p_bus[0], max(xs["o1p"]) + 0.3, o1p_bus[1])
    o1n = d.rect(cell, "met1", min(xs["o1n"]) - 0.3, o1n_bus[0], max(xs["o1n"]) + 0.3, o1n_bus[1])
    d.pin(cell, "met2", "o1p", o1p)
    d.pin(cell, "met1", "o1n", o1n)

    # Tails, each drain bus under its source drop
    shape = footprint("tail", gate="bottom", pad="right")
    tail_y = TAIL_TOP - shape["diff"][3]
    tails = {}
    for net, (x0, x1) in drops.items():
        bus = shape["drain"]
        x = (x0 + x1) / 2 - d.centre(bus)[0]
        tails[net] = mos(cell, "tail", x, tail_y, gate="bottom", pad="right")
        landing = bus_stack(cell, tails[net]["drain"], x0 + 0.07, x1 - 0.07)
        y = track_y[net]
        d.rect(cell, "met3", x0, landing[1] - 0.1, x1, y + SOURCE_BUS / 2)

    # Input common-mode column, tail resistor
    column_x = loads["o2n"]["poly"][2] + COLUMN_GAP
    left = loads["o2p"]["poly"][0]
    rtail = DEVICES["rtail"]
    top_pad = loads["o2p"]["top"]
    y_body = d.centre(top_pad)[1] + d.POLY_LICON_END + d.LICON / 2 - d.RES_HEAD - rtail["l"]
    xrt = d.res_high_po(cell, rtail["w"], rtail["l"], column_x, y_body, implants=False)
    implant = d.res_implants(cell, xrt["poly"])
    # rpm is at least 1.27 um wide, wider than a narrow resistor's own margin
    spread = max(0, (RPM_WIDTH - (implant[2] - implant[0])) / 2 + d.GRID)
    d.fill(cell, "rpm", d.grow(implant, spread, 0))

    # Error pair and mirror. With one finger the strips are alike, so the
    # upper bus that mos() calls the drain is the error pair's source, etail.
    error_shape = footprint("error", gate="top", pad="left")
    error_y = ERROR_TOP - error_shape["diff"][3]
    ea_x = xrt["poly"][2] + RPM_WIDTH / 2 + RPM_CLEAR - error_shape["outline"][0]
    xea = mos(cell, "error", ea_x, error_y, gate="top", pad="left")
    eb_x = ea_x + (error_shape["diff"][2] - error_shape["diff"][0]) + ERROR_GAP
    xeb = mos(cell, "error", eb_x, error_y, gate="top", pad="right")

    mirror_shape = footprint("mirror", gate="bottom", pad="left")
    mirror_y = MIRROR_TOP - mirror_shape["diff"][3]
    # Each mirror's drain strip lies under its error device's lower strip
    offset = xea["source"][0] - mirror_shape["drain"][0]
    xla = mos(cell, "mirror", offset, mirror_y, gate="bottom", pad="left")
    offset = xeb["source"][0] - mirror_shape["drain"][0]
    xlb = mos(cell, "mirror", offset, mirror_y, gate="bottom", pad="left")

    # etail, error tops to the tail resistor
    etail_bar = (xrt["bottom"][0], ETAIL_Y - 0.15, xeb["drain"][2], ETAIL_Y + 0.15)
    d.fill(cell, "met1", etail_bar)
    d.fill(cell, "met1", (xrt["bottom"][0], xrt["bottom"][1], xrt["bottom"][2], etail_bar[3]))
    for device in (xea, xeb):
        bus = device["drain"]
        d.fill(cell, "met1", (bus[0], bus[1], bus[2], etail_bar[3]))

    # ela, error drain to the mirror drain and both mirror gates
    d.fill(cell, "met1", d.union(xea["source"], xla["drain"]))
    d.fill(cell, "met1", d.union(xeb["source"], xlb["drain"]))
    ela = xla["drain"]
    gate = xla["gate"]
    d.fill(cell, "met1", (gate[0], gate[1], gate[0] + 0.29, ela[3]))
    d.fill(cell, "met1", (gate[0], ela[1], ela[2], ela[3]))
    gate = xlb["gate"]
    d.fill(cell, "met1", (ela[0], ela[1], gate[0] + 0.29, ela[3]))
    d.fill(cell, "met1", (gate[0], gate[1], gate[0] + 0.29, ela[3]))

    # Well and its tap
    ntap_x = xeb["outline"][2] + NTAP_GAP
    ntap = d.tap(cell, "n", ntap_x, xeb["diff"][1], ntap_x + NTAP_WIDTH, xeb["diff"][3])
    nwell = (xea["outline"][0] - NWELL_EDGE, xea["diff"][1] - NWELL_EDGE,
             ntap["tap"][2] + d.NWELL_NTAP + 0.1, xea["diff"][3] + NWELL_EDGE)
    d.fill(cell, "nwell", nwell)

    # Tail switch above the error pair, in a well of its own
    switch_shape = footprint("switch", gate="bottom", pad="left")
    switch_x = xrt["poly"][2] + RPM_WIDTH / 2 + RPM_CLEAR - switch_shape["outline"][0]
    xsw = mos(cell, "switch", switch_x, SWITCH_Y, gate="bottom", pad="left")
    switch_tap_x = xsw["outline"][2] + NTAP_GAP
    switch_tap = d.tap(cell, "n", switch_tap_x, xsw["diff"][1],
                       switch_tap_x + NTAP_WIDTH, xsw["diff"][3])
    d.fill(cell, "nwell", (xsw["diff"][0] - NWELL_EDGE, xsw["diff"][1] - NWELL_EDGE,
                           switch_tap["tap"][2] + d.NWELL_NTAP + 0.1, xsw["diff"][3] + NWELL_EDGE))

    # feed, switch drains to the tail resistor's head under the supply bus
    bus = xsw["drain"]
    d.fill(cell, "met1", (bus[0], bus[1], bus[2], FEED_Y + FEED_BUS))
    d.fill(cell, "met1", (xrt["top"][0], FEED_Y, bus[2], FEED_Y + FEED_BUS))
    d.fill(cell, "met1", (xrt["top"][0], xrt["top"][1], xrt["top"][2], FEED_Y + FEED_BUS))

    # Capacitor to the right of the column
    cc = DEVICES["cc"]
    cap_x = nwell[2] + CAP_GAP + CAP_CLEAR
    patch = (cap_x + d.CAPM_VIA3, CAP_BOTTOM + d.CAPM_VIA3,
             cap_x + d.CAPM_VIA3 + CAP_PATCH, CAP_BOTTOM + d.CAPM_VIA3 + CAP_PATCH)
    xcc = d.mim(cell, cc["w"], cc["l"], cap_x, CAP_BOTTOM, patch)

    # vtail, tail gates, mirror output, capacitor top plate
    vtail_y = d.centre(tails["srca"]["gate"])[1]
    stack_x = cap_x - CAP_CLEAR - VTAIL_STACK[0]
    stack = d.via_stack(cell, "met2", "met4",
                        (stack_x, patch[1], stack_x + VTAIL_STACK[0], patch[1] + VTAIL_STACK[1]))
    d.fill(cell, "met4", (stack["met4"][0], patch[1] - 0.065, patch[2] + 0.065, patch[3] + 0.065))
    vtail = d.rect(cell, "met2", tails["srca"]["gate"][0], vtail_y - 0.15,
                   stack["met2"][2], vtail_y + 0.15)
    d.fill(cell, "met2", (stack["met2"][0], vtail[1], stack["met2"][2], stack["met2"][3]))
    for net in tails:
        gate = tails[net]["gate"]
        d.via(cell, "met1", "met2", box_at(*d.centre(gate), 0.075, 0.075))
    drain = xlb["drain"]
    x = d.centre(drain)[0]
    landing = d.via(cell, "met1", "met2", box_at(x, d.centre(drain)[1], 0.075, 0.075))
    d.fill(cell, "met2", (x - 0.15, vtail[1], x + 0.15, landing["met2"][3]))

    # Tail hold-off beside the mirror, its drain down to vtail
    off_x = xlb["outline"][2] + OFF_GAP
    xoff = mos(cell, "off", off_x, OFF_Y, gate="top", pad="right")
    drain = xoff["drain"]
    x = d.centre(drain)[0]
    landing = d.via(cell, "met1", "met2", box_at(x, d.centre(drain)[1], 0.075, 0.075))
    d.fill(cell, "met2", (x - 0.15, vtail[1], x + 0.15, landing["met2"][3]))

    # Substrate tap along the bottom
    right = cap_x + CAP_TAB + 1.5
    tap = d.tap(cell, "p", left, TAP_Y, right, TAP_Y + TAP_HEIGHT)
    ground = tap["met1"]
    for net in tails:
        bus = tails[net]["source"]
        d.fill(cell, "met1", (bus[0], ground[1], bus[2], bus[3]))
    for device in (xla, xlb, xoff):
        bus = device["source"]
        d.fill(cell, "met1", (bus[0], ground[1], bus[2], bus[3]))
    tab = d.rect(cell, "met3", cap_x, ground[1], cap_x + CAP_TAB, xcc["bottom"][1] + 0.1)
    d.via_stack(cell, "met1", "met3",
                (tab[0] + 0.2, ground[1] + 0.02, tab[2] - 0.2, ground[3] - 0.02))
    d.pin(cell, "met1", "vss", ground)

    # Supply bus along the top
    supply = d.rect(cell, "met1", left, VDD_Y, ntap["met1"][2], VDD_Y + VDD_BUS)
    for unit in (loads["o2p"], loads["o2n"]):
        pad = unit["top"]
        d.fill(cell, "met1", (pad[0], pad[1], pad[2], VDD_Y))
    strap = ntap["met1"]
    d.fill(cell, "met1", (strap[0], strap[1], strap[2], VDD_Y))
    bus = xsw["source"]
    d.fill(cell, "met1", (bus[0], bus[1], strap[2], bus[3]))
    column = switch_tap["met1"]
    d.fill(cell, "met1", (column[0], bus[1], column[2], column[3]))
    d.pin(cell, "met1", "vdd", supply)

    # pd, up from the hold-off gate and across to the switch gate
    gates = {}
    for name, device in (("off", xoff), ("switch", xsw)):
        gates[name] = d.via(cell, "met1", "met2", box_at(*d.centre(device["gate"]), 0.075, 0.075))["met2"]
    x = d.centre(gates["off"])[0]
    y = d.centre(gates["switch"])[1]
    riser = d.rect(cell, "met2", x - 0.15, gates["off"][1], x + 0.15, y + 0.15)
    d.fill(cell, "met2", (gates["switch"][0], y - 0.15, riser[2], y + 0.15))
    d.pin(cell, "met2", "pd", riser)

    # Remaining ports
    d.pin(cell, "met1", "fbcm", xea["gate"])
    d.pin(cell, "met1", "vicm", xeb["gate"])
    return cell
