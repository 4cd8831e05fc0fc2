# ============================================================================
# conftest.py   shared pytest set-up
# ============================================================================

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def copy_case(source, tmp_path, name="run"):
    """A copy of a case folder that a test may edit."""
    folder = tmp_path / name
    shutil.copytree(source, folder)
    return folder


def set_figures(path, **values):
    """Replace 'name = value' lines of a figures file, each of which must be there once."""
    lines = path.read_text().splitlines()
    for name, value in values.items():
        hits = [index for index, line in enumerate(lines) if line.split("=")[0].strip() == name]
        assert len(hits) == 1, name
        lines[hits[0]] = f"{name} = {value}"
    path.write_text("\n".join(lines) + "\n")
