# ======================================================================
# stream.py
# Routed DEF and cell GDS merged into one block GDS
# ======================================================================
# Run with KLayout's Python module:
#   python3 blocks/stream.py DEF GDS --lef TECH.lef --lef CELL.lef ... --cells DIR
import argparse
import glob
import os
import sys

import klayout.db as db

MAP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cilt.map")


def stream(def_path, gds_path, lefs, cell_dir):
    for path in [def_path, MAP, *lefs]:
        if not os.path.isfile(path):
            raise SystemExit(f"stream.py: no file {path}")
    lefs = [os.path.abspath(path) for path in lefs]
    layouts = sorted(os.path.abspath(path) for path in glob.glob(os.path.join(cell_dir, "*.gds")))
    if not layouts:
        raise SystemExit(f"stream.py: no cell GDS in {cell_dir}")

    # cell layouts stand in for the LEF abstracts; the reader takes relative
    # paths from the DEF's folder, so all are given whole
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = MAP
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.macro_layout_files = layouts
    config.macro_resolution_mode = 2
    config.dbu = 0.001

    layout = db.Layout()
    layout.read(def_path, options)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"stream.py: {def_path} gives {len(top)} top cells")

    # every placed cell must have come from its GDS
    abstracts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if abstracts:
        raise SystemExit("stream.py: no layout for " + ", ".join(sorted(abstracts)))

    layout.write(gds_path)
    print(f"stream.py: wrote {gds_path} ({top[0].name}, {layout.cells()} cells)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path")
    parser.add_argument("gds_path")
    parser.add_argument("--lef", action="append", default=[], required=True)
    parser.add_argument("--cells", required=True, help="folder of the cells' GDS")
    arguments = parser.parse_args()
    stream(arguments.def_path, arguments.gds_path, arguments.lef, arguments.cells)


if __name__ == "__main__":
    sys.exit(main())
