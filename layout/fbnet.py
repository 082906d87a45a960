# ==============================================================================
# fbnet.py  Layout of gumtia_fbnet, cross-coupled R_F parallel C_F
# ==============================================================================
import devices as d

NAME = "gumtia_fbnet"

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
RES_W       = 2.85
RES_L       = 30.5
RES_PITCH   = 3.50
RES_ORDER   = "PNNPPNNP"
STRIP       = 2.00

CAP_W       = 8.20
CAP_GAP     = 4.00
CROSS       = 1.00
TAB_Y       = 1.00
TAB         = 2.00
HANG_X      = 2.60
HANG        = 1.40
HANG_END    = 0.50
UNDERPASS   = 0.60

BUS         = 1.00
BUS_SPACE   = 0.50
RISER       = 2.00
RISER_X     = 14.50
CONTACT     = 1.00
EXIT_Y      = 6.00
DROP        = 1.00
DROP_X      = 11.00
STUB_X      = 6.00

# Rows from the bottom. The input buses sit 1.8 um above the top row of
# capacitors, since met3 of their via stacks must keep 1.34 um from capm.
CAP_Y       = 0.00
INN_Y       = CAP_Y + 2 * CAP_W + CAP_GAP + 1.80
INP_Y       = INN_Y + BUS + BUS_SPACE
RES_Y       = INP_Y + BUS + BUS_SPACE
FBN_GAP     = 0.50
TAP_GAP     = 0.90
TAP_HEIGHT  = 0.41

SIDES = {
    "P": {"input": "inp", "feedback": "fbn"},
    "N": {"input": "inn", "feedback": "fbp"},
}


