# ============================================================================
# budget.py   decision budget of the sense gate, recomputed
# ============================================================================

import argparse
import csv
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from udtally.studies.sense_mc import run_commit

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Terms of the worked example that no bench measures yet
# ----------------------------------------------------------------------------

# The unit, its error and the steering are in units u at 1.2 V, and the half
# unit at the slow corner is 0.9 of its 1.2 V value, as the worked example
# of the architecture states them.
NOMINAL_VDD       = 1.2
SLOW_SHARE        = 0.9
UNITS_PER_NODE    = 11
LIVE_INPUTS       = 5
SWITCH_WIRING_FF  = 40.0
UNIT_ERROR_SHARE  = 0.02 * 3.5
STEERING_SHARE    = 0.015 * 3.5
KICK_MV           = 2.0
SIGMAS            = 4.0

# The plates move one node while E is high and the tails are on.
TAIL_ON_STATE     = "E & E_B, PHI alone"
UNIT_ROW          = "unit_capacitance_low"
OUT               = Path("doc/cells/src/sttl_sense_x1.budget.csv")
GENERATOR         = "python3 -m udtally.studies.budget"

SIGMA_LINE = re.compile(r"^#\s*(\w+): mean (\S+) mV, sigma_in (\S+) mV, hand figure (\S+) mV")


class BudgetError(Exception):
    """The budget cannot be recomputed."""


@dataclass
class Budget:
    unit_ff:   float        # one unit tile at tt
    input_ff:  float        # one live input, tails on, at tt
    sigma_mv:  float        # the larger sigma_in of the corners

    @property
    def node_ff(self):
        return UNITS_PER_NODE * self.unit_ff + LIVE_INPUTS * self.input_ff + SWITCH_WIRING_FF

    @property
    def unit_mv(self):
        return 1000 * NOMINAL_VDD * self.unit_ff / self.node_ff

    @property
    def left_mv(self):
        unit = self.unit_mv
        return SLOW_SHARE * unit / 2 - (UNIT_ERROR_SHARE + STEERING_SHARE) * unit - KICK_MV

    def rows(self):
        """(quantity, value, unit, source) of the inequality."""
        unit = self.unit_mv
        return [
            ("unit tile Cu", self.unit_ff, "fF", "cw_unit_ac at tt"),
            ("one live input with the tails on", self.input_ff, "fF", "PHI stepped alone, characterisation at tt"),
            ("node capacitance Ctot", self.node_ff, "fF", f"{UNITS_PER_NODE} Cu, {LIVE_INPUTS} inputs, "
                                                          f"{SWITCH_WIRING_FF:g} fF of switch and wiring"),
            ("unit u at 1.2 V", unit, "mV", "VDD Cu / Ctot"),
            ("half a unit at ss", SLOW_SHARE * unit / 2, "mV", "0.45 u"),
            ("unit error", UNIT_ERROR_SHARE * unit, "mV", "2 % of 3.5 u"),
            ("gate-load steering", STEERING_SHARE * unit, "mV", "1.5 % of 3.5 u"),
            ("kick residual", KICK_MV, "mV", "allowance"),
            ("margin left", self.left_mv, "mV", ""),
            ("sigma_in", self.sigma_mv, "mV", "make mc, larger of tt and ss"),
            ("margin left over sigma_in", self.left_mv / self.sigma_mv, "", f"at least {SIGMAS:g}"),
        ]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_sigma(path):
    """{corner: sigma_in in mV} from the header of the Monte Carlo table."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no Monte Carlo table; run make mc")
    found = {}
    for line in path.read_text().splitlines():
        if match := SIGMA_LINE.match(line):
            try:
                found[match.group(1)] = float(match.group(3))
            except ValueError:
                raise BudgetError(f"{path}: sigma_in of {match.group(1)} reads {match.group(3)!r}") from None
    if not found:
        raise BudgetError(f"{path}: no sigma_in line")
    return found


def worst_sigma(sigmas):
    """(corner, sigma_in) of the larger offset."""
    if not sigmas:
        raise BudgetError("no sigma_in of any corner")
    return max(sigmas.items(), key=lambda item: item[1])


def read_input_capacitance(path, state=TAIL_ON_STATE, cell="sttl_sense_x1"):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no Liberty summary; run make characterise")
    try:
        value = json.loads(path.read_text())["cells"][cell]["input_capacitance_pf"][state]
    except json.JSONDecodeError:
        raise BudgetError(f"{path}: garbled JSON") from None
    except (KeyError, TypeError):
        raise BudgetError(f"{path}: no input capacitance of {cell} in the state {state}") from None
    return 1000 * float(value)


def read_unit(path, row=UNIT_ROW, corner="tt"):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no bench figures; run make signoff")
    with path.open(newline="") as stream:
        for line in csv.DictReader(stream):
            if (line.get("row"), line.get("where")) == (row, corner):
                try:
                    return float(line["value"])
                except (TypeError, ValueError):
                    raise BudgetError(f"{path}: {row} at {corner} reads {line['value']!r}") from None
    raise BudgetError(f"{path}: no {row} at {corner}")


def write_budget(budget, path, provenance):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("\n".join([f"# sttl_sense_x1 decision budget, generated by {GENERATOR}; do not edit",
                                *provenance]) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["quantity", "value", "unit", "source"])
        writer.writerows([name, f"{value:.4g}", unit, source] for name, value, unit, source in budget.rows())
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Recompute the decision budget of the sense gate.")
    parser.add_argument("--mc", type=Path, default=Path("doc/cells/sttl_sense_x1_mc.csv"))
    parser.add_argument("--liberty", type=Path, default=Path("build/lib/udtally_tt.json"))
    parser.add_argument("--values", type=Path, default=Path("build/signoff/udtally/spec/values.csv"))
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        sigmas = read_sigma(options.mc)
        budget = Budget(read_unit(options.values), read_input_capacitance(options.liberty), worst_sigma(sigmas)[1])
        provenance = [f"# commit {run_commit(ROOT, (options.out,))}; sigma_in of {options.mc}, input capacitance of "
                      f"{options.liberty}, unit tile of {options.values}"]
        write_budget(budget, options.out, provenance)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"{options.out}: margin left {budget.left_mv:.2f} mV = {budget.left_mv / budget.sigma_mv:.2f} sigma_in "
          f"(at least {SIGMAS:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
