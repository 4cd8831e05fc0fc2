# ============================================================================
# readgds.py   read a generated GDS with KLayout
# ============================================================================

from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    """A layout cannot be read."""


def read_layout(path, error=LayoutError):
    """The layout in a GDS file; raises the given error class when there is none."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable layout ({failure})") from None
    return layout
