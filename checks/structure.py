#!/usr/bin/env python3
"""Structure check of a built GDS: capacitor arrays and transistor rows bounded by dummies, guard rings closed and contacted.

Usage: python3 checks/structure.py --kit sky130 --gds FILE --cell TOP --arrays N --fet-rows N --rings N|p:N,n:N
"""
import argparse
import os
import subprocess
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("structure: FAIL: python module klayout.db not found (pip install klayout)")

CAP_KINDS = {"_capunit": "unit", "_capdummy": "dummy"}  # unit cell name suffix -> kind
FET_KINDS = {"_fetunit": "active", "_fetdummy": "dummy"}
GRID_TOLERANCE = 0.01  # um; unit centres this close share a row or column
FET_ROW_MIN = 3  # units: a dummy at each end and at least one finger between
FET_GAP_LIMIT = 1.5  # largest neighbour spacing over the smallest; a missing finger makes 2
LAYER_KEYS = ("ring_diff", "contact", "conductor", "nwell", "cap")
KITFACTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kitfacts.tcl")


class CheckError(Exception):
    """An input the check cannot run on; the check then fails."""


# ---- inputs -------------------------------------------------------------------------------------

def kit_fact(kit, *keys):
    """Value of one kit fact, read through kitfacts.tcl so kits/ stays the single source."""
    try:
        run = subprocess.run(["tclsh", KITFACTS, kit, *keys], capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("tclsh not found; it is needed to read the kit")
    if run.returncode != 0:
        raise CheckError(run.stderr.strip() or f"kitfacts.tcl failed for kit '{kit}' key {keys}")
    return run.stdout.strip()


def kit_layer(kit, key):
    """GDS (layer, datatype) of one kit gds key."""
    value = kit_fact(kit, "gds", key).split()
    if len(value) != 2 or not all(v.isdigit() for v in value):
        raise CheckError(f"kit '{kit}' gds {key} is not 'layer datatype': {' '.join(value)}")
    return int(value[0]), int(value[1])


def kit_gap(kit):
    """Longest contact-free run allowed along a ring side, in um."""
    text = kit_fact(kit, "ring_contact_gap")
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"kit '{kit}' ring_contact_gap is not a number: {text}")


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"GDS file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS file not readable: {path}: {error}")
    return layout


def find_top(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"cell '{name}' not in the GDS")
    return cell


def flat_region(layout, top, layer):
    """All shapes of one GDS layer under the top cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def parse_rings(text):
    """'2' -> {None: 2}; 'p:1,n:1' -> {'p': 1, 'n': 1}; None is a ring of either type."""
    expected = {}
    for part in text.split(","):
        kind, _, count = part.rpartition(":")
        if kind not in ("", "p", "n") or not count.isdigit():
            raise argparse.ArgumentTypeError(f"bad ring count '{part}' (use N, p:N or n:N)")
        key = kind or None
        expected[key] = expected.get(key, 0) + int(count)
    return expected


# ---- unit cells ---------------------------------------------------------------------------------

def unit_kind(cell_name, kinds):
    """Kind of a unit cell from its name's suffix in kinds, or None if the cell is no such unit."""
    return next((kind for suffix, kind in kinds.items() if cell_name.endswith(suffix)), None)


def unit_parents(layout, top, kinds):
    """Cells under (and including) the top cell that place units of these kinds directly, by name."""
    # A unit is never a parent: a dummy may be drawn as the active unit placed inside it.
    cells = [c for c in [top] + [layout.cell(i) for i in top.called_cells()] if not unit_kind(c.name, kinds)]
    parents = [c for c in cells if any(unit_kind(i.cell.name, kinds) for i in c.each_inst())]
    return sorted(parents, key=lambda c: c.name)


def unit_placements(layout, parent, kinds, unit_box):
    """(x, y, kind) in um of every unit placed in the parent cell, instance arrays expanded.

    unit_box(cell) is the box, in the unit's own coordinates, whose centre places the unit.
    """
    placements = []
    for inst in parent.each_inst():
        kind = unit_kind(inst.cell.name, kinds)
        if kind is None:
            continue
        box = unit_box(inst.cell)
        for trans in inst.cell_inst.each_cplx_trans():
            centre = (trans * box).to_dtype(layout.dbu).center()
            placements.append((centre.x, centre.y, kind))
    return placements


