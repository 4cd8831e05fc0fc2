# ============================================================================
# tail_lead.py   least TAIL lead and the decision time at it
# ============================================================================

import math
import sys
from pathlib import Path

from post import BenchError, main, named_figures

# ----------------------------------------------------------------------------
# Limits and names
# ----------------------------------------------------------------------------

# The kick residual of the decision budget, which the charge drawn after
# release must hold at each instant of release.
RESIDUAL_MV = 2.0

# The hand comparison reads the run at this lead.
HAND_LEAD_PS = 1000

# The released gate must end with Q above this share of the supply.
HELD_SHARE = 0.9

POINTS_FILE = "tail_points.txt"
RAW = ("supply_mv", "first_mv", "second_mv", "last_mv", "s_tail_mv", "s_open_mv", "s_last_mv", "delay_ps", "q_end_mv")


# ----------------------------------------------------------------------------
# Searches over the grid
# ----------------------------------------------------------------------------

def least_lead(leads, residuals, limit=RESIDUAL_MV):
    """Least lead in ps from which every larger grid lead holds |residual| <= limit, interpolated in log."""
    pairs = sorted(zip(leads, (abs(value) for value in residuals)))
    over = [index for index, (_, value) in enumerate(pairs) if value > limit]
    if not over:
        raise BenchError(f"the residual is within {limit:g} mV already at the first lead of {pairs[0][0]:g} ps, "
                         f"so the grid does not bound the least lead")
    last = over[-1]
    if last == len(pairs) - 1:
        raise BenchError(f"the residual is {pairs[-1][1]:.3g} mV at the last lead of {pairs[-1][0]:g} ps, "
                         f"over {limit:g} mV")
    (low, above), (high, within) = pairs[last], pairs[last + 1]
    if within <= 0:
        share = (above - limit) / above
    else:
        share = math.log(above / limit) / math.log(above / within)
    return low + share * (high - low)


def at_lead(leads, values, lead):
    """A figure at a lead in ps, linear between the grid leads that bracket it."""
    pairs = sorted(zip(leads, values))
    if not pairs[0][0] <= lead <= pairs[-1][0]:
        raise BenchError(f"a lead of {lead:g} ps lies outside the grid of {pairs[0][0]:g} to {pairs[-1][0]:g} ps")
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if low <= lead <= high:
            return below + (above - below) * (lead - low) / (high - low)
    return pairs[-1][1]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_leads(path):
    """Grid leads in ps from the points file's first line."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    head = lines[0].strip().strip('"') if lines else ""
    name, _, text = head.partition("=")
    if name.strip() != "leads_ps" or not text.split():
        raise BenchError(f"{path}: the first line gives no leads_ps")
    try:
        leads = [int(word) for word in text.split()]
    except ValueError:
        raise BenchError(f"{path}: leads_ps reads {text.strip()!r}") from None
    if len(set(leads)) != len(leads) or min(leads) <= 0:
        raise BenchError(f"{path}: leads_ps {text.strip()!r} are not distinct positive leads")
    return leads


def figures(folder):
    path = Path(folder) / POINTS_FILE
    leads = read_leads(path)
    values = named_figures(path, [f"lead{lead}_{name}" for lead in leads for name in RAW])

    def column(name):
        return [values[f"lead{lead}_{name}"] for lead in leads]

    for lead in leads:
        delay, q_end, supply = (values[f"lead{lead}_{name}"] for name in ("delay_ps", "q_end_mv", "supply_mv"))
        if delay <= 0:
            raise BenchError(f"{path}: at a lead of {lead} ps Q_B fell {-delay:g} ps before E")
        if q_end < HELD_SHARE * supply:
            raise BenchError(f"{path}: at a lead of {lead} ps the released gate ends with Q at {q_end:g} mV of "
                             f"{supply:g} mV, so it decided wrong")
    if HAND_LEAD_PS not in leads:
        raise BenchError(f"{path}: no run at the hand comparison's lead of {HAND_LEAD_PS} ps")

    first, second = column("first_mv"), column("second_mv")
    lead = least_lead(leads, first)
    end = values[f"lead{max(leads)}_delay_ps"]
    delay = at_lead(leads, column("delay_ps"), lead)
    result = {
        "least_lead_ns":    lead / 1000,
        "least_lead_e2_ns": least_lead(leads, second) / 1000,
        "e2_at_lead_mv":    abs(at_lead(leads, second, lead)),
        "delay_ps":         delay,
        "end_delay_ps":     end,
        "delay_push_pct":   100 * (delay / end - 1),
        "hand_s_tail_mv":   values[f"lead{HAND_LEAD_PS}_s_tail_mv"],
        "hand_s_open_mv":   values[f"lead{HAND_LEAD_PS}_s_open_mv"],
        "hand_s_last_mv":   values[f"lead{HAND_LEAD_PS}_s_last_mv"],
        "hand_last_mv":     values[f"lead{HAND_LEAD_PS}_last_mv"],
    }
    for at, e1, e2 in zip(leads, first, second):
        result[f"e1_mv_{at}ps"] = e1
        result[f"e2_mv_{at}ps"] = e2
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
