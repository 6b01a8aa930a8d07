"""Built test cells for the structure check.

Fresh builds with Magic into a temporary folder, edits with klayout.db, runs of checks/structure.py."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "structure.py"
sys.path.insert(0, str(ROOT / "checks"))
import structure  # noqa: E402

KITS = ("sky130", "sg13g2")
CELLS = tuple(sorted(p.stem for p in (ROOT / "layout" / "cells").glob("*.tcl")))


# ---- building -----------------------------------------------------------------------------------

def magicrc(kit):
    """The kit's Magic start-up file under $PDK_ROOT; a missing tool or kit is an error, never a skip."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set: the built-cell cases need the kits")
    if shutil.which("magic") is None:
        raise RuntimeError("magic not found: the built-cell cases need it")
    path = Path(pdk_root) / structure.kit_fact(kit, "magicrc")
    if not path.is_file():
        raise RuntimeError(f"no Magic start-up file {path} for kit {kit}")
    return path


def build(kit, cell, folder):
    """Build one test cell with Magic into folder, as the Makefile does; returns the GDS path."""
    gds = Path(folder) / f"{cell}.gds"
    env = dict(os.environ, LSL_KIT=kit, LSL_CELL=cell, LSL_GDS=str(gds))
    print(f"building {cell} ({kit}) with Magic", flush=True)
    # Run in the folder: Magic's scratch files (build/tmp/mag) then stay out of the repository's build/
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(ROOT / "layout" / "build.tcl")],
                         cwd=Path(folder), env=env, capture_output=True, text=True)
    if run.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"Magic build of {cell} ({kit}) failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return gds


# ---- running the check --------------------------------------------------------------------------

def structure_options(cell):
    """The options a cell script declares on its '# structure:' line."""
    text = (ROOT / "layout" / "cells" / f"{cell}.tcl").read_text()
    return re.search(r"^# structure: (.+)$", text, re.MULTILINE).group(1).split()


def check(kit, gds, cell, options=None):
    """(exit code, stdout) of the check on one GDS, with the cell's declared options unless given."""
    args = [sys.executable, str(SCRIPT), "--kit", kit, "--gds", str(gds), "--cell", cell]
    args += structure_options(cell) if options is None else options
    run = subprocess.run(args, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def verdict(output):
    return output.strip().splitlines()[-1] if output.strip() else ""


# ---- reading and writing layouts ----------------------------------------------------------------

def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def save(layout, path):
    layout.write(str(path))
    return path


def layer(layout, kit, name):
    """Layout index of a kit layer by the check's name for it (diff, poly, m2, mcon, ...)."""
    return layout.layer(*structure.read_kit(kit).layers[name])


def flat_region(layout, cell, index):
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, kit, cell):
    """Boxes of every gate (poly over diffusion) under the cell, in database units."""
    poly = flat_region(layout, cell, layer(layout, kit, "poly"))
    diff = flat_region(layout, cell, layer(layout, kit, "diff"))
    return [p.bbox() for p in (poly & diff).each()]


def rows_of_gates(boxes):
    """Gates grouped by vertical extent, lowest row first, each row sorted by x."""
    rows = {}
    for box in boxes:
        rows.setdefault((box.bottom, box.top), []).append(box)
    return [sorted(rows[key], key=lambda b: b.left) for key in sorted(rows)]


def rings(layout, kit, cell):
    """(outer box, hole box) of every tap ring under the cell, lowest first."""
    tap = flat_region(layout, cell, layer(layout, kit, "tap"))
    found = []
    for polygon in tap.each():
        if polygon.holes() == 1:
            hole = db.SimplePolygon(list(polygon.each_point_hole(0))).bbox()
            found.append((polygon.bbox(), hole))
    return sorted(found, key=lambda r: r[0].bottom)


