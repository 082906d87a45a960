# ==============================================================================
# stage1.py  Layout of gumtia_stage1, folded-cascode first stage
# ==============================================================================
import gdstk

import devices as d

NAME = "gumtia_stage1"

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Kind, w, l and count as in the schematic. The count is the fingers of a
# transistor, the series units of one averager side or the plates of a MIM set.
SIZES = {
    "pair":     ("pfet_01v8",     80,    0.15,  8),
    "tail":     ("pfet_01v8",     400,   0.5,   40),
    "sink":     ("nfet_01v8",     30,    1,     4),
    "cascode":  ("nfet_01v8_lvt", 12,    0.15,  2),
    "cm_pair":  ("nfet_01v8_lvt", 12,    0.5,   2),
    "cm_tail":  ("nfet_01v8",     4,     0.5,   1),
    "cm_load":  ("pfet_01v8_lvt", 14,    0.35,  2),
    "cm_diode": ("nfet_01v8",     1.8,   1,     1),
    "load":     ("res_high_po",   1,     14,    1),
    "averager": ("res_high_po",   0.5,   17,    5),
    "o1_cap":   ("cap_mim_m3_1",  15.3,  15.3,  2),
    "o1_zero":  ("res_high_po",   2.85,  0.8,   2),
    "cm_cap":   ("cap_mim_m3_1",  22.5,  22.5,  4),
}

# Pair units of two fingers each, from the left; A is xpa (inp, folda)
PAIR_ORDER = "ABBAABBA"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Mirrored about y = 0, the A half (inp, folda, o1n) above and the B half below.
# The pair sits at x = 0 between the two tail halves, the fold devices over it,
# the loads to its right, the MIMs beyond and the CMFB amplifier top left.
DIFF_GAP     = 0.27
STRAP_VIA    = 0.60
DRAIN_WINDOW = 1.20
TAIL_BAR     = 0.80
GATE_BUS     = 0.50
TAP          = 0.41
TAP_Y        = 6.19
VDD_BUS_Y    = 5.22
JUMPER_X     = 19.00

FOLD_BUS_Y   = 6.20
FOLD_Y       = 8.40
SINK_X       = -4.50
CASCODE_X    = 2.20
VSINK_X      = -5.90
VBC_X        = 4.60
LINE         = 0.50
TAP_X        = (-21.00, 1.20)

O1_BUS       = 1.00
RES_X        = 6.60
RES_GAP      = 1.00
RES_PITCH    = 1.50

O1_CAP_X     = 24.00
O1_CAP_GAP   = 6.00
ZERO_Y       = -6.00
CM_CAP_X     = 24.00
CM_CAP_GAP   = 2.00
CAP_SPACE    = 1.60
PATCH        = 1.00
RAIL         = 1.20

VDD_X        = -24.50
VSS_X        = -26.50
COLUMN       = 1.00

CM_PAIR_X    = (-20.00, -17.00)
CM_TAIL_X    = -13.50
CM_DIODE_X   = -10.50
CM_ROW_GAP   = 2.20


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
def moved(value, dx, dy, flip):
    """Boxes in a drawing's result, moved as place() moves its shapes."""
    if isinstance(value, dict):
        return {key: moved(item, dx, dy, flip) for key, item in value.items()}
    if isinstance(value, list):
        return [moved(item, dx, dy, flip) for item in value]
    if isinstance(value, tuple) and len(value) == 4:
        x0, y0, x1, y1 = value
        if flip:
            y0, y1 = -y1, -y0
        return (d.snap(x0 + dx), d.snap(y0 + dy), d.snap(x1 + dx), d.snap(y1 + dy))
    return value


def place(cell, draw, dx=0.0, dy=0.0, flip=False):
    """Draws into a scratch cell and copies it in, mirrored about y = 0 first if flip."""
    scratch = gdstk.Cell("scratch")
    result = draw(scratch)
    for polygon in scratch.polygons:
        copy = polygon.copy()
        if flip:
            copy.scale(1, -1)
        copy.translate(dx, dy)
        cell.add(copy)
    return moved(result, dx, dy, flip)


