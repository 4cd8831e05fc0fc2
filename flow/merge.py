# ============================================================================
# merge.py   KLayout merge of the cell GDS into a routed block
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


class MergeError(Exception):
    """The block cannot be merged."""


def platform(name):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise MergeError("FLOW_HOME is not set, so the kit's technology LEF and layer map cannot be found")
    return Path(home) / "platforms" / "ihp-sg13g2" / name


def merge(def_path, tech_lef, layer_map, cell_lefs, cell_gds, out):
    for path in [def_path, tech_lef, layer_map, *cell_lefs, *cell_gds]:
        if not Path(path).is_file():
            raise MergeError(f"{path}: no such file")

    # each cell's own layout replaces its LEF abstract
    layouts = []
    for path in cell_gds:
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in [tech_lef, *cell_lefs]]
    config.macro_layouts = layouts
    config.macro_resolution_mode = 2
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.dbu = 0.001

    block = db.Layout()
    block.read(str(def_path), options)
    top = block.top_cells()
    if len(top) != 1:
        raise MergeError(f"{def_path}: {len(top)} top cells after reading")

    # a cell that kept its abstract would pass for a drawn one
    drawn = {layout.cell(index).name for layout in layouts for index in range(layout.cells())}
    used = {block.cell(index).name for index in top[0].called_cells()}
    missing = sorted(name for name in used - drawn if not name.startswith("VIA_"))
    if missing:
        raise MergeError(f"no GDS for cells {', '.join(missing)}")
    block.write(str(out))
    return top[0].name, sorted(used & {layout.top_cell().name for layout in layouts})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the cell GDS into a routed DEF.")
    parser.add_argument("def_path", type=Path, help="routed DEF")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="cell and site LEFs")
    parser.add_argument("--gds", type=Path, nargs="+", required=True, help="cell GDS files")
    parser.add_argument("--out", type=Path, required=True, help="merged GDS")
    options = parser.parse_args(argv)
    try:
        name, cells = merge(options.def_path, platform("lef/sg13g2_tech.lef"), platform("sg13g2.map"),
                            options.lef, options.gds, options.out)
    except (MergeError, RuntimeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: {name} with {len(cells)} cells, {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
