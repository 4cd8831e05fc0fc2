# ============================================================================
# slice.py   placement of the routed slice of one sense gate
# ============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

from udtally import template
from udtally.checks.pin_access import PinAccessError, layer_pitches, tech_lef
from udtally.placement import (HEIGHT, SITE, Block, PlacementError, cdl_text, def_text, inside, read_lef,
                               read_ports, verilog_text)
from udtally.rules import rule

NAME      = "sttl_slice"
GENERATOR = "python3 -m udtally.slice"
CELLS     = ["cw_unit", "fn_reset", "sttl_engen", "sttl_join3", "sttl_sense_x1", "t_bias", "tap_bias",
             "fill_bias_1", "fill_bias_2"]
BUDGET    = Path("doc/cells/src/sttl_sense_x1.budget.csv")

# units of MIM on every node of pop73, and its live inputs
MACRO_UNITS  = 11
MACRO_INPUTS = 5

# strap column at the left end of every row
STRAP_SITES = 4
STRAPS      = {
    # net:  (layer,    x,    width)
    "VDD":  ("Metal2", 0.72, 0.40),
    "T":    ("Metal4", 1.20, 0.30),
    "VSS":  ("Metal2", 1.68, 0.40),
}

# ----------------------------------------------------------------------------
# Access points in each cell's own frame
# ----------------------------------------------------------------------------

# Each point is checked against the cell's LEF pin with the via's landing,
# so that a redrawn cell stops the generator instead of missing its pin.
ACCESS = {
    # (cell, pin):            (x,     y,    layer,    half width, half height)
    ("sttl_sense_x1", "PHI"): (6.00,  0.72, "Metal1", 0.105, 0.145),
    ("sttl_sense_x1", "TH"):  (28.56, 1.75, "Metal1", 0.105, 0.145),
    ("fn_reset", "N"):        (18.48, 3.78, "Metal3", 0.145, 0.105),
    ("cw_unit", "P"):         (3.60,  0.90, "Metal4", 0.100, 0.145),
}

# Ties to VSS sit this far into the row from the rail's centre line: the
# Metal1 of the via then joins the rail, and the pads above keep their
# distance from the neighbour row's Metal3 and from fn_reset's R strap.
TIE_OFFSET = 0.33
TIE_PAD    = 0.38

# node route on Metal4, with a VSS shield on the track at each side
ROUTE_WIDTH  = 0.30
SHIELD_PITCH = template.SITE_WIDTH
SHIELD_WIDTH = 0.20
SHIELD_REACH = 0.30
STACK        = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA_NAMES    = {"Metal1": "Via1_YX", "Metal2": "Via2_YX", "Metal3": "Via3_XY", "Metal4": "Via4_YX"}
TOP_VIA      = "TopVia1EWNS"

# slice pins, all on Metal3 at the left edge, and the supplies on Metal2
INPUTS  = ["E", "TAIL", "R", "R_B", "PHI_P", "TH_P", "D2", "D3"]
OUTPUTS = ["Q", "Q_B", "EO_B", "J", "J_B"]

# ----------------------------------------------------------------------------
# Node size
# ----------------------------------------------------------------------------


