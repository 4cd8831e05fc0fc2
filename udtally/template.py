# ============================================================================
# template.py   row template shared by every leaf cell
# ============================================================================

import math

from udtally.rules import rule, snap

# ----------------------------------------------------------------------------
# Row and site
# ----------------------------------------------------------------------------

HEIGHT          = 5.04
SITE_WIDTH      = 0.48
SITE_NAME       = "udtally_site"
TRACK_PITCH     = 0.42

# ----------------------------------------------------------------------------
# Rails, taps and T track
# ----------------------------------------------------------------------------

RAIL_WIDTH      = 0.48
VSS_Y           = 0.0
VDD_Y           = HEIGHT
TAP_HEIGHT      = snap(rule("Cnt.a") + 2 * rule("Cnt.c"))
TAP_CONTACT_PITCH = SITE_WIDTH

T_TRACK_Y       = 2.52
T_TRACK_WIDTH   = 0.30
T_TRACK_LAYER   = "Metal3"

# ----------------------------------------------------------------------------
# Wells and implants
# ----------------------------------------------------------------------------

# The NWell top leaves NW.e around the VDD tap, as the kit's own cells do.
NWELL_BOTTOM    = 2.64
NWELL_TOP       = snap(VDD_Y + TAP_HEIGHT / 2 + rule("NW.e"))
NWELL_SIDE      = rule("NW.e")

# The PMOS pSD starts at the NWell edge and stops below the VDD tap, which
# must stay N+.
PSD_PMOS_BOTTOM = NWELL_BOTTOM
PSD_PMOS_TOP    = 4.80
PSD_TAP_BOTTOM  = -0.30
PSD_TAP_TOP     = 0.30
PSD_TAP_SIDE    = rule("pSD.c1")

# ----------------------------------------------------------------------------
# Device regions that the generators may fill
# ----------------------------------------------------------------------------

NMOS_BOTTOM     = snap(PSD_TAP_TOP + rule("pSD.j"))
NMOS_TOP        = snap(min(NWELL_BOTTOM - rule("NW.d"), PSD_PMOS_BOTTOM - rule("pSD.j")))
PMOS_BOTTOM     = snap(max(NWELL_BOTTOM + rule("NW.c"), PSD_PMOS_BOTTOM + rule("pSD.i")))
ACTIVE_MARGIN   = max(rule("Act.b") / 2, rule("pSD.c"))     # device Activ to the cell side
PMOS_TOP        = snap(PSD_PMOS_TOP - rule("pSD.i"))

# ----------------------------------------------------------------------------
# Routing grid
# ----------------------------------------------------------------------------

HORIZONTAL_OFFSET = 0.0          # Metal1 and Metal3 tracks at y = 0.42 k
VERTICAL_OFFSET   = SITE_WIDTH / 2   # Metal2 and Metal4 tracks at x = 0.24 + 0.48 k


def sites(width):
    """Number of sites in a cell width; the width must be a whole number of sites."""
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"cell width {width} um is not a multiple of the {SITE_WIDTH} um site")
    return count


def whole_sites(least):
    """Least width of whole sites that holds the given width."""
    return snap(math.ceil(least / SITE_WIDTH - 1e-9) * SITE_WIDTH)


def vertical_track(index):
    return round(VERTICAL_OFFSET + index * SITE_WIDTH, 6)


def horizontal_track(index):
    return round(HORIZONTAL_OFFSET + index * TRACK_PITCH, 6)