def group_positions(values):
    """Sorted representative values of clusters closer than GRID_TOLERANCE."""
    groups = []
    for value in sorted(values):
        if not groups or value - groups[-1] > GRID_TOLERANCE:
            groups.append(value)
    return groups


def grid_index(groups, value):
    return min(range(len(groups)), key=lambda i: abs(groups[i] - value))


# ---- capacitor arrays ---------------------------------------------------------------------------

def unit_plate(cell, cap_index):
    """Box of a unit's cap-layer plate in the unit's own coordinates; its centre places the unit."""
    box = cell.bbox(cap_index) if cap_index is not None else db.Box()
    if box.empty():
        raise CheckError(f"unit cell '{cell.name}' has no shapes on the cap layer")
    return box


def check_array(layout, array, cap_index):
    """One report line and the problems of one capacitor array."""
    placements = unit_placements(layout, array, CAP_KINDS, lambda cell: unit_plate(cell, cap_index))
    cols = group_positions([x for x, _, _ in placements])
    rows = group_positions([y for _, y, _ in placements])
    grid = {}
    for x, y, kind in placements:
        grid.setdefault((grid_index(rows, y), grid_index(cols, x)), []).append(kind)
    n_rows, n_cols = len(rows), len(cols)
    ring = [(r, c) for r in range(n_rows) for c in range(n_cols) if r in (0, n_rows - 1) or c in (0, n_cols - 1)]
    ring_dummies = sum(grid.get(p) == ["dummy"] for p in ring)
    dummies = sum(kind == "dummy" for _, _, kind in placements)
    problems = []
    holes = n_rows * n_cols - len(grid)
    stacked = sum(len(kinds) > 1 for kinds in grid.values())
    if holes:
        problems.append(f"array {array.name}: {holes} empty grid position(s)")
    if stacked:
        problems.append(f"array {array.name}: {stacked} position(s) hold more than one unit")
    if n_rows < 3 or n_cols < 3:
        problems.append(f"array {array.name}: {n_rows}x{n_cols} grid is smaller than 3x3")
    if ring_dummies != 2 * n_rows + 2 * n_cols - 4:
        problems.append(f"array {array.name}: {ring_dummies} of {len(ring)} outer positions hold a dummy")
    line = (f"array {array.name}: rows {n_rows} cols {n_cols} units {len(placements)} "
            f"dummies {dummies} ring dummies {ring_dummies}/{len(ring)}")
    return line, problems


def check_arrays(layout, top, cap_index, expected):
    """Report lines and problems of every capacitor array, and of their count."""
    lines, problems = [], []
    arrays = unit_parents(layout, top, CAP_KINDS)
    for array in arrays:
        line, found = check_array(layout, array, cap_index)
        lines.append(line)
        problems += found
    if len(arrays) != expected:
        problems.append(f"found {len(arrays)} capacitor array(s), expected {expected}")
    return lines, problems


# ---- transistor rows ----------------------------------------------------------------------------

def unit_outline(cell):
    """Bounding box of a transistor unit cell over all layers; its centre places the unit."""
    box = cell.bbox()
    if box.empty():
        raise CheckError(f"transistor unit cell '{cell.name}' has no shapes")
    return box


def fet_rows(placements):
    """{row y: [(x, kind), ...] sorted by x}; units whose centres share a y within GRID_TOLERANCE form a row."""
    ys = group_positions([y for _, y, _ in placements])
    rows = {y: [] for y in ys}
    for x, y, kind in placements:
        rows[ys[grid_index(ys, y)]].append((x, kind))
    return {y: sorted(units) for y, units in rows.items()}


def neighbour_spacings(xs):
    return [right - left for left, right in zip(xs, xs[1:])]


