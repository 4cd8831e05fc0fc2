# ============================================================================
# t_bias.py   rppd divider that drives the T track
# ============================================================================

from udtally import template
from udtally.geometry import Drawing
from udtally.rules import rule, snap

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

# Four equal straight segments, one from VDD to T and three from T to VSS.
# The length sets about 60 kOhm a segment at 260 Ohm/sq (RSRPPD, SG13G2
# process specification, section 2.8).
SEGMENTS        = 4
SEGMENT_WIDTH   = 0.66
SEGMENT_LENGTH  = 155.0
SHEET_OHMS      = 260.0

SEGMENT_KOHM    = SHEET_OHMS * SEGMENT_LENGTH / SEGMENT_WIDTH / 1000
DIVIDER_UA      = 1.2 / (SEGMENTS * SEGMENT_KOHM) * 1000
SOURCE_KOHM     = SEGMENT_KOHM * (SEGMENTS - 1) / SEGMENTS

# Two segments lie over the substrate and two over the NWell, each pair
# 0.18 um apart, mirrored about the T track so that no body crosses the
# NWell edge.
SEGMENT_SPACE   = 0.18
PAIR_GAP        = 0.42

# pSD and EXTBlock stay a site clear of the cell sides, so that the pSD
# bands of the template keep their extent at both sides.
SIDE_MARGIN     = template.SITE_WIDTH

