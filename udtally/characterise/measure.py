# ============================================================================
# measure.py   runs of one cell and the figures taken from them
# ============================================================================

import importlib
import re
from pathlib import Path

from udtally.characterise.logic import evaluate, find_arcs, liberty_when, parse, quiet_sides, slowest, states
from udtally.characterise.sense import SensePlan
from udtally.characterise.simulate import SETTLED, Cell, Run, edge_deck, leakage_deck, node, side_text, subckt_ports
from udtally.characterise.summary import common_figures

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Input slew (20 to 80 %) and output load. Delay is curved in the slew, so
# the slew axis takes four points; doc/characterisation.rst gives the
# interpolation error. Every output carries the same load. The middle point
# (0.15 ns, 8 fF) is the one that the Verilog models and the datasheets quote.
SLEWS_NS         = (0.02, 0.065, 0.15, 0.30)
LOADS_FF         = (2.0, 8.0, 30.0)
CAPACITANCE_SLEW = 1        # pin capacitance is taken here, at the lightest load

# T and the floating nodes N sit at the T bias of the macro, a share of VDD.
HELD_SHARE       = 0.75


def middle_point(slews, loads):
    """Grid indices of the point that the Verilog models and datasheets quote."""
    return len(slews) // 2, len(loads) // 2


MIDDLE_POINT = middle_point(SLEWS_NS, LOADS_FF)


class CharacteriseError(Exception):
    """A cell cannot be characterised."""


# ----------------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------------

def import_cell(name):
    try:
        module = importlib.import_module(f"udtally.cells.{name}")
    except ModuleNotFoundError:
        raise CharacteriseError(f"no cell module udtally/cells/{name}.py") from None
    if not getattr(module, "PINS", None):
        raise CharacteriseError(f"udtally/cells/{name}.py states no PINS")
    return module


def cell_module(name, logic=True):
    """The module of a logic cell, or with logic=False of a cell without FUNCTIONS."""
    module = import_cell(name)
    if logic and not getattr(module, "FUNCTIONS", None):
        raise CharacteriseError(f"{name} has no FUNCTIONS, so it has no logic to characterise")
    if not logic and getattr(module, "FUNCTIONS", None):
        raise CharacteriseError(f"{name} states FUNCTIONS, so it is characterised as a logic cell")
    return module


def has_logic(name):
    return bool(getattr(import_cell(name), "FUNCTIONS", None))


def logic_cells():
    """Every cell module that states FUNCTIONS."""
    folder = Path(__file__).resolve().parent.parent / "cells"
    found = []
    for path in sorted(folder.glob("*.py")):
        if path.stem != "__init__" and getattr(importlib.import_module(f"udtally.cells.{path.stem}"), "FUNCTIONS", None):
            found.append(path.stem)
    return found