def pitch_problems(name, spacings, dbu):
    """Problems of a row's spacings: two units at one x, or a gap past FET_GAP_LIMIT times the pitch."""
    if not spacings:
        return []
    pitch, gap = min(spacings), max(spacings)
    if pitch <= GRID_TOLERANCE:
        return [f"{name}: two units at one x position"]
    # Half a grid step absorbs float rounding of the centres and is far below any real gap.
    if gap - FET_GAP_LIMIT * pitch > dbu / 2:
        return [f"{name}: gap {gap:g} um exceeds {FET_GAP_LIMIT:g}x the pitch {pitch:g} um"]
    return []


def check_fet_row(name, units, dbu):
    """One report line and the problems of one transistor row, units sorted by x."""
    kinds = [kind for _, kind in units]
    spacings = neighbour_spacings([x for x, _ in units])
    ends = kinds[0] == kinds[-1] == "dummy"
    problems = pitch_problems(name, spacings, dbu)
    if len(units) < FET_ROW_MIN:
        problems.append(f"{name}: {len(units)} unit(s), fewer than {FET_ROW_MIN}")
    if not ends:
        problems.append(f"{name}: ends are {kinds[0]} and {kinds[-1]}, not both dummies")
    pitch = f"{min(spacings):g} um, largest gap {max(spacings):g} um" if spacings else "none"
    line = f"{name}: units {len(units)}, dummies at ends: {'yes' if ends else 'no'}, pitch {pitch}"
    return line, problems


def check_fet_cell(layout, cell):
    """Report lines and problems of every transistor row in one row cell."""
    rows = fet_rows(unit_placements(layout, cell, FET_KINDS, unit_outline))
    if not rows:
        return [], [f"transistor row cell {cell.name}: no units placed, so no rows"]
    lines, problems = [], []
    for y, units in rows.items():
        line, found = check_fet_row(f"fet row {cell.name} y={y:g}", units, layout.dbu)
        lines.append(line)
        problems += found
    return lines, problems


def check_fet_rows(layout, top, expected):
    """Report lines and problems of every transistor row cell, and of their count."""
    lines, problems = [], []
    cells = unit_parents(layout, top, FET_KINDS)
    for cell in cells:
        found_lines, found = check_fet_cell(layout, cell)
        lines += found_lines
        problems += found
    if len(cells) != expected:
        problems.append(f"found {len(cells)} transistor row cell(s), expected {expected}")
    return lines, problems


# ---- guard rings --------------------------------------------------------------------------------

def ring_polygons(ring_diff):
    """Merged ring_diff polygons that enclose something: the guard rings."""
    return [p for p in ring_diff.each() if p.holes() > 0]


def rect_annulus(ring):
    """(outer box, hole box) if the ring is a rectangle with one rectangular hole, else None."""
    if ring.holes() != 1:
        return None
    hull = db.SimplePolygon(list(ring.each_point_hull()))
    hole = db.SimplePolygon(list(ring.each_point_hole(0)))
    if not (hull.is_box() and hole.is_box()):
        return None
    return hull.bbox(), hole.bbox()


def conductor_closed(ring, conductor, hole):
    """True if the conductor on the ring forms a loop around the ring's hole."""
    loops = (conductor & db.Region(ring)).merged().hulls()
    return (db.Region(hole) - loops).is_empty()


