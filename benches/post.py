# ============================================================================
# post.py   read what a bench deck wrote into its run folder
# ============================================================================

import os
import sys
from pathlib import Path

# signoff runs a post script as python3 benches/NAME.py, which puts benches/
# on the path but not the project root. The root is added here, so every
# post script must import post before udtally.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from udtally.bench_figures import BenchError, logged_figures, named_figures, number, table  # noqa: E402, F401


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR names no run folder")
    return Path(folder)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(compute):
    """Run a bench's figure function on the current run folder."""
    try:
        report(compute(run_folder()))
    except BenchError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0