def lef_size(path, name):
    """(width, height) in um of the macro's SIZE statement."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no LEF of {name}, so no area (run make build)")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", path.read_text())
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharacteriseError(f"{path}: no SIZE of MACRO {name}")
    return float(size.group(1)), float(size.group(2))


def read_cell(name, build, logic=True):
    module = cell_module(name, logic)
    netlist = Path(build) / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist of {name} "
                                f"(run signoff extract signoff/udtally.toml {name})")
    ports = subckt_ports(netlist, name)
    pins = {pin.lower(): pin for pin in module.PINS}
    if sorted(port.lower() for port in ports) != sorted(pins):
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not the pins of {name}: {' '.join(module.PINS)}")
    ports = [pins[port.lower()] for port in ports]
    return module, ports, netlist


# ----------------------------------------------------------------------------
# Runs of a cell
# ----------------------------------------------------------------------------

class Plan:
    """The runs that characterise one logic cell at one corner."""

    logic = True

    def __init__(self, name, corner, build, folder, slews=SLEWS_NS, loads=LOADS_FF):
        self.name, self.corner, self.slews, self.loads = name, corner, slews, loads
        module, ports, netlist = read_cell(name, build, self.logic)
        self.module, self.functions = module, getattr(module, "FUNCTIONS", {})
        self.width, self.height = lef_size(Path(build) / "lef" / f"{name}.lef", name)
        supplies = {pin: (corner.vdd if use == "POWER" else 0.0) for pin, (_, use) in module.PINS.items()
                    if use in ("POWER", "GROUND")}
        inputs = [pin for pin, (direction, _) in module.PINS.items() if direction == "INPUT"]
        outputs = [pin for pin, (direction, _) in module.PINS.items() if direction == "OUTPUT"]
        passive = [pin for pin, (direction, use) in module.PINS.items() if direction == "INOUT" and use == "SIGNAL"]
        if set(outputs) != set(self.functions):
            raise CharacteriseError(f"{name}: FUNCTIONS names {', '.join(self.functions) or 'nothing'}, "
                                    f"the outputs are {', '.join(outputs)}")
        held = {pin: round(HELD_SHARE * corner.vdd, 9) for pin in passive}
        self.cell = Cell(name, netlist, ports, supplies, inputs, outputs, passive, held)
        self.trees = {output: parse(text) for output, text in self.functions.items()}
        self.arcs = find_arcs(inputs, self.functions) if self.logic else []
        self.folder = Path(folder) / corner.name / name
        self.edges, self.quiet, self.passive, self.leakage = {}, {}, {}, None

    def level(self, output, levels):
        return evaluate(self.trees[output], levels)

    def toggled(self, pin, side):
        """{output: its level after pin rises} of the outputs that pin toggles in this side state."""
        levels = dict(side)
        return {output: self.level(output, levels | {pin: 1}) for output in self.cell.outputs
                if self.level(output, levels | {pin: 0}) != self.level(output, levels | {pin: 1})}

    def edge_run(self, pin, side, slew, load, tag, side_loads=None):
        toggled = self.toggled(pin, side)
        deck, measures, timing = edge_deck(self.cell, self.corner, pin, side, slew, load, toggled,
                                           side_loads=side_loads)
        arcs = ", ".join(f"{pin}->{output}" for output in toggled) or f"{pin} alone"
        label = f"{self.name} at {self.corner.name}, {arcs} with {side_text(side)}, slew {slew:g} ns, load {load:g} fF"
        for port, ff in (side_loads or {}).items():
            label += f", {port} {ff:g} fF"
        run = Run(label, self.folder / tag, deck, measures)
        run.pin, run.side, run.slew, run.load, run.timing = pin, side, slew, load, timing
        return run

    def grid(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]

    def runs(self, points=None, timing_only=False):
        """Every run, or with timing_only the delay runs at the given grid points alone."""
        bits = lambda side: "".join(str(level) for _, level in side) or "x"
        for pin in self.cell.inputs:
            sides = dict.fromkeys(side for arc in self.arcs if arc.related == pin for side in arc.sides)
            for side in sides:
                for i, j in points or self.grid():
                    run = self.edge_run(pin, side, self.slews[i], self.loads[j], f"{pin}.{bits(side)}.s{i}l{j}")
                    self.edges[pin, side, i, j] = run
                    yield run
            if timing_only:
                continue
            for side in quiet_sides(pin, self.cell.inputs, self.functions):
                for i, slew in enumerate(self.slews):
                    run = self.edge_run(pin, side, slew, self.loads[0], f"{pin}.{bits(side)}.s{i}")
                    self.quiet[pin, side, i] = run
                    yield run
        if timing_only:
            return
        low = tuple((pin, 0) for pin in self.cell.inputs)
        for pin in self.cell.passive:
            run = self.edge_run(pin, low, self.slews[CAPACITANCE_SLEW], self.loads[0], f"{pin}.passive")
            self.passive[pin] = run
            yield run
        self.states = list(states(self.cell.inputs))
        deck, measures = leakage_deck(self.cell, self.corner, self.states)
        self.leakage = Run(f"{self.name} at {self.corner.name}, leakage", self.folder / "leakage", deck, measures)
        yield self.leakage

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def edge(self, run, edge):
        """Delays, slews, energy and input charge of one input edge of a run, in s, J and C."""
        values, vdd, where = run.values, self.corner.vdd, f"{run.label}, input {edge}, in {run.folder}"
        opens, closes = run.timing[edge]["opens"], run.timing[edge]["closes"]
        levels = dict(run.side) | {run.pin: 1 if edge == "rise" else 0}
        for output in self.cell.outputs:
            wanted = self.level(output, levels) * vdd
            if abs(values[f"end_{node(output)}_{edge}"] - wanted) > SETTLED * vdd:
                raise CharacteriseError(f"{where}: {output} ends at {values[f'end_{node(output)}_{edge}']:.3g} V, "
                                        f"not {wanted:g} V as {self.functions[output]} says")
        outputs, rising = {}, 0
        for output, after_rise in self.toggled(run.pin, run.side).items():
            moves = "rise" if (after_rise if edge == "rise" else 1 - after_rise) else "fall"
            delay, slew = (values[f"{kind}_{node(output)}_{edge}"] for kind in ("delay", "slew"))
            if delay <= 0:
                raise CharacteriseError(f"{where}: {run.pin}->{output} delay is {delay * 1e12:.4g} ps, not positive")
            if slew <= 0:
                raise CharacteriseError(f"{where}: {output} slew is {slew * 1e12:.4g} ps, not positive")
            outputs[output] = {"moves": moves, "delay": delay, "slew": slew}
            rising += moves == "rise"
        supply = next(port for port, volts in self.cell.supplies.items() if volts > 0)
        span = closes - opens

        def delivered(source):
            return -(values[f"charge_{node(source)}_{edge}"] - values[f"current_{node(source)}_{edge}"] * span)

        energy = vdd * delivered(supply) - rising * run.load * 1e-15 * vdd ** 2
        return {"outputs": outputs, "energy": energy, "charge": delivered(run.pin)}

    def worst(self, arc, moves, i, j):
        """(delay ns, slew ns, energy fJ) of the slowest side state in which the arc's output moves so, or None."""
        found = {}
        for side in arc.sides:
            run = self.edges[arc.related, side, i, j]
            for edge in ("rise", "fall"):
                measured = self.edge(run, edge)
                if measured["outputs"].get(arc.output, {}).get("moves") == moves:
                    found[side] = measured
        if not found:
            return None
        measured = found[slowest({side: found[side]["outputs"][arc.output]["delay"] for side in found})]
        output = measured["outputs"][arc.output]
        # The energy of an edge that switches two outputs is shared between their
        # internal_power groups, so that a power tool counts it once.
        return output["delay"] * 1e9, output["slew"] * 1e9, measured["energy"] / len(measured["outputs"]) * 1e15

    def common_figures(self):
        return common_figures(self.cell, self.width, self.height)

    def figures(self):
        vdd = self.corner.vdd
        figures = self.common_figures() | {"arcs": [], "input_energy": []}

        # delay, slew and energy tables
        for arc in self.arcs:
            entry = {"from": arc.related, "to": arc.output, "sense": arc.sense,
                     "side_states": [dict(side) for side in arc.sides]}
            for moves in ("rise", "fall"):
                delays, slews, energies = ([[None] * len(self.loads) for _ in self.slews] for _ in range(3))
                for i, j in self.grid():
                    found = self.worst(arc, moves, i, j)
                    if found:
                        delays[i][j], slews[i][j], energies[i][j] = found
                if any(value is None for row in delays for value in row):
                    continue
                entry[f"cell_{moves}"] = delays
                entry[f"{moves}_transition"] = slews
                entry[f"{moves}_energy_fj"] = energies
            if "cell_rise" not in entry and "cell_fall" not in entry:
                raise CharacteriseError(f"{self.name}: no run shows the arc {arc.name}")
            figures["arcs"].append(entry)

        # input energy where no output switches
        for (pin, side, i), run in self.quiet.items():
            found = next((item for item in figures["input_energy"] if (item["pin"], item["when"]) == (pin, liberty_when(dict(side)))), None)
            if not found:
                found = {"pin": pin, "when": liberty_when(dict(side)),
                         "rise_fj": [None] * len(self.slews), "fall_fj": [None] * len(self.slews)}
                figures["input_energy"].append(found)
            for edge in ("rise", "fall"):
                found[f"{edge}_fj"][i] = self.edge(run, edge)["energy"] * 1e15

        # pin capacitance, charge over swing
        for pin in self.cell.inputs + self.cell.passive:
            runs = [run for (name, _, i, j), run in self.edges.items() if name == pin and (i, j) == (CAPACITANCE_SLEW, 0)]
            runs += [run for (name, _, i), run in self.quiet.items() if name == pin and i == CAPACITANCE_SLEW]
            runs += [self.passive[pin]] if pin in self.passive else []
            charges = {edge: [abs(self.edge(run, edge)["charge"]) for run in runs] for edge in ("rise", "fall")}
            rise, fall = (sum(values) / len(values) / vdd * 1e12 for values in charges.values())
            figures["capacitance_pf"][pin] = (rise + fall) / 2
            figures["rise_capacitance_pf"][pin] = rise
            figures["fall_capacitance_pf"][pin] = fall

        # leakage
        figures["leakage_nw"] = {}
        values = self.leakage.values
        for at, levels in enumerate(self.states):
            for output in self.cell.outputs:
                volts = values[f"level_{at}_{node(output)}"]
                if abs(volts - self.level(output, levels) * vdd) > SETTLED * vdd:
                    raise CharacteriseError(f"{self.leakage.label}, {liberty_when(levels)}: {output} is at {volts:.3g} V "
                                            f"in {self.leakage.folder}")
            figures["leakage_nw"][liberty_when(levels)] = values[f"leakage_{at}"] * 1e9
        figures["cell_leakage_nw"] = sum(figures["leakage_nw"].values()) / len(figures["leakage_nw"])
        return figures