def side_strips(outer, hole):
    """The four sides of a rectangular ring as (strip box, axis) with axis 'x' or 'y'."""
    return [
        (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
        (db.Box(outer.left, hole.top, outer.right, outer.top), "x"),
        (db.Box(outer.left, outer.bottom, hole.left, outer.top), "y"),
        (db.Box(hole.right, outer.bottom, outer.right, outer.top), "y"),
    ]


def largest_gap(intervals, start, end):
    """Longest stretch of [start, end] that no interval covers."""
    gap, reached = 0, start
    for low, high in sorted(intervals):
        gap = max(gap, low - reached)
        reached = max(reached, high)
    return max(gap, end - reached)


def largest_contact_gap(ring, contacts, outer, hole):
    """Longest contact-free run along any side of the ring, corner to corner, in database units."""
    on_ring = contacts & db.Region(ring)
    gaps = []
    for strip, axis in side_strips(outer, hole):
        boxes = [p.bbox() for p in (on_ring & db.Region(strip)).each()]
        if axis == "x":
            gaps.append(largest_gap([(b.left, b.right) for b in boxes], outer.left, outer.right))
        else:
            gaps.append(largest_gap([(b.bottom, b.top) for b in boxes], outer.bottom, outer.top))
    return max(gaps)


def ring_type(ring, nwell):
    return "n" if (db.Region(ring) - nwell).is_empty() else "p"


def check_ring(layout, ring, regions, gap_limit):
    """Report line, problems and type of one guard ring."""
    dbu = layout.dbu
    box = ring.bbox().to_dtype(dbu)
    kind = ring_type(ring, regions["nwell"])
    name = f"ring {kind} ({box.left:g},{box.bottom:g};{box.right:g},{box.top:g})"
    shape = rect_annulus(ring)
    if shape is None:
        return f"{name}: not a rectangular annulus", [f"{name} is not a rectangular annulus"], kind
    outer, hole = shape
    problems = []
    if not conductor_closed(ring, regions["conductor"], hole):
        problems.append(f"{name}: conductor does not close around the ring")
    gap = largest_contact_gap(ring, regions["contact"], outer, hole)
    if gap > round(gap_limit / dbu):
        problems.append(f"{name}: contact gap {gap * dbu:g} um exceeds {gap_limit:g} um")
    return f"{name}: largest contact gap {gap * dbu:g} um", problems, kind


def ring_count_problems(found, expected):
    problems = []
    if len(found) != sum(expected.values()):
        problems.append(f"found {len(found)} closed guard ring(s), expected {sum(expected.values())}")
    for kind in ("p", "n"):
        if kind in expected and found.count(kind) != expected[kind]:
            problems.append(f"found {found.count(kind)} {kind} ring(s), expected {expected[kind]}")
    return problems


def check_rings(layout, regions, gap_limit, expected):
    """Report lines and problems of every guard ring, and of their count by type."""
    lines, problems, kinds = [], [], []
    for ring in ring_polygons(regions["ring_diff"]):
        line, found, kind = check_ring(layout, ring, regions, gap_limit)
        lines.append(line)
        problems += found
        kinds.append(kind)
    return lines, problems + ring_count_problems(kinds, expected)


# ---- main ---------------------------------------------------------------------------------------

def required_empty_layers(regions, layers, arrays, rings):
    """Problems for layers that must hold shapes given what is expected."""
    needed = (["cap"] if arrays else []) + (["ring_diff", "contact", "conductor"] if sum(rings.values()) else [])
    if rings.get("n"):
        needed.append("nwell")
    return [f"layer {k} ({layers[k][0]}/{layers[k][1]}) has no shapes" for k in needed if regions[k].is_empty()]


def check_structure(args):
    """Report lines and problems for the whole top cell."""
    layers = {key: kit_layer(args.kit, key) for key in LAYER_KEYS}
    gap_limit = kit_gap(args.kit)
    layout = read_layout(args.gds)
    top = find_top(layout, args.cell)
    regions = {key: flat_region(layout, top, layer) for key, layer in layers.items()}
    lines, problems = [], required_empty_layers(regions, layers, args.arrays, args.rings)
    for found_lines, found in (check_arrays(layout, top, layout.find_layer(*layers["cap"]), args.arrays),
                               check_fet_rows(layout, top, args.fet_rows),
                               check_rings(layout, regions, gap_limit, args.rings)):
        lines += found_lines
        problems += found
    return lines, problems


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True, help="kit name, read from kits/KIT.tcl")
    parser.add_argument("--gds", required=True, help="built GDS file")
    parser.add_argument("--cell", required=True, help="top cell to check")
    parser.add_argument("--arrays", required=True, type=int, help="expected number of capacitor arrays")
    parser.add_argument("--fet-rows", required=True, type=int, help="expected number of transistor row cells")
    parser.add_argument("--rings", required=True, type=parse_rings, help="expected guard rings: N or p:N,n:N")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        lines, problems = check_structure(args)
    except CheckError as error:
        lines, problems = [], [str(error)]
    for line in lines:
        print(line)
    print("structure: PASS" if not problems else "structure: FAIL: " + "; ".join(problems))
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
