# ============================================================================
# placement.py   rows, instances and drawn wiring of a placed block
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from udtally import template
from udtally.rules import rule

SITE   = template.SITE_WIDTH
HEIGHT = template.HEIGHT

# power and bias nets that OpenROAD does not route
SUPPLIES = ("VDD", "VSS")
BIAS     = "T"


class PlacementError(Exception):
    """A block cannot be placed from the given cells."""


def nm(value):
    return round(value * 1000)


def on_sites(value):
    return abs(value / SITE - round(value / SITE)) < 1e-6

# ----------------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------------


@dataclass
class Macro:
    name: str
    width: float
    pins: dict = field(default_factory=dict)        # pin: {layer: [polygons as point lists]}


LEF_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
LEF_PIN   = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
LEF_SIZE  = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)
LEF_SHAPE = re.compile(r"^\s*(LAYER|RECT|POLYGON)\s+([^;]*);", re.M)


def read_lef(path):
    """Macros of one cell LEF with their pin shapes, in um."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such LEF")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*END\s+LIBRARY\s*$", text, re.M):
        raise PlacementError(f"{path}: no END LIBRARY, the LEF is cut short or garbled")
    macros = {}
    for found in LEF_MACRO.finditer(text):
        name, body = found.groups()
        size = LEF_SIZE.search(body)
        if not size:
            raise PlacementError(f"{path}: macro {name} has no SIZE")
        if abs(float(size.group(2)) - HEIGHT) > 1e-6:
            raise PlacementError(f"{path}: macro {name} is {size.group(2)} um tall, not one row of {HEIGHT} um")
        macro = Macro(name, float(size.group(1)))
        for pin in LEF_PIN.finditer(body):
            shapes, layer = {}, None
            for kind, words in LEF_SHAPE.findall(pin.group(2)):
                values = words.split()
                if kind == "LAYER":
                    layer = values[0]
                    continue
                try:
                    numbers = [float(value) for value in values]
                except ValueError:
                    numbers = []
                if kind == "RECT" and len(numbers) == 4:
                    x1, y1, x2, y2 = numbers
                    points = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
                elif kind == "POLYGON" and len(numbers) >= 6 and len(numbers) % 2 == 0:
                    points = list(zip(numbers[0::2], numbers[1::2]))
                else:
                    raise PlacementError(f"{path}: macro {name} pin {pin.group(1)} has a garbled {kind}: "
                                         f"{' '.join(values)}")
                shapes.setdefault(layer, []).append(points)
            macro.pins[pin.group(1)] = shapes
        macros[name] = macro
    if not macros:
        raise PlacementError(f"{path}: no macro")
    return macros


SUBCKT = re.compile(r"^\s*\.SUBCKT\s+(\S+)\s+([^\n]*)$", re.M | re.I)


def read_ports(path):
    """Port order of the subcircuits of one CDL file."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such CDL")
    # continuation lines are joined first, so that no port is lost
    text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
    ports = {name: words.split() for name, words in SUBCKT.findall(text)}
    if not ports:
        raise PlacementError(f"{path}: no .SUBCKT line")
    return ports


def inside(macro, pin, layer, x, y, half_width, half_height):
    """True when a box about (x, y) lies wholly in one shape of a pin."""
    import klayout.db as db
    box = db.DBox(x - half_width, y - half_height, x + half_width, y + half_height)
    for points in macro.pins.get(pin, {}).get(layer, []):
        polygon = db.DPolygon([db.DPoint(px, py) for px, py in points])
        if db.Region(db.Box(box.to_itype(0.001))).not_inside(db.Region(polygon.to_itype(0.001))).is_empty():
            return True
    return False

# ----------------------------------------------------------------------------
# Instances and rows
# ----------------------------------------------------------------------------


@dataclass
class Instance:
    name: str
    cell: str
    x: float
    row: int
    nets: dict                                       # pin: net


