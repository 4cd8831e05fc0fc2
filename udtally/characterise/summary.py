# ============================================================================
# summary.py   JSON summary of one corner, for the datasheet
# ============================================================================

import json
from pathlib import Path

# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

# Top level
#   library              Liberty library name (udtally_tt)
#   corner, process      corner and transistor process of the limits file
#   vdd, temp            V and C
#   slews_ns             input slew index, 20 to 80 %
#   loads_pf             output load index; every output carries it
#   cells                {cell name: cell}
#
# Cell
#   netlist              the netlist that was simulated
#   width_um, height_um, area_um2
#   held_v               {pin: volts} of the passive pins (T, N) when not ramped
#   pins                 {pin: [direction, use]} as the cell module states them
#   functions            {output: Liberty function}; empty for a cell without
#                        logic, which has no arcs and no input_energy either
#   capacitance_pf       {pin: mean of rise and fall}, charge over swing
#   rise_capacitance_pf, fall_capacitance_pf
#                        {pin: value} of the input's rising and falling edges
#   arcs                 list of arcs, below
#   input_energy         list of {pin, when, rise_fj, fall_fj}: energy per input
#                        edge over slews_ns, in a side state that toggles no output
#   input_capacitance_pf {enable state: PHI and TH charge over swing} of a sense
#                        gate, whose Liberty capacitance is the mean of these
#   constraints          list of {pin, related, type, rise_ns, fall_ns} of a
#                        sense gate: setup_falling and hold_falling to E; an
#                        edge that is not constrained is null (E_B falling)
#   statetable           {inputs, nodes, table} of a sense gate
#   leakage_nw           {Liberty condition of an input state: leakage}; a cell
#                        without logic gives its legal states alone
#   cell_leakage_nw      mean of the states
#
# Arc
#   from, to, sense      input, output and timing_sense
#   side_states          list of {input: level} in which the input toggles the output
#   cell_rise,           ns, rows over slews_ns and columns over loads_pf, each
#   cell_fall,           entry from the slowest side state
#   rise_transition,
#   fall_transition
#   rise_energy_fj,      energy of the edges on which the output rises or falls:
#   fall_energy_fj       from the supplies, less leakage over the window and C V2
#                        of every load that was charged, shared equally by the
#                        outputs that switched


def summary(corner, slews, loads_ff, cells):
    return {
        "library":  f"udtally_{corner.name}",
        "corner":   corner.name,
        "process":  corner.process,
        "vdd":      corner.vdd,
        "temp":     corner.temp,
        "slews_ns": list(slews),
        "loads_pf": [round(load / 1000, 9) for load in loads_ff],
        "cells":    cells,
    }


def common_figures(cell, width, height):
    """Size, held levels and empty capacitance tables of every cell."""
    return {
        "netlist":    str(cell.netlist),
        "width_um":   width,
        "height_um":  height,
        "area_um2":   round(width * height, 6),
        "held_v":     dict(cell.held),
        "capacitance_pf": {},
        "rise_capacitance_pf": {},
        "fall_capacitance_pf": {},
    }


def write_summary(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no summary")
    return json.loads(path.read_text())