# ----------------------------------------------------------------------------
# Cells without logic
# ----------------------------------------------------------------------------

def complement(pin, inputs):
    """The other half of a pair such as R and R_B, or None."""
    if pin.endswith("_B") and pin[:-2] in inputs:
        return pin[:-2]
    if f"{pin}_B" in inputs:
        return f"{pin}_B"
    return None


def legal_states(inputs):
    """Input states in which every pair such as R and R_B is complementary."""
    return [levels for levels in states(inputs)
            if all(levels[other] != level for pin, level in levels.items()
                   if (other := complement(pin, inputs)))]


class AnalogPlan(Plan):
    """Pin capacitance and leakage of a cell with no logic (cw_unit, fn_reset).

    Each input ramps over the full swing while its complement, if it has one,
    ramps the other way, so that a switch passes through its real transition.
    The passive pins stay at their held level meanwhile.
    """

    logic = False

    def ramp_run(self, pin, side, opposite=()):
        slew = self.slews[CAPACITANCE_SLEW]
        deck, measures, timing = edge_deck(self.cell, self.corner, pin, side, slew, 0, {}, opposite)
        held = [f"{name} opposite" for name in opposite] + [f"{name}={level}" for name, level in side]
        held += [f"{name}={volts:g} V" for name, volts in self.cell.held.items() if name != pin]
        label = f"{self.name} at {self.corner.name}, {pin} ramp with {', '.join(held)}, slew {slew:g} ns"
        run = Run(label, self.folder / f"{pin}.ramp", deck, measures)
        run.pin, run.side, run.slew, run.load, run.timing = pin, side, slew, 0, timing
        self.edges[pin] = run
        return run

    def runs(self):
        self.states = legal_states(self.cell.inputs)
        for pin in self.cell.inputs:
            other = complement(pin, self.cell.inputs)
            side = tuple((name, 0) for name in self.cell.inputs if name not in (pin, other))
            yield self.ramp_run(pin, side, (other,) if other else ())

        # A passive pin ramps in the first legal state, where the plain half of
        # every pair is low, so that a switch is open and passes no current to
        # the other held pin.
        for pin in self.cell.passive:
            yield self.ramp_run(pin, tuple(self.states[0].items()))

        # The gate current of a closed switch flows from N and T into R_B, so
        # every source counts here, not VDD alone.
        deck, measures = leakage_deck(self.cell, self.corner, self.states, every_source=True)
        self.leakage = Run(f"{self.name} at {self.corner.name}, leakage", self.folder / "leakage", deck, measures)
        yield self.leakage

    def capacitance(self, run):
        """(rise, fall) in pF of the ramped pin: charge over swing."""
        return tuple(abs(self.edge(run, edge)["charge"]) / self.corner.vdd * 1e12 for edge in ("rise", "fall"))

    def figures(self):
        figures = self.common_figures()

        # pin capacitance
        for pin, run in self.edges.items():
            rise, fall = self.capacitance(run)
            figures["capacitance_pf"][pin] = (rise + fall) / 2
            figures["rise_capacitance_pf"][pin] = rise
            figures["fall_capacitance_pf"][pin] = fall

        # leakage
        figures["leakage_nw"] = {liberty_when(levels): self.leakage.values[f"leakage_{at}"] * 1e9
                                 for at, levels in enumerate(self.states)}
        figures["cell_leakage_nw"] = sum(figures["leakage_nw"].values()) / len(figures["leakage_nw"])
        return figures


def plan_of(name, corner, build, folder):
    """A SensePlan for a sense gate, a Plan for another logic cell, an AnalogPlan for any other."""
    if getattr(import_cell(name), "SENSE_GATE", False):
        module, ports, netlist = read_cell(name, build)
        size = lef_size(Path(build) / "lef" / f"{name}.lef", name)
        return SensePlan(name, corner, module, ports, netlist, size, folder, SLEWS_NS, LOADS_FF)
    kind = Plan if has_logic(name) else AnalogPlan
    return kind(name, corner, build, folder)