@dataclass
class Block:
    name: str
    macros: dict
    ports: dict                                      # cell: port order of its CDL
    rows: int = 0
    width: float = 0.0
    instances: list = field(default_factory=list)
    pins: list = field(default_factory=list)         # (net, direction, layer, x, y)
    wires: list = field(default_factory=list)        # (net, layer, x1, y1, x2, y2)
    vias: list = field(default_factory=list)         # (net, via, x, y)
    blockages: list = field(default_factory=list)    # (layer, x1, y1, x2, y2)

    # rows alternate N and FS, so that neighbours share a rail
    @staticmethod
    def orientation(row):
        return "N" if row % 2 == 0 else "FS"

    def to_block(self, row, x, y):
        """Block coordinates of a point given in a cell's own frame on a row."""
        base = row * HEIGHT
        return x, base + (y if row % 2 == 0 else HEIGHT - y)

    def place(self, name, cell, x, row, nets):
        if cell not in self.macros:
            raise PlacementError(f"no LEF of cell {cell}")
        if not on_sites(x):
            raise PlacementError(f"{name} at x = {x} um is off the {SITE} um site grid")
        ports = self.ports.get(cell)
        if ports is None:
            raise PlacementError(f"no schematic ports of cell {cell}")
        unknown = set(nets) - set(ports)
        if unknown:
            raise PlacementError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        abstract = set(nets) - set(self.macros[cell].pins)
        if abstract:
            raise PlacementError(f"{name}: the LEF of {cell} has no pin {', '.join(sorted(abstract))}")
        instance = Instance(name, cell, x, row, dict(nets))
        self.instances.append(instance)
        self.rows = max(self.rows, row + 1)
        return instance

    def fill(self, row, start, end, prefix):
        """Fillers of two and one sites from start to end of a row."""
        if not (on_sites(start) and on_sites(end)) or end < start - 1e-6:
            raise PlacementError(f"row {row}: gap {start} to {end} um is not whole sites")
        sites = round((end - start) / SITE)
        x, count = start, 0
        for cell, size in (("fill_bias_2", 2), ("fill_bias_1", 1)):
            while sites >= size:
                self.place(f"{prefix}_{count}", cell, x, row, {})
                x += size * SITE
                sites -= size
                count += 1

    def fill_rows(self):
        """fill_bias in every gap of every row up to the block width."""
        for row in range(self.rows):
            placed = sorted((instance for instance in self.instances if instance.row == row),
                            key=lambda instance: instance.x)
            x = 0.0
            for index, instance in enumerate(placed):
                if instance.x < x - 1e-6:
                    raise PlacementError(f"row {row}: {instance.name} overlaps the cell before it")
                self.fill(row, x, instance.x, f"fill_r{row}_{index}")
                x = instance.x + self.macros[instance.cell].width
            if x > self.width + 1e-6:
                raise PlacementError(f"row {row} is {x} um wide, beyond the block's {self.width} um")
            self.fill(row, x, self.width, f"fill_r{row}_end")

    def net_of(self, instance, pin):
        """Net on a pin; rails and T are joined by name."""
        if pin in SUPPLIES or pin == BIAS:
            return instance.nets.get(pin, pin)
        return instance.nets.get(pin)

    def nets(self):
        """Every net with its (instance, pin) connections, in placement order."""
        nets = {}
        for instance in self.instances:
            for pin in self.ports[instance.cell]:
                net = self.net_of(instance, pin)
                if net is not None:
                    nets.setdefault(net, []).append((instance.name, pin))
        return nets

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

HORIZONTAL = ("Metal1", "Metal3", "Metal5")
VERTICAL   = ("Metal2", "Metal4")
PIN_LENGTH = 0.40
VIA_BOTTOM = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4", "TopVia1": "Metal5"}


