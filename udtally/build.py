# ============================================================================
# build.py   generate layouts and LEF abstracts of the library
# ============================================================================

import argparse
import sys
from pathlib import Path

from udtally.cells import (cw_unit, cw_unit_row4, cw_unit_row4_narrow, fill_bias_1, fill_bias_2, fn_reset, sttl_engen,
                           sttl_join3, sttl_sense_x1, t_bias, tap_bias)
from udtally.views.lef import LefError, site_lef, write_lef

# cell name: (generator module, row cell)
CELLS = {
    "cw_unit":             (cw_unit,              True),
    "fn_reset":            (fn_reset,             True),
    "sttl_engen":          (sttl_engen,           True),
    "sttl_join3":          (sttl_join3,           True),
    "sttl_sense_x1":       (sttl_sense_x1,        True),
    "t_bias":              (t_bias,               True),
    "tap_bias":            (tap_bias,             True),
    "fill_bias_1":         (fill_bias_1,          True),
    "fill_bias_2":         (fill_bias_2,          True),
    "cw_unit_row4":        (cw_unit_row4,         False),
    "cw_unit_row4_narrow": (cw_unit_row4_narrow,  False),
}


def build(names, out):
    gds_folder, lef_folder = out / "gds", out / "lef"
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    (lef_folder / "udtally_site.lef").write_text(site_lef())
    for name in names:
        module, row = CELLS[name]
        drawing = module.build()
        path = gds_folder / f"{name}.gds"
        drawing.write(path)
        write_lef(path, name, module.PINS, lef_folder / f"{name}.lef", row, getattr(module, "LABELS", ()),
                  getattr(module, "LEF_CLASS", None))
        print(f"{name}: {drawing.width} x {drawing.height} um, {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate udtally layouts and LEF abstracts.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    options = parser.parse_args(argv)
    unknown = [name for name in options.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    try:
        build(options.cells or list(CELLS), options.out)
    except (LefError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