def side_strip(outer, hole, side):
    return {"bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            "top": db.Box(outer.left, hole.top, outer.right, outer.top),
            "left": db.Box(outer.left, outer.bottom, hole.left, outer.top),
            "right": db.Box(hole.right, outer.bottom, outer.right, outer.top)}[side]


# ---- editing ------------------------------------------------------------------------------------

def placements(layout, top, cell_index):
    """How many times a cell appears in the flat view of the top cell."""
    it = db.RecursiveInstanceIterator(layout, top)
    it.targets = [cell_index]
    count = 0
    while not it.at_end():
        count += 1
        it.next()
    return count


def holder(layout, top, index, box):
    """(cell, transformation to the top, its own shapes) for shapes of one layer overlapping box (top
    coordinates), or None if there are none. Walks down the instances that hold such a shape; the first
    whose cell is placed more than once is flattened into its parent, so that an edit touches that one
    placement only."""
    if top.begin_shapes_rec_overlapping(index, box).at_end():
        return None
    cell, trans = top, db.ICplxTrans()
    while True:
        local = trans.inverted() * box
        own = list(cell.shapes(index).each_overlapping(local))
        if own:
            return cell, trans, own
        for inst in list(cell.each_inst()):
            if inst.is_regular_array():
                inst.explode()
        for inst in cell.each_inst():
            inner = inst.cplx_trans.inverted() * local
            if not layout.cell(inst.cell_index).begin_shapes_rec_overlapping(index, inner).at_end():
                break
        else:
            raise RuntimeError(f"no instance of {cell.name} holds the shapes at {box}")
        if placements(layout, top, inst.cell_index) > 1:
            inst.flatten()
            continue
        trans = trans * inst.cplx_trans
        cell = layout.cell(inst.cell_index)


def delete_over(layout, top, index, box):
    """Delete every shape on one layer that overlaps box (top coordinates). Returns how many went."""
    deleted = 0
    while True:
        found = holder(layout, top, index, box)
        if found is None:
            return deleted
        cell, _, own = found
        for shape in own:
            cell.shapes(index).erase(shape)
        deleted += len(own)


def shapes_inside(top, index, box):
    """Boxes (top coordinates) of the shapes on one layer that lie wholly inside box."""
    it = top.begin_shapes_rec_touching(index, box)
    found = []
    while not it.at_end():
        shape_box = it.trans() * it.shape().bbox()
        if box.contains(shape_box.p1) and box.contains(shape_box.p2):
            found.append(shape_box)
        it.next()
    return found


def delete_inside(layout, top, index, box):
    """Delete every shape on one layer that lies wholly inside box (top coordinates). Returns how many went."""
    return sum(delete_over(layout, top, index, b.enlarged(-1, -1)) for b in shapes_inside(top, index, box))


def move_inside(layout, top, index, box, dy):
    """Move every shape on one layer that lies wholly inside box (top coordinates) up by dy database
    units. Returns how many moved."""
    moved = 0
    for shape_box in shapes_inside(top, index, box):
        cell, trans, own = holder(layout, top, index, shape_box.enlarged(-1, -1))
        step = trans.inverted() * db.Vector(0, dy)
        for shape in own:
            shape.transform(db.Trans(step))
        moved += len(own)
    return moved


def flatten_all(layout, top):
    top.flatten(-1, True)
    return layout


def rename_cells(layout, pattern, new):
    """Rename every cell whose name matches pattern (a regular expression) to new (with a number)."""
    renamed = 0
    for cell in list(layout.each_cell()):
        if re.search(pattern, cell.name):
            cell.name = f"{new}{renamed}"
            renamed += 1
    return renamed


def horizontal_tracks(layout, kit, cell, metal, inside):
    """Merged shapes of one metal inside a box that run along x over at least half its width, lowest first."""
    region = flat_region(layout, cell, layer(layout, kit, metal)) & db.Region(inside)
    tracks = [p.bbox() for p in region.merged().each() if p.bbox().width() >= inside.width() / 2]
    return sorted(tracks, key=lambda b: b.bottom)