def budget_figure(path, quantity):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no decision budget table")
    rows = [row for row in csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#"))]
    for row in rows[1:]:
        if row and row[0] == quantity:
            try:
                value = float(row[1])
            except (IndexError, ValueError):
                raise PlacementError(f"{path}: {quantity!r} has no number") from None
            if not math.isfinite(value):
                raise PlacementError(f"{path}: {quantity!r} is {row[1]}, no finite number")
            return value
    raise PlacementError(f"{path}: no row {quantity!r}")


def node_tiles(path=BUDGET):
    """Tiles of a slice node: the macro's units and, on VSS, the load of its missing inputs."""
    unit = budget_figure(path, "unit tile Cu at tt")
    load = budget_figure(path, "one live input with the tails on, tt")
    if unit <= 0 or load <= 0:
        raise PlacementError(f"{path}: tile {unit} fF and input {load} fF must be positive")
    return MACRO_UNITS + math.floor((MACRO_INPUTS - 1) * load / unit + 0.5)

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def access(block, cell, pin):
    x, y, layer, half_width, half_height = ACCESS[(cell, pin)]
    if not inside(block.macros[cell], pin, layer, x, y, half_width, half_height):
        raise PlacementError(f"{cell} pin {pin} has no {layer} under a via at ({x}, {y}) um; "
                             f"its access point must be moved with the cell")
    return x, y


def stack(block, net, x, y, bottom, top, pad=None):
    """Vias from one metal to another at a point, with square pads between."""
    low, high = STACK.index(bottom), STACK.index(top)
    for level in range(low, high):
        block.vias.append((net, VIA_NAMES[STACK[level]], x, y))
    half = (pad or TIE_PAD) / 2
    if pad is None and half * 2 * half * 2 < rule("Mn.d"):
        raise PlacementError("via pads are under the least metal area")
    for level in range(low + 1, high):
        block.wires.append((net, STACK[level], x - half, y - half, x + half, y + half))


def vss_tie(block, row, x):
    """VSS from the rail of a row, in the row's own frame, to Metal4 at x."""
    _, y = block.to_block(row, x, TIE_OFFSET)
    stack(block, "VSS", x, y, "Metal1", "Metal4")
    return y


def node_route(block, net, x, pin_y, strap_y, strap_row, tile_start):
    """A floating node from its tile strip and its switch to the gate, between VSS shields."""
    centre = strap_row * HEIGHT + template.T_TRACK_Y
    ends = [pin_y, strap_y, centre]
    low, high = min(ends) - 0.145, max(ends) + 0.145

    # gate pin, switch strap and the tile strip
    stack(block, net, x, pin_y, "Metal1", "Metal4")
    block.vias.append((net, VIA_NAMES["Metal3"], x, strap_y))
    block.vias.append((net, VIA_NAMES["Metal4"], x, centre))
    block.vias.append((net, TOP_VIA, x, centre))
    half_strip = rule("TM1.a") / 2
    block.wires.append((net, "TopMetal1", x - half_strip, centre - half_strip, tile_start, centre + half_strip))
    block.wires.append((net, "Metal4", x - ROUTE_WIDTH / 2, low, x + ROUTE_WIDTH / 2, high))

    # shields, tied to the VSS rail of the switch's row
    tie = None
    for side in (-1, 1):
        shield = x + side * SHIELD_PITCH
        tie = vss_tie(block, strap_row, shield)
        bottom = min(low - SHIELD_REACH, tie - TIE_PAD / 2)
        top = max(high + SHIELD_REACH, tie + TIE_PAD / 2)
        block.wires.append(("VSS", "Metal4", shield - SHIELD_WIDTH / 2, bottom, shield + SHIELD_WIDTH / 2, top))

    # nothing routed beside, above or below the node
    edge = SHIELD_PITCH + SHIELD_WIDTH / 2 + rule("Mn.b")
    for layer in ("Metal3", "Metal4", "Metal5"):
        block.blockages.append((layer, x - edge, min(low, tie) - SHIELD_REACH, x + edge,
                                max(high, tie) + SHIELD_REACH))


def node_row(block, row, net, plate, x_switch, tiles):
    """Switch, its tap_bias and a row of tiles; the first tile is driven, the rest sit on VSS."""
    tap_width = block.macros["tap_bias"].width
    block.place(f"tap_{net.lower()}", "tap_bias", x_switch - tap_width, row, {})
    block.place(f"reset_{net.lower()}", "fn_reset", x_switch, row, {"N": net, "R": "R", "R_B": "R_B"})
    start = x_switch + block.macros["fn_reset"].width
    tile_width = block.macros["cw_unit"].width
    plate_x, _ = access(block, "cw_unit", "P")
    for index in range(tiles):
        x = start + index * tile_width
        driven = index == 0
        block.place(f"tile_{net.lower()}_{index}", "cw_unit", x, row, {"N": net, "P": plate if driven else "VSS"})
        if not driven:
            pin_x = x + plate_x
            tie = vss_tie(block, row, pin_x)
            _, pin_low = block.to_block(row, pin_x, ACCESS[("cw_unit", "P")][1])
            block.wires.append(("VSS", "Metal4", pin_x - SHIELD_WIDTH / 2, min(tie, pin_low) - 0.145,
                                pin_x + SHIELD_WIDTH / 2, max(tie, pin_low) + 0.145))

    # TopMetal1 and the MIM stay clear of routing
    base = row * HEIGHT
    block.blockages.append(("Metal5", x_switch, base, start + tiles * tile_width, base + HEIGHT))
    return start


def slice_block(lef_paths, cdl_paths, budget=BUDGET):
    macros, ports = {}, {}
    for path in lef_paths:
        macros.update(read_lef(path))
    for path in cdl_paths:
        ports.update(read_ports(path))
    missing = [cell for cell in CELLS if cell not in macros]
    if missing:
        raise PlacementError(f"no LEF of {', '.join(missing)}")
    block = Block(NAME, macros, ports)
    tiles = node_tiles(budget)
    strap = STRAP_SITES * SITE

    # the gate sits where both node routes fall on their switches' N straps
    phi_x, phi_y = access(block, "sttl_sense_x1", "PHI")
    th_x, th_y = access(block, "sttl_sense_x1", "TH")
    strap_x, strap_local = access(block, "fn_reset", "N")
    gate = strap + macros["tap_bias"].width + strap_x - phi_x
    gate = round(gate / SITE + 0.4999) * SITE
    phi_switch = gate + phi_x - strap_x
    th_switch = gate + th_x - strap_x
    for value, what in ((phi_switch, "PHI"), (th_switch, "TH")):
        if abs(value / SITE - round(value / SITE)) > 1e-6:
            raise PlacementError(f"the {what} switch falls off the site grid at {value} um")

    # rows: T divider, PHI node, logic, TH node
    block.place("bias", "t_bias", strap, 0, {})
    phi_tiles = node_row(block, 1, "PHI", "PHI_P", phi_switch, tiles)
    block.place("sense", "sttl_sense_x1", gate, 2,
                {"PHI": "PHI", "TH": "TH", "E": "E", "E_B": "TAIL", "Q": "Q", "Q_B": "Q_B"})
    engen = gate + macros["sttl_sense_x1"].width
    block.place("engen", "sttl_engen", engen, 2, {"Q": "Q", "Q_B": "Q_B", "EO": "EO", "EO_B": "EO_B"})
    block.place("join", "sttl_join3", engen + macros["sttl_engen"].width, 2,
                {"D1": "EO", "D2": "D2", "D3": "D3", "J": "J", "J_B": "J_B"})
    th_tiles = node_row(block, 3, "TH", "TH_P", th_switch, tiles)
    tile_width = macros["cw_unit"].width
    block.width = max(phi_tiles, th_tiles) + tiles * tile_width
    block.fill_rows()

    # node routes, PHI down to the row below the gate and TH up to the row above
    _, phi_pin = block.to_block(2, gate + phi_x, phi_y)
    _, th_pin = block.to_block(2, gate + th_x, th_y)
    _, phi_strap = block.to_block(1, 0, strap_local)
    _, th_strap = block.to_block(3, 0, strap_local)
    node_route(block, "PHI", gate + phi_x, phi_pin, phi_strap, 1, phi_tiles)
    node_route(block, "TH", gate + th_x, th_pin, th_strap, 3, th_tiles)

    straps(block)

    pins(block)
    return block


def straps(block):
    """Straps joining the rails and the T tracks of every row."""
    top = block.rows * HEIGHT
    for net, (layer, x, width) in STRAPS.items():
        if net == "T":
            levels = [row * HEIGHT + template.T_TRACK_Y for row in range(block.rows)]
            via = VIA_NAMES["Metal3"]
        else:
            # the rails between flipped rows alternate VSS, VDD, VSS
            levels = [edge * HEIGHT for edge in range(block.rows + 1) if (edge % 2 == 0) == (net == "VSS")]
            via = VIA_NAMES["Metal1"]
        for y in levels:
            block.vias.append((net, via, x, y))
        # supply straps run the full height, so that their pins sit on them at the edge
        low, high = (min(levels) - 0.2, max(levels) + 0.2) if net == "T" else (0.0, top)
        block.wires.append((net, layer, x - width / 2, low, x + width / 2, high))


def pins(block):
    """Signal pins on free Metal3 tracks of the left edge, nearest the logic row first."""
    centres = [row * HEIGHT + template.T_TRACK_Y for row in range(block.rows)]
    keep_out = template.TRACK_PITCH + template.T_TRACK_WIDTH / 2
    tracks = [index * template.TRACK_PITCH for index in range(round(block.rows * HEIGHT / template.TRACK_PITCH) + 1)]
    free = [y for y in tracks if all(abs(y - centre) > keep_out for centre in centres) and 0 < y < block.rows * HEIGHT]
    logic = 2 * HEIGHT + template.T_TRACK_Y
    free.sort(key=lambda y: (abs(y - logic), y))
    names = [(net, "INPUT") for net in INPUTS] + [(net, "OUTPUT") for net in OUTPUTS]
    if len(free) < len(names):
        raise PlacementError(f"{len(names)} pins on {len(free)} free tracks")
    for (net, direction), y in zip(names, sorted(free[:len(names)])):
        block.pins.append((net, direction, "Metal3", 0.0, y))
    for net in ("VDD", "VSS"):
        block.pins.append((net, "INOUT", STRAPS[net][0], STRAPS[net][1], 0.0))

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the routed slice and write its DEF, Verilog and CDL.")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"), help="folder of the cell LEFs")
    parser.add_argument("--cdl", type=Path, default=Path("cells"), help="folder of the cell CDLs")
    parser.add_argument("--budget", type=Path, default=BUDGET, help="decision budget table")
    parser.add_argument("--tech", type=Path, help="technology LEF, by default the kit's under $FLOW_HOME")
    parser.add_argument("--out", type=Path, default=Path("build/slice"))
    options = parser.parse_args(argv)
    try:
        block = slice_block([options.lef / f"{cell}.lef" for cell in CELLS],
                            [options.cdl / f"{cell}.cdl" for cell in CELLS], options.budget)
        pitches = layer_pitches(options.tech or tech_lef())
    except (PlacementError, PinAccessError) as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / f"{NAME}_placed.def").write_text(def_text(block, pitches))
    (options.out / f"{NAME}.v").write_text(verilog_text(block, GENERATOR))
    (options.out / f"{NAME}.cdl").write_text(cdl_text(block, GENERATOR))
    used = sorted({instance.cell for instance in block.instances})
    print(f"slice: {NAME} {block.width:.2f} x {block.rows * HEIGHT:.2f} um, {len(block.instances)} instances "
          f"of {len(used)} cells, {node_tiles(options.budget)} tiles a node, {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