def overlap(a, b, margin=0.1):
    return (max(a[0], b[0]) + margin, max(a[1], b[1]) + margin,
            min(a[2], b[2]) - margin, min(a[3], b[3]) - margin)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(library):
    cell = library.new_cell(NAME)
    half = len(RES_ORDER) * RES_PITCH / 2

    # Input buses
    inn = d.rect(cell, "met2", -half, INN_Y, half, INN_Y + BUS)
    inp = d.rect(cell, "met2", -half, INP_Y, half, INP_Y + BUS)
    inputs = {"inp": inp, "inn": inn}

    # R_F units, sides interleaved
    heads = []
    outlines = []
    for index, side in enumerate(RES_ORDER):
        x = -half + index * RES_PITCH + (RES_PITCH - RES_W) / 2
        unit = d.res_high_po(cell, RES_W, RES_L, x, RES_Y + d.RES_HEAD, implants=False)
        outlines.append(unit["poly"])
        heads.append((side, unit))
    poly = d.union(*outlines)
    d.res_implants(cell, poly)

    # Feedback buses above the heads
    fbn_y = poly[3] + FBN_GAP
    fbp_y = fbn_y + BUS + BUS_SPACE
    fbn = d.rect(cell, "met2", -RISER_X - RISER, fbn_y, half, fbn_y + BUS)
    fbp = d.rect(cell, "met2", -half, fbp_y, RISER_X + RISER, fbp_y + BUS)
    feedback = {"fbn": fbn, "fbp": fbp}

    # Head strips down to the input buses, up to the feedback buses
    for side, unit in heads:
        middle = d.centre(unit["poly"])[0]
        bottom = d.rect(cell, "met1", middle - STRIP / 2, inn[1],
                        middle + STRIP / 2, unit["bottom"][3])
        top = d.rect(cell, "met1", middle - STRIP / 2, unit["top"][1],
                     middle + STRIP / 2, fbp[3])
        d.via(cell, "met1", "met2", overlap(bottom, inputs[SIDES[side]["input"]]))
        d.via(cell, "met1", "met2", overlap(top, feedback[SIDES[side]["feedback"]]))

    # C_F units in a 2 x 2 common centroid
    left  = -CAP_GAP / 2 - CAP_W
    right = CAP_GAP / 2
    lower = CAP_Y
    upper = CAP_Y + CAP_W + CAP_GAP
    # Each top plate is contacted on a small via3 patch at the edge it leaves
    # by. Magic counts met4 over the capm as wiring to the bottom plate, which
    # a full plate of met4 would add to C_F.
    patch = CONTACT / 2
    inset = d.CAPM_VIA3
    caps = {
        "P_lower": d.mim(cell, CAP_W, CAP_W, left, lower,
                         (left + inset, lower + EXIT_Y - patch,
                          left + inset + CONTACT, lower + EXIT_Y + patch)),
        "N_lower": d.mim(cell, CAP_W, CAP_W, right, lower,
                         (right + CAP_W - inset - CONTACT, lower + EXIT_Y - patch,
                          right + CAP_W - inset, lower + EXIT_Y + patch)),
        "N_upper": d.mim(cell, CAP_W, CAP_W, left, upper,
                         (-STUB_X - patch, upper + CAP_W - inset - CONTACT,
                          -STUB_X + patch, upper + CAP_W - inset)),
        "P_upper": d.mim(cell, CAP_W, CAP_W, right, upper,
                         (STUB_X - patch, upper + CAP_W - inset - CONTACT,
                          STUB_X + patch, upper + CAP_W - inset)),
    }

    # Bottom plates, joined across the centre
    # The met3 strip keeps 1.5 um from the capm of the other side, and the met2
    # underpass crosses it.
    plate = caps["P_lower"]["bottom"]
    d.rect(cell, "met3", plate[2], lower + TAB_Y, CROSS / 2, lower + TAB_Y + TAB)
    d.rect(cell, "met3", -CROSS / 2, lower + TAB_Y, CROSS / 2, upper + CAP_W - TAB_Y)
    plate = caps["P_upper"]["bottom"]
    d.rect(cell, "met3", -CROSS / 2, upper + CAP_W - TAB_Y - TAB, plate[0], upper + CAP_W - TAB_Y)
    middle = lower + CAP_W + CAP_GAP / 2
    hang_n = d.rect(cell, "met3", -CAP_GAP / 2 - HANG_X - HANG, middle - HANG_END,
                    -CAP_GAP / 2 - HANG_X, caps["N_upper"]["bottom"][1])
    hang_p = d.rect(cell, "met3", CAP_GAP / 2 + HANG_X, caps["N_lower"]["bottom"][3],
                    CAP_GAP / 2 + HANG_X + HANG, middle + HANG_END)
    d.rect(cell, "met2", hang_n[0], middle - UNDERPASS / 2, hang_p[2], middle + UNDERPASS / 2)
    for hang in (hang_n, hang_p):
        d.via(cell, "met2", "met3", (hang[0] + 0.2, middle - 0.2, hang[2] - 0.2, middle + 0.2))

    # Feedback risers on the outer sides
    for name, sign, cap in (("fbn", -1, "P_lower"), ("fbp", 1, "N_lower")):
        bus = feedback[name]
        inner, outer = sign * RISER_X, sign * (RISER_X + RISER)
        riser = d.rect(cell, "met3", inner, lower + TAB_Y, outer, bus[3])
        plate = caps[cap]["bottom"]
        edge = plate[0] if sign < 0 else plate[2]
        d.rect(cell, "met3", inner, lower + TAB_Y, edge, lower + TAB_Y + TAB)
        d.via(cell, "met2", "met3", overlap(riser, bus))

    # Top plates up to the input buses
    for cap, sign, name in (("P_lower", -1, "inp"), ("N_lower", 1, "inn")):
        top = caps[cap]["top"]
        inner, outer = sign * DROP_X, sign * (DROP_X + DROP)
        edge = top[2] if sign < 0 else top[0]
        d.rect(cell, "met4", outer, top[1], edge, top[3])
        drop = d.rect(cell, "met4", inner, top[1], outer, inputs[name][3])
        d.via_stack(cell, "met2", "met4", overlap(drop, inputs[name], 0.15))
    for cap, name in (("N_upper", "inn"), ("P_upper", "inp")):
        top = caps[cap]["top"]
        stub = d.rect(cell, "met4", top[0], top[1], top[2], inputs[name][3])
        d.via_stack(cell, "met2", "met4", overlap(stub, inputs[name], 0.15))

    # Substrate tap
    tap_y = fbp[3] + TAP_GAP
    ground = d.tap(cell, "p", -half, tap_y, half, tap_y + TAP_HEIGHT)

    # Ports
    for name, box in (("inp", inp), ("inn", inn), ("fbn", fbn), ("fbp", fbp)):
        d.pin(cell, "met2", name, box)
    d.pin(cell, "met1", "vss", ground["met1"])
    return cell
