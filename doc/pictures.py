"""Writes doc/img/<cell>-<kit>.png, a small view of each test cell's built GDS (make pictures).

Usage: python3 doc/pictures.py OUT_DIR GDS...   (the GDS path must end in <kit>/gds/<cell>.gds)
"""
import pathlib
import sys

import klayout.lay as lay

SIZE = 480  # pixels a side: a small view that still shows the dummy ring and the guard ring


def picture(gds, out_dir):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        sys.exit(f"pictures: no GDS {gds}")
    kit = gds.parent.parent.name
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    target = pathlib.Path(out_dir) / f"{gds.stem}-{kit}.png"
    view.save_image(str(target), SIZE, SIZE)
    print(f"pictures: {target}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    for path in sys.argv[2:]:
        picture(path, sys.argv[1])