def mos(name, x, y, **options):
    kind, w, l, nf = SIZES[name]
    return lambda scratch: d.mos(scratch, kind, w, l, nf, x, y, **options)


def finger_of(name):
    _, w, _, nf = SIZES[name]
    return w / nf


def bus_via(cell, bus, side):
    """Via1 on a device bus, its pad pushed off the finger straps."""
    if side == "up":
        region = (bus[0], bus[3] - 0.17, bus[2], bus[3] + 0.03)
    else:
        region = (bus[0], bus[1] - 0.03, bus[2], bus[1] + 0.17)
    return d.via(cell, "met1", "met2", region)


def strap_via(cell, strap, y0, y1):
    return d.via(cell, "met1", "met2", (strap[0], y0, strap[2], y1))["met2"]


def rail_stack(cell, x, rail):
    return d.via_stack(cell, "met1", "met3", (x + 0.1, rail[1] + 0.1, x + COLUMN - 0.1, rail[3] - 0.1))


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------
def fingers(cell, l, finger, x, y, count, windows=None):
    """Diffusion with count gates; returns the met1 strips, gate spans and diff.

    windows maps a strip's index to the span (y0, y1) that its met1 covers;
    the rest of that strip is li1 only.
    """
    windows = windows or {}
    pitch  = l + d.SD_WIDTH
    top    = y + finger
    diff   = d.rect(cell, "diff", x, y, x + count * pitch + d.SD_WIDTH, top)
    strips = []
    for index in range(count + 1):
        left = x + index * pitch
        region = (left + d.GATE_LICON, y + d.DIFF_LICON,
                  left + d.GATE_LICON + d.LICON, top - d.DIFF_LICON)
        array = d.cuts(cell, "licon", region, d.LICON, d.LICON_SPACE)
        li = d.fill(cell, "li1", d.grow(array, 0, d.LI_LICON_END))
        low, high = windows.get(index, (y, top))
        mcons = d.cuts(cell, "mcon", (li[0], max(li[1], low), li[2], min(li[3], high)),
                       d.MCON, d.MCON_SPACE)
        strips.append(d.fill(cell, "met1", d.grow(mcons, d.MET1_MCON, d.MET1_MCON_END)))
    gates = []
    for index in range(count):
        left = x + d.SD_WIDTH + index * pitch
        gates.append((left, left + l))
        d.rect(cell, "poly", left, y - d.GATE_EXTENSION, left + l, top + d.GATE_EXTENSION)
    return {"strips": strips, "gates": gates, "diff": diff}


def gate_bar(cell, gates, diff, side):
    """Contacted poly bar over a run of gates above or below the diffusion; returns its li1."""
    if side == "top":
        base = diff[3] + d.BAR_GAP
    else:
        base = diff[1] - d.BAR_GAP - d.BAR_HEIGHT
    contacts = []
    for left, right in gates:
        middle = (left + right) / 2
        contacts.append(d.rect(cell, "licon", middle - d.LICON / 2, base + d.POLY_LICON_END,
                               middle + d.LICON / 2, base + d.POLY_LICON_END + d.LICON))
    row = d.union(*contacts)
    d.rect(cell, "poly", min(row[0] - d.POLY_LICON, gates[0][0]), base,
           max(row[2] + d.POLY_LICON, gates[-1][1]), base + d.BAR_HEIGHT)
    for left, right in gates:
        if side == "top":
            d.rect(cell, "poly", left, diff[3], right, base + d.BAR_HEIGHT)
        else:
            d.rect(cell, "poly", left, base, right, diff[1])
    d.fill(cell, "npc", d.grow(row, d.NPC_PCON))
    return d.fill(cell, "li1", d.grow(row, d.LI_LICON_END, 0))


def runs(gates, names, wanted):
    """Contiguous runs of the gates whose name is wanted."""
    groups, current = [], []
    for gate, name in zip(gates, names):
        if name == wanted:
            current.append(gate)
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)
    return groups


