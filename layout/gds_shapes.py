"""Prints the NWell, pSD, Activ and Metal1 shapes of cells in a GDS, in microns."""
import sys

import klayout.db as db

LAYERS = {"NWell": (31, 0), "pSD": (14, 0), "Activ": (1, 0), "Metal1": (8, 0)}


def main(path, names):
    layout = db.Layout()
    layout.read(path)
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"gds_shapes: no cell {name} in {path}")
        for label, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            for polygon in region.each():
                box = polygon.bbox()
                kind = "box" if polygon.is_box() else f"polygon of {polygon.num_points()} points in"
                print(f"{name} {label} {kind} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f}"
                      f" {box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: gds_shapes.py FILE.gds CELL ...")
    main(sys.argv[1], sys.argv[2:])