PINS = {
    "T":   ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def head_length():
    """Poly beyond the body at each end: the contact sits exactly Rppd.c from the SalBlock."""
    return snap(rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d"))


def poly_length():
    return snap(SEGMENT_LENGTH + 2 * head_length())


def cell_width():
    least = poly_length() + 2 * (rule("Rppd.d") + SIDE_MARGIN)
    return template.whole_sites(least)


CELL_AREA_UM2 = round(cell_width() * template.HEIGHT, 2)


def segment_bottoms():
    """Lower edge of each segment body, from the VSS rail up."""
    pitch = SEGMENT_WIDTH + SEGMENT_SPACE
    upper = snap(template.T_TRACK_Y + PAIR_GAP)
    lower = snap(template.T_TRACK_Y - PAIR_GAP - SEGMENT_WIDTH - pitch)
    return [lower, snap(lower + pitch), upper, snap(upper + pitch)]


def check_placement(bottoms):
    """The pairs keep the SalBlock rules to the taps and to each other, and stay off the NWell edge."""
    salblock = rule("Sal.c")
    ptap_top = template.VSS_Y + template.TAP_HEIGHT / 2
    ntap_bottom = template.VDD_Y - template.TAP_HEIGHT / 2
    tops = [bottom + SEGMENT_WIDTH for bottom in bottoms]
    if bottoms[0] - salblock - ptap_top < rule("Sal.d") - 1e-9:
        raise ValueError("t_bias: SalBlock too close to the ptap")
    if ntap_bottom - tops[3] - salblock < rule("Sal.d") - 1e-9:
        raise ValueError("t_bias: SalBlock too close to the ntap")
    if bottoms[2] - tops[1] - 2 * salblock < rule("Sal.b") - 1e-9:
        raise ValueError("t_bias: SalBlock of the two pairs too close")
    if not tops[1] <= template.NWELL_BOTTOM <= bottoms[2]:
        raise ValueError("t_bias: a segment crosses the NWell edge")
    if SEGMENT_WIDTH < rule("Rppd.a") or SEGMENT_SPACE < rule("Gat.b"):
        raise ValueError("t_bias: segment width or space below the kit minimum")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def segment(drawing, left, bottom):
    """One straight rppd segment; returns the Metal1 box over the contacts of each head."""
    head = head_length()
    right = snap(left + poly_length())
    top = snap(bottom + SEGMENT_WIDTH)
    body_left, body_right = snap(left + head), snap(right - head)
    drawing.rect("GatPoly", left, bottom, body_left, top)
    drawing.rect("GatPoly", body_right, bottom, right, top)
    drawing.rect("PolyRes", body_left, bottom, body_right, top)

    heads = []
    for contact_left in (body_left - rule("Rppd.c") - rule("Cnt.a"), body_right + rule("Rppd.c")):
        contact_right = contact_left + rule("Cnt.a")
        cuts = drawing.cuts("Cont", contact_left, bottom + rule("Cnt.d"), contact_right, top - rule("Cnt.d"))
        middle = (contact_left + contact_right) / 2
        half = metal_half_width()
        heads.append(drawing.rect("Metal1", middle - half, cuts[0].y0 - rule("M1.c1"),
                                  middle + half, cuts[-1].y1 + rule("M1.c1")))
    return heads


def metal_half_width():
    """Head strap wide enough for a Via1 with its endcap, and for the contact."""
    return max(rule("Cnt.a") + 2 * rule("M1.c1"), rule("V1.a") + 2 * rule("V1.c1")) / 2


def strap(drawing, lower, upper):
    """Metal1 from one head to another in the same column."""
    drawing.rect("Metal1", lower.x0, lower.y0, lower.x1, upper.y1)


def build():
    width = cell_width()
    drawing = Drawing("t_bias", width)
    drawing.template()

    bottoms = segment_bottoms()
    check_placement(bottoms)
    left = snap((width - poly_length()) / 2)
    right = snap(left + poly_length())
    heads = [segment(drawing, left, bottom) for bottom in bottoms]

    # SalBlock over the bodies of each pair
    body_left, body_right = snap(left + head_length()), snap(right - head_length())
    for low, high in ((bottoms[0], bottoms[1]), (bottoms[2], bottoms[3])):
        drawing.rect("SalBlock", body_left, low - rule("Sal.c"), body_right, high + SEGMENT_WIDTH + rule("Sal.c"))

    # EXTBlock over each pair with its heads
    block = rule("Rppd.d")
    for low, high in ((bottoms[0], bottoms[1]), (bottoms[2], bottoms[3])):
        drawing.rect("EXTBlock", left - block, low - block, right + block, high + SEGMENT_WIDTH + block)

    # pSD of the lower pair, joining the tap and PMOS bands of the template
    psd_left, psd_right = snap(left - block), snap(right + block)
    if psd_left < SIDE_MARGIN - 1e-9:
        raise ValueError("t_bias: pSD too close to the cell side")
    if bottoms[0] - rule("Rppd.b") < template.PSD_TAP_TOP:
        raise ValueError("t_bias: the tap pSD band does not reach the lower pair")
    if bottoms[3] + SEGMENT_WIDTH + rule("Rppd.b") > template.PSD_PMOS_TOP:
        raise ValueError("t_bias: the PMOS pSD band does not cover the upper pair")
    drawing.rect("pSD", psd_left, template.PSD_TAP_TOP, psd_right, template.PSD_PMOS_BOTTOM)

    # series chain VSS, B3, B2, B1, T, A, VDD as a serpentine
    (left1, right1), (left2, right2), (left3, right3), (left4, right4) = heads
    rail = template.RAIL_WIDTH / 2
    drawing.rect("Metal1", left1.x0, template.VSS_Y + rail, left1.x1, left1.y1)
    strap(drawing, right1, right2)
    strap(drawing, left2, left3)
    strap(drawing, right3, right4)
    drawing.rect("Metal1", left4.x0, left4.y0, left4.x1, template.VDD_Y - rail)

    # T from the upper right strap down to the T track
    x = snap((right3.x0 + right3.x1) / 2)
    y = snap((right3.y0 + right3.y1) / 2)
    drawing.via("Via1", x, y, "y", "y")
    drawing.via("Via2", x, template.T_TRACK_Y, "y", "x")
    stripe = rule("Vn.a") / 2 + rule("Vn.c1")
    drawing.rect("Metal2", x - stripe, template.T_TRACK_Y, x + stripe, y)
    return drawing