# ------------------------------------------------------------------------------
# Pair, dummies and tail in one nwell
# ------------------------------------------------------------------------------
def input_row(cell):
    shapes = {}
    _, _, l, _ = SIZES["pair"]
    finger = finger_of("pair")
    bottom, top = -finger / 2, finger / 2
    count = 2 * len(PAIR_ORDER)
    left = -(count * (l + d.SD_WIDTH) + d.SD_WIDTH) / 2

    # Pair, each drain strip on met1 only at its via, which takes most of the
    # fold nodes' coupling to the tail strips beside them
    windows = {}
    for index in range(1, count + 1, 2):
        if PAIR_ORDER[index // 2] == "A":
            windows[index] = (top - DRAIN_WINDOW, top)
        else:
            windows[index] = (bottom, bottom + DRAIN_WINDOW)
    pair = fingers(cell, l, finger, left, bottom, count, windows)
    strips = pair["strips"]
    names = [PAIR_ORDER[index // 2] for index in range(count)]

    # Gate buses, inp above and inn below
    for side, wanted, net in (("top", "A", "inp"), ("bottom", "B", "inn")):
        pads = []
        for group in runs(pair["gates"], names, wanted):
            li = gate_bar(cell, group, pair["diff"], side)
            pads.append(d.via(cell, "li1", "met1", li)["met1"])
        if side == "top":
            y0 = min(pad[1] for pad in pads)
            shapes[net] = d.rect(cell, "met1", strips[0][0], y0, strips[-1][2], y0 + GATE_BUS)
        else:
            y1 = max(pad[3] for pad in pads)
            shapes[net] = d.rect(cell, "met1", strips[0][0], y1 - GATE_BUS, strips[-1][2], y1)

    # Drains up to folda or down to foldb, sources onto the tail bar
    for index, strap in enumerate(strips):
        if index % 2 == 0:
            strap_via(cell, strap, -STRAP_VIA, STRAP_VIA)
        elif PAIR_ORDER[index // 2] == "A":
            pad = strap_via(cell, strap, top - 0.3 - STRAP_VIA, top - 0.3)
            d.rect(cell, "met2", pad[0], pad[1], pad[2], FOLD_BUS_Y + 0.5)
        else:
            pad = strap_via(cell, strap, bottom + 0.3, bottom + 0.3 + STRAP_VIA)
            d.rect(cell, "met2", pad[0], -FOLD_BUS_Y - 0.5, pad[2], pad[3])

    # Dummies, one shorted finger each side on the vdd bus
    dummies = []
    width = 2 * d.SD_WIDTH + l
    for x in (left - DIFF_GAP - width, -left + DIFF_GAP):
        dummy = fingers(cell, l, finger, x, bottom, 1)
        li = gate_bar(cell, dummy["gates"], dummy["diff"], "bottom")
        d.via(cell, "li1", "met1", li)
        for strap in dummy["strips"]:
            d.rect(cell, "met1", strap[0], -VDD_BUS_Y - 0.2, strap[2], strap[3])
        dummies.append(dummy)

    # Tail halves, sources down to the vdd bus, gates up to the vbp bar
    _, _, l_tail, nf_tail = SIZES["tail"]
    finger = finger_of("tail")
    half = nf_tail // 2
    width = half * (l_tail + d.SD_WIDTH) + d.SD_WIDTH
    halves = []
    for sign, dummy in zip((-1, 1), dummies):
        if sign < 0:
            x = dummy["diff"][0] - DIFF_GAP - width
            near = dummy["strips"][-1][2]
        else:
            x = dummy["diff"][2] + DIFF_GAP
            near = dummy["strips"][0][0]
        tail = fingers(cell, l_tail, finger, x, -finger / 2, half)
        li = gate_bar(cell, tail["gates"], tail["diff"], "top")
        pad = d.via(cell, "li1", "met1", li)["met1"]
        vbp = d.rect(cell, "met1", pad[0], pad[1], pad[2], pad[1] + GATE_BUS)
        for index, strap in enumerate(tail["strips"]):
            if index % 2 == 0:
                d.rect(cell, "met1", strap[0], -VDD_BUS_Y - 0.2, strap[2], strap[3])
            else:
                strap_via(cell, strap, -STRAP_VIA, STRAP_VIA)
        diff = tail["diff"]
        d.tap(cell, "n", diff[0], -TAP_Y - TAP, diff[2], -TAP_Y)
        span = (VDD_X, near) if sign < 0 else (near, diff[2])
        vdd = d.rect(cell, "met1", span[0], -TAP_Y - TAP, span[1], -VDD_BUS_Y)
        halves.append({"diff": diff, "vbp": vbp, "vdd": vdd})

    # Tail node on met2 through the middle
    row = d.union(halves[0]["diff"], halves[1]["diff"])
    d.rect(cell, "met2", row[0], -TAIL_BAR, row[2], TAIL_BAR)

    # Implant and well
    d.fill(cell, "psdm", d.grow(row, d.IMPLANT_DIFF))
    d.fill(cell, "nwell", (row[0] - d.NWELL_PDIFF, -TAP_Y - TAP - d.NWELL_NTAP,
                           row[2] + d.NWELL_PDIFF, row[3] + d.NWELL_PDIFF))

    # vbp and vdd jumpers on met4 across the pair
    for name in ("vbp", "vdd"):
        ends = []
        for sign, tail in zip((-1, 1), halves):
            box = tail[name]
            x = sign * JUMPER_X
            ends.append(d.via_stack(cell, "met1", "met4",
                                    (x - 0.5, box[1] + 0.05, x + 0.5, box[3] - 0.05))["met4"])
        d.fill(cell, "met4", d.union(*ends))
        shapes[name] = halves[0][name]
    return shapes


# ------------------------------------------------------------------------------
# Fold half, drawn for the A side and mirrored for the B side
# ------------------------------------------------------------------------------
def fold_half(cell):
    shapes = {}

    # Sink with its drain down to the fold bus, cascode with its source
    sink = place(cell, mos("sink", SINK_X, 0, gate="both", pad="left"),
                 dy=FOLD_Y + finger_of("sink"), flip=True)
    cascode = place(cell, mos("cascode", CASCODE_X, FOLD_Y, gate="both", pad="right"))

    # Fold bus
    d.rect(cell, "met2", SINK_X, FOLD_BUS_Y, cascode["source"][2],
           max(sink["drain"][3], cascode["source"][3]))
    for bus in (sink["drain"], cascode["source"]):
        bus_via(cell, bus, "down")

    # Gate lines on met3 to the axis, vsink left and vbc right
    for name, pad, x in (("vsink", sink["gate"], VSINK_X), ("vbc", cascode["gate"], VBC_X)):
        middle = d.centre(pad)[1]
        d.rect(cell, "met1", min(pad[0], x), pad[1], max(pad[2], x + LINE), pad[3])
        stack = d.via_stack(cell, "met1", "met3", (x, middle - 0.15, x + LINE, middle + 0.15))
        shapes[name] = d.rect(cell, "met3", x, 0, x + LINE, stack["met3"][3])

    # Substrate tap and vss rail
    tap_y = sink["source"][3] + 0.6
    d.tap(cell, "p", TAP_X[0], tap_y, TAP_X[1], tap_y + TAP)
    vss = d.rect(cell, "met1", VSS_X, sink["source"][1], TAP_X[1], tap_y + TAP + 0.14)
    rail_stack(cell, VSS_X, vss)
    shapes["vss"] = vss

    # o1 bus from the cascode drain to the o1 caps
    o1_y = cascode["drain"][1] - 0.4
    _, side, _, count = SIZES["o1_cap"]
    pitch = side + O1_CAP_GAP
    o1_end = O1_CAP_X + (count - 1) * pitch + side + O1_CAP_GAP / 2 + 1.5
    o1_row = O1_CAP_X + count * pitch
    o1 = d.rect(cell, "met2", cascode["drain"][0], o1_y, o1_end, o1_y + O1_BUS)
    bus_via(cell, cascode["drain"], "up")
    shapes["o1"] = o1

    # Load and averager, one implant over the row
    _, w, length, _ = SIZES["load"]
    res_y = o1_y + 0.2 + d.RES_HEAD
    load = d.res_high_po(cell, w, length, RES_X, res_y, implants=False)
    polys = [load["poly"]]
    units = []
    _, w_unit, length_unit, count = SIZES["averager"]
    for index in range(count):
        x = RES_X + w + RES_GAP + index * RES_PITCH
        unit = d.res_high_po(cell, w_unit, length_unit, x, res_y, implants=False)
        polys.append(unit["poly"])
        units.append(unit)
    row = d.res_implants(cell, d.union(*polys))
    for pad in (load["bottom"], units[0]["bottom"]):
        d.via(cell, "met1", "met2", pad)
    for index in range(count - 1):
        end = "top" if index % 2 == 0 else "bottom"
        a, b = units[index][end], units[index + 1][end]
        d.rect(cell, "met1", a[0], min(a[1], b[1]), b[2], max(a[3], b[3]))

    # vdd rail over the cm caps and the resistors
    _, side, _, count = SIZES["cm_cap"]
    cap_y = o1_y + O1_BUS + CAP_SPACE
    rail_y = max(cap_y + side + CAP_SPACE, row[3] + 1.0)
    link_x = max(CM_CAP_X + 2 * side + CM_CAP_GAP + 1.5, o1_row)
    vdd = d.rect(cell, "met1", VSS_X, rail_y, link_x, rail_y + RAIL)
    rail_stack(cell, VDD_X, vdd)
    d.rect(cell, "met1", load["top"][0], load["top"][1], load["top"][2], vdd[3])
    shapes["vdd"] = vdd

    # Averager end across to the cm caps
    end = units[-1]["top"]
    d.via(cell, "met1", "met2", end)
    via_x = CM_CAP_X - 1.8
    d.rect(cell, "met2", end[0], end[1] - 0.2, via_x + 0.5, end[3] + 0.2)
    cm_via = d.via(cell, "met2", "met3", (via_x, end[1] - 0.1, via_x + 0.4, end[3] + 0.1))
    d.rect(cell, "met3", via_x - 0.1, cm_via["met3"][1], CM_CAP_X, cm_via["met3"][3])

    # cm caps, top plates up to the vdd rail on small patches
    # Magic counts met4 over a capm as wiring to the bottom plate, so each top
    # plate is contacted on a patch at its edge and not covered.
    plates = []
    for index in range(count // 2):
        x = CM_CAP_X + index * (side + CM_CAP_GAP)
        middle = x + side / 2
        patch = (middle - PATCH / 2, cap_y + side - d.CAPM_VIA3 - PATCH,
                 middle + PATCH / 2, cap_y + side - d.CAPM_VIA3)
        cap = d.mim(cell, side, side, x, cap_y, patch)
        d.rect(cell, "met4", patch[0], cap["top"][1], patch[2], vdd[3])
        d.via_stack(cell, "met1", "met4", (patch[0], vdd[1] + 0.1, patch[2], vdd[3] - 0.1))
        plates.append(cap["bottom"])
    middle = cap_y + side / 2
    d.rect(cell, "met3", plates[0][2], middle - 2, plates[1][0], middle + 2)
    d.rect(cell, "met3", plates[-1][2], cap_y + 4, link_x + COLUMN, cap_y + 6)
    shapes["o1cm"] = (link_x, cap_y + 4, link_x + COLUMN, cap_y + 6)
    return shapes


# ------------------------------------------------------------------------------
# o1 capacitor, bottom plate up to its own half's bus, top plate through its
# zero resistor down to the other bus
# ------------------------------------------------------------------------------
def o1_cap(cell, o1_y):
    _, side, _, _ = SIZES["o1_cap"]
    _, w, length, _ = SIZES["o1_zero"]
    x, y = O1_CAP_X, -side / 2
    middle = x + side / 2

    # Resistor in the gap to the right, its top head level with the patch
    res_x = x + side + (O1_CAP_GAP - w) / 2
    zero = d.res_high_po(cell, w, length, res_x, ZERO_Y)
    top_pad, bottom_pad = zero["top"], zero["bottom"]

    # Top plate contacted at the right edge, met4 across to the resistor head
    patch_y = d.centre(top_pad)[1]
    patch = (x + side - d.CAPM_VIA3 - PATCH, patch_y - PATCH / 2,
             x + side - d.CAPM_VIA3, patch_y + PATCH / 2)
    cap = d.mim(cell, side, side, x, y, patch)
    stack = d.via_stack(cell, "met1", "met4", top_pad)
    d.rect(cell, "met4", patch[0], patch[1], stack["met4"][2], patch[3])

    # Bottom plate up to its own bus
    plate = cap["bottom"]
    tab = d.rect(cell, "met3", middle - 3.0, plate[3] - 0.5, middle - 1.0, o1_y + O1_BUS)
    d.via(cell, "met2", "met3", (tab[0] + 0.2, o1_y + 0.2, tab[2] - 0.2, o1_y + O1_BUS - 0.2))

    # Resistor foot down to the other bus
    foot = d.via(cell, "met1", "met2", bottom_pad)["met2"]
    d.rect(cell, "met2", foot[0], -o1_y - O1_BUS, foot[2], foot[3])
    return cap


# ------------------------------------------------------------------------------
# o1 common-mode amplifier, above the left tail half
# ------------------------------------------------------------------------------
def cmfb(cell, vss, vdd):
    n_y = vss[3] + 1.2
    pair = [place(cell, mos("cm_pair", x, n_y, pad="left")) for x in CM_PAIR_X]
    tail = place(cell, mos("cm_tail", CM_TAIL_X, n_y, pad="left"))
    diode = place(cell, mos("cm_diode", CM_DIODE_X, n_y, pad="left"))
    p_y = max(device["diff"][3] for device in pair + [tail, diode]) + CM_ROW_GAP
    loads = [place(cell, mos("cm_load", x, 0, pad="left"), dy=p_y + finger_of("cm_load"), flip=True)
             for x in (CM_PAIR_X[0], CM_PAIR_X[1], CM_DIODE_X)]

    # Implants and wells
    nmos = d.union(pair[0]["diff"], diode["diff"])
    d.fill(cell, "nsdm", d.grow(nmos, d.IMPLANT_DIFF))
    d.fill(cell, "lvtn", d.grow(d.union(pair[0]["diff"], pair[1]["diff"]), d.LVTN_GATE))
    pmos = d.union(*(load["diff"] for load in loads))
    d.fill(cell, "psdm", d.grow(pmos, d.IMPLANT_DIFF))
    d.fill(cell, "lvtn", d.grow(pmos, d.LVTN_GATE))
    tap_y = max(load["outline"][3] for load in loads) + 0.8
    ntap = d.tap(cell, "n", pmos[0], tap_y, pmos[2], tap_y + TAP)
    d.fill(cell, "nwell", (pmos[0] - d.NWELL_PDIFF, pmos[1] - d.NWELL_PDIFF,
                           pmos[2] + d.NWELL_PDIFF, ntap["tap"][3] + d.NWELL_NTAP))
    if ntap["met1"][3] + 0.14 > vdd[1]:
        raise ValueError("the CMFB amplifier does not fit under the vdd rail")

    # Supplies
    for device in (tail, diode):
        bus = device["source"]
        d.rect(cell, "met1", bus[0], vss[3] - 0.1, bus[2], bus[3])
    for load in loads:
        bus = load["source"]
        d.rect(cell, "met1", bus[0], bus[1], bus[2], vdd[1] + 0.1)
    d.rect(cell, "met1", pmos[0], ntap["met1"][1], pmos[2], ntap["met1"][3])

    # Drains up to the loads
    for lower, upper in zip((pair[0], pair[1], diode), loads):
        a, b = lower["drain"], upper["drain"]
        d.rect(cell, "met1", min(a[0], b[0]), a[1], max(a[2], b[2]), b[3])

    # Diode loads and the mirror gate
    _, _, l, _ = SIZES["cm_load"]
    for index, load in enumerate(loads[:2]):
        gate = load["gate"]
        y = d.centre(gate)[1]
        drain_x = load["diff"][0] + l + d.SD_WIDTH + d.GATE_LICON - d.MET1_MCON
        d.via(cell, "met1", "met2", (gate[0] + 0.05, y - 0.08, gate[2] - 0.05, y + 0.08))
        d.via(cell, "met1", "met2", (drain_x, y - 0.08, drain_x + 0.23, y + 0.08))
        right = loads[2]["gate"][2] if index == 1 else drain_x + 0.23
        d.rect(cell, "met2", gate[0], y - 0.2, right, y + 0.2)
    gate = loads[2]["gate"]
    y = d.centre(gate)[1]
    d.via(cell, "met1", "met2", (gate[0] + 0.05, y - 0.08, gate[2] - 0.05, y + 0.08))

    # cmtail under the pair
    drain = tail["drain"]
    source = pair[0]["source"]
    bus_via(cell, drain, "up")
    d.rect(cell, "met2", drain[0], source[1] - 0.05, drain[2], drain[3] + 0.03)
    d.rect(cell, "met2", source[0], source[1] - 0.05, drain[2], source[3] + 0.05)
    for device in pair:
        bus = device["source"]
        bus_via(cell, (bus[0] + 0.3, bus[1], bus[0] + 0.7, bus[3]), "down")

    # vsink, diode gate to drain and out to the sink gates
    drain = diode["drain"]
    gate = diode["gate"]
    bus_via(cell, drain, "up")
    d.via(cell, "met1", "met2", gate)
    y0, y1 = drain[1] - 0.05, drain[3] + 0.05
    d.rect(cell, "met2", gate[0], y0, VSINK_X + LINE, y1)
    d.rect(cell, "met2", gate[0], gate[1] - 0.05, gate[2], y1)
    stack = d.via(cell, "met2", "met3", (VSINK_X + 0.05, y0 + 0.02, VSINK_X + LINE - 0.05, y1 - 0.02))
    d.rect(cell, "met3", VSINK_X, 0, VSINK_X + LINE, stack["met3"][3])
    return {"o1sense": pair[1]["gate"], "vcm1": pair[0]["gate"], "vbn": tail["gate"]}


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(library):
    cell = library.new_cell(NAME)
    row = input_row(cell)
    upper = fold_half(cell)
    lower = place(cell, fold_half, flip=True)
    o1_y = upper["o1"][1]
    _, side, _, count = SIZES["o1_cap"]
    for index in range(count):
        place(cell, lambda scratch: o1_cap(scratch, o1_y),
              dx=index * (side + O1_CAP_GAP), flip=index % 2 == 1)
    amp = cmfb(cell, upper["vss"], upper["vdd"])

    # Supply columns on met3
    top = upper["vdd"][3]
    d.rect(cell, "met3", VDD_X, -top, VDD_X + COLUMN, top)
    d.rect(cell, "met3", VSS_X, lower["vss"][1], VSS_X + COLUMN, upper["vss"][3])
    rail_stack(cell, VDD_X, row["vdd"])

    # o1cm between the cm cap halves
    tab = upper["o1cm"]
    o1cm = d.rect(cell, "met3", tab[0], -tab[3], tab[2], tab[3])

    # Ports
    ports = (
        ("met1", "vdd",     upper["vdd"]),
        ("met1", "vss",     upper["vss"]),
        ("met1", "inp",     row["inp"]),
        ("met1", "inn",     row["inn"]),
        ("met2", "o1n",     upper["o1"]),
        ("met2", "o1p",     lower["o1"]),
        ("met3", "o1cm",    o1cm),
        ("met1", "o1sense", amp["o1sense"]),
        ("met1", "vbp",     row["vbp"]),
        ("met1", "vbn",     amp["vbn"]),
        ("met3", "vbc",     upper["vbc"]),
        ("met1", "vcm1",    amp["vcm1"]),
    )
    for layer, name, box in ports:
        d.pin(cell, layer, name, box)
    return cell