def def_text(block, pitches):
    """The placed block as DEF: rows, tracks, components, pins, blockages and nets."""
    from udtally.checks.pin_access import tracks
    height = block.rows * HEIGHT
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {block.name} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {nm(block.width)} {nm(height)} ) ;"]
    sites = round(block.width / SITE)
    for row in range(block.rows):
        lines.append(f"ROW row{row} {template.SITE_NAME} 0 {nm(row * HEIGHT)} {block.orientation(row)} "
                     f"DO {sites} BY 1 STEP {nm(SITE)} 0 ;")
    lines += tracks(pitches, block.width, height)

    lines.append(f"COMPONENTS {len(block.instances)} ;")
    for instance in block.instances:
        lines.append(f"- {instance.name} {instance.cell} + FIXED ( {nm(instance.x)} {nm(instance.row * HEIGHT)} ) "
                     f"{block.orientation(instance.row)} ;")
    lines.append("END COMPONENTS")

    lines.append(f"PINS {len(block.pins)} ;")
    for net, direction, layer, x, y in block.pins:
        special = " + SPECIAL" if net in SUPPLIES else ""
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        half = nm(rule("Mn.a") / 2)
        if layer in VERTICAL:
            shape = f"( {-half} 0 ) ( {half} {nm(PIN_LENGTH)} )"
        else:
            shape = f"( 0 {-half} ) ( {nm(PIN_LENGTH)} {half} )"
        lines.append(f"- {net} + NET {net}{special} + DIRECTION {direction} + USE {use} "
                     f"+ LAYER {layer} {shape} + FIXED ( {nm(x)} {nm(y)} ) N ;")
    lines.append("END PINS")

    if block.blockages:
        lines.append(f"BLOCKAGES {len(block.blockages)} ;")
        for layer, x1, y1, x2, y2 in block.blockages:
            lines.append(f"- LAYER {layer} RECT ( {nm(x1)} {nm(y1)} ) ( {nm(x2)} {nm(y2)} ) ;")
        lines.append("END BLOCKAGES")

    # drawn nets are special, so that the router leaves them as they are
    connections = block.nets()
    drawn = {net for net, *_ in block.wires} | {net for net, *_ in block.vias} | set(SUPPLIES) | {BIAS}
    special, regular = [], []
    for net in sorted(connections, key=lambda name: (name not in SUPPLIES, name)):
        (special if net in drawn else regular).append(net)
    lines.append(f"SPECIALNETS {len(special)} ;")
    for net in special:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        terms = [f"( {inst} {pin} )" for inst, pin in connections[net]]
        if any(pin_net == net for pin_net, *_ in block.pins):
            terms.insert(0, f"( PIN {net} )")
        lines.append(f"- {net} " + " ".join(terms))
        shapes = [f"  + RECT {layer} ( {nm(x1)} {nm(y1)} ) ( {nm(x2)} {nm(y2)} )"
                  for wire_net, layer, x1, y1, x2, y2 in block.wires if wire_net == net]
        vias = [(via, x, y) for via_net, via, x, y in block.vias if via_net == net]
        if vias:
            first = True
            for via, x, y in vias:
                layer = VIA_BOTTOM[via.split("_")[0].removesuffix("EWNS")]
                shapes.append(f"  {'+ FIXED' if first else 'NEW'} {layer} 0 ( {nm(x)} {nm(y)} ) {via}")
                first = False
        lines += shapes
        lines.append(f"  + USE {use} ;")
    lines.append("END SPECIALNETS")

    lines.append(f"NETS {len(regular)} ;")
    for net in regular:
        terms = [f"( {inst} {pin} )" for inst, pin in connections[net]]
        if any(pin_net == net for pin_net, *_ in block.pins):
            terms.insert(0, f"( PIN {net} )")
        lines.append(f"- {net} " + " ".join(terms) + " + USE SIGNAL ;")
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def port_names(block):
    return [net for net, *_ in block.pins]


def verilog_text(block, generator):
    ports = port_names(block)
    directions = {net: direction for net, direction, *_ in block.pins}
    lines = [f"// {block.name}.v   generated by {generator}; do not edit", "",
             f"module {block.name} ({', '.join(ports)});"]
    for net in ports:
        lines.append(f"  {directions[net].lower():7} {net};")
    inner = sorted(set(block.nets()) - set(ports))
    for net in inner:
        lines.append(f"  {'wire':7} {net};")
    lines.append("")
    for instance in block.instances:
        connections = [f".{pin}({block.net_of(instance, pin)})" for pin in block.ports[instance.cell]
                       if block.net_of(instance, pin) is not None]
        lines.append(f"  {instance.cell} {instance.name} ({', '.join(connections)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def cdl_text(block, generator):
    """Schematic of the block from the same connections, for LVS."""
    ports = port_names(block)
    lines = [f"* {block.name}.cdl   generated by {generator}; do not edit",
             f".SUBCKT {block.name} {' '.join(ports)}"]
    for instance in block.instances:
        terms = []
        for pin in block.ports[instance.cell]:
            net = block.net_of(instance, pin)
            if net is None:
                net = f"{instance.name}_{pin}"
            terms.append(net)
        lines.append(f"X{instance.name} {' '.join(terms)} {instance.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)
