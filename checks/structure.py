#!/usr/bin/env python3
"""Structure check of a built GDS, by geometry and connectivity.

Capacitor arrays in a complete ring of dummies, transistor rows ending in dummy fingers, shield tracks at the
edges of every routing channel, guard rings closed and contacted from the tap up to the first metal.

Usage: python3 checks/structure.py --kit sky130 --gds FILE --cell TOP --arrays N --fet-rows N --lone-fets N
                                   --rings N|p:N,n:N
"""
import argparse
import os
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field

try:
    import klayout.db as db
except ImportError:
    sys.exit("structure: FAIL: python module klayout.db not found (pip install klayout)")

KITFACTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kitfacts.tcl")
GDS_KEYS = ("diff", "tap", "poly", "nwell", "conductors", "labels", "cuts", "mim", "connect", "ring_levels")
ROW_MIN = 3  # fingers: a dummy at each end and at least one between
PROBE_STEP = 0.01  # um outside a gate's edge, where its source or drain is probed
SIDES = ("bottom", "top", "left", "right")
BAND_REACH = 2 ** 30  # database units: past any layout, the x extent of a channel taken whole


class CheckError(Exception):
    """An input the check cannot run on; the check then fails."""


# ---- kit facts ----------------------------------------------------------------------------------

def kit_fact(kit, *keys):
    """Value of one kit fact, read through kitfacts.tcl so kits/ stays the single source."""
    try:
        run = subprocess.run(["tclsh", KITFACTS, kit, *keys], capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("tclsh not found; it is needed to read the kit")
    if run.returncode != 0:
        raise CheckError(run.stderr.strip() or f"kitfacts.tcl failed for kit '{kit}' key {keys}")
    return run.stdout.strip()


def tcl_list(text):
    """Elements of a Tcl list of bare words and braced groups (all that kit files use)."""
    items, depth, word = [], 0, ""
    for char in text:
        if char == "{":
            if depth:
                word += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise CheckError(f"unbalanced braces in kit value: {text}")
            if depth:
                word += char
            else:
                items.append(word)
                word = ""
        elif char.isspace() and not depth:
            if word:
                items.append(word)
            word = ""
        else:
            word += char
    if depth:
        raise CheckError(f"unbalanced braces in kit value: {text}")
    return items + ([word] if word else [])


def kit_number(kit, key):
    text = kit_fact(kit, key)
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"kit '{kit}' {key} is not a number: {text}")


@dataclass
class Kit:
    """GDS layers, how they connect, and the limits the check needs from one kit."""
    name: str
    layers: dict  # name -> (layer, datatype): diff, tap, poly, nwell, mim, every conductor and cut
    conductors: list  # conductor names, lowest first
    cuts: list
    labels: dict  # conductor name -> (layer, datatype) of its text
    connect: list  # (below, cut, above)
    mim_bottom: str
    ring_cuts: list
    ring_conductors: list
    gap_limit: float  # um
    grid: float  # um


def layer_pair(kit, key, words):
    if len(words) != 2 or not all(w.isdigit() for w in words):
        raise CheckError(f"kit '{kit}' gds {key} is not 'layer datatype': {' '.join(words)}")
    return int(words[0]), int(words[1])


def name_pairs(kit, key, words):
    """{name: (layer, datatype)} from a flat 'name {l d} name {l d}' list."""
    if len(words) % 2:
        raise CheckError(f"kit '{kit}' gds {key} is not a list of names and layers")
    return {name: layer_pair(kit, f"{key} {name}", value.split()) for name, value in zip(words[::2], words[1::2])}


def read_kit(kit):
    """The kit's gds facts, checked for the names they refer to."""
    entries = {}
    for line in kit_fact(kit, "gds").splitlines():
        words = tcl_list(line)
        if words:
            entries[words[0]] = words[1:]
    for key in GDS_KEYS:
        if key not in entries:
            raise CheckError(f"kitfacts: kit '{kit}' has no key 'gds {key}'")
    layers = {key: layer_pair(kit, key, entries[key]) for key in ("diff", "tap", "poly", "nwell")}
    conductors = name_pairs(kit, "conductors", entries["conductors"])
    cuts = name_pairs(kit, "cuts", entries["cuts"])
    labels = name_pairs(kit, "labels", entries["labels"])
    mim = dict(zip(entries["mim"][::2], entries["mim"][1::2]))
    if set(mim) != {"top", "bottom"} or mim["bottom"] not in conductors:
        raise CheckError(f"kit '{kit}' gds mim is not 'top {{layer datatype}} bottom CONDUCTOR'")
    layers["mim"] = layer_pair(kit, "mim top", mim["top"].split())
    layers.update(conductors)
    layers.update(cuts)
    connect = [tuple(tcl_list(item)) for item in entries["connect"]]
    lower = set(conductors) | {"active", "poly", "mim"}
    for link in connect:
        if len(link) != 3 or link[0] not in lower or link[1] not in cuts or link[2] not in conductors:
            raise CheckError(f"kit '{kit}' gds connect entry '{' '.join(link)}' is not 'below cut above' of known layers")
    for name in labels:
        if name not in conductors:
            raise CheckError(f"kit '{kit}' gds labels names '{name}', which is no conductor")
    levels = entries["ring_levels"]
    ring_cuts, ring_conductors = levels[::2], levels[1::2]
    below = ["active"] + ring_conductors[:-1]
    if not levels or len(levels) % 2 or any(link not in connect for link in zip(below, ring_cuts, ring_conductors)):
        raise CheckError(f"kit '{kit}' gds ring_levels '{' '.join(levels)}' is not a chain 'cut conductor ...' "
                         "from the tap up in gds connect")
    return Kit(kit, layers, list(conductors), list(cuts), labels, connect, mim["bottom"], ring_cuts, ring_conductors,
               kit_number(kit, "ring_contact_gap"), kit_number(kit, "grid"))


# ---- layout and connectivity --------------------------------------------------------------------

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


def layer_index(layout, pair):
    """Index of a GDS layer; an absent one is added empty, so that it reads as no shapes."""
    index = layout.find_layer(*pair)
    return layout.layer(*pair) if index is None else index


@dataclass
class Net:
    """One extracted net: its cluster id and a name from the labels on it."""
    id: int
    name: str

    def __str__(self):
        return self.name


class Layers:
    """Flat regions of every kit layer under the top cell, and the nets that join them.

    KLayout's LayoutToNetlist does the connectivity, flat, so that a net is one net wherever it is probed;
    only the cut on the MIM top plate is split here, by the plate's region, because the same cut elsewhere
    joins the two metals around it.
    """

    def __init__(self, layout, top, kit):
        self.kit = kit
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.region = {}
        for name, pair in kit.layers.items():
            self.region[name] = db.Region(top.begin_shapes_rec(layer_index(layout, pair)))
            self.l2n.register(self.region[name], name)
        self.region["active"] = (self.region["diff"] + self.region["tap"]) - self.region["poly"]
        self.l2n.register(self.region["active"], "active")
        self.merged = {}
        self.connect_layers(layout, top)
        self.l2n.extract_netlist()
        self.names = self.label_nets(layout, top)

    def connect_layers(self, layout, top):
        """Hand the kit's connections to the extractor, the plate's cut split in two."""
        plate_cuts = {cut for below, cut, _ in self.kit.connect if below == "mim"}
        joined = {}
        for below, cut, above in self.kit.connect:
            name = cut if cut not in plate_cuts else f"{cut}@{'mim' if below == 'mim' else 'metal'}"
            if name not in joined:
                region = self.region[cut]
                if cut in plate_cuts:
                    region = region & self.region["mim"] if below == "mim" else region - self.region["mim"]
                    self.l2n.register(region, name)
                joined[name] = region
            for layer in (self.region[below], joined[name], self.region[above]):
                self.l2n.connect(layer)
            self.l2n.connect(self.region[below], joined[name])
            self.l2n.connect(joined[name], self.region[above])

    def label_nets(self, layout, top):
        """{net id: name}: each net takes the labels nearest the top of the hierarchy that sit on it, so that a
        generator's own terminal labels (G, S, C1) give way to the cell's port names."""
        found = {}
        for metal, pair in self.kit.labels.items():
            it = top.begin_shapes_rec(layer_index(layout, pair))
            while not it.at_end():
                if it.shape().is_text():
                    text = it.shape().text
                    at = (it.trans() * text.position()).to_dtype(self.dbu)
                    net = self.l2n.probe_net(self.region[metal], at)
                    if net is not None:
                        found.setdefault(net.cluster_id, []).append((len(it.path()), text.string))
                it.next()
        names = {}
        for net, labels in found.items():
            depth = min(d for d, _ in labels)
            names[net] = ",".join(sorted({n for d, n in labels if d == depth}))
        return names

    def flat(self, name):
        """Merged region of one layer."""
        if name not in self.merged:
            self.merged[name] = self.region[name].merged()
        return self.merged[name]

    def net_at(self, name, x, y):
        """The net of layer name at (x, y) um, or None where the layer has no shape."""
        net = self.l2n.probe_net(self.region[name], db.DPoint(x, y))
        if net is None:
            return None
        return Net(net.cluster_id, self.names.get(net.cluster_id, f"(unnamed {net.expanded_name()})"))


def same_net(a, b):
    return a is not None and b is not None and a.id == b.id


def inner_point(polygon):
    """A point inside a polygon: the centre of its largest trapezoid."""
    return max(polygon.decompose_trapezoids(), key=lambda p: p.area()).bbox().center()


def box_text(box, dbu):
    b = box.to_dtype(dbu)
    return f"({b.left:g},{b.bottom:g};{b.right:g},{b.top:g})"


def required_layer_problems(layers, options):
    """The layers that what is expected cannot do without, when they hold no shapes."""
    kit = layers.kit
    needed = []
    if options.rings_total:
        needed += ["tap"] + kit.ring_cuts + kit.ring_conductors
    if options.fet_rows or options.lone_fets:
        needed += ["diff", "poly"]
    if options.arrays:
        needed += ["mim", kit.mim_bottom]
    problems = []
    for name in dict.fromkeys(needed):
        if layers.region[name].is_empty():
            pair = kit.layers[name]
            problems.append(f"layer {name} ({pair[0]}/{pair[1]}) has no shapes")
    return problems


# ---- guard rings --------------------------------------------------------------------------------

@dataclass
class Ring:
    name: str
    kind: str  # p or n
    polygon: object
    hole: object  # box
    net: object


def rect_annulus(ring):
    """(outer box, hole box) if the ring is a rectangle with one rectangular hole, else None."""
    if ring.holes() != 1:
        return None
    hull = db.SimplePolygon(list(ring.each_point_hull()))
    hole = db.SimplePolygon(list(ring.each_point_hole(0)))
    if not (hull.is_box() and hole.is_box()):
        return None
    return hull.bbox(), hole.bbox()


def side_strips(outer, hole):
    """The four sides of a rectangular ring as (name, strip box, axis along the side)."""
    return [
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
        ("top", db.Box(outer.left, hole.top, outer.right, outer.top), "x"),
        ("left", db.Box(outer.left, outer.bottom, hole.left, outer.top), "y"),
        ("right", db.Box(hole.right, outer.bottom, outer.right, outer.top), "y"),
    ]


def largest_gap(intervals, start, end):
    """Longest stretch of [start, end] that no interval covers."""
    gap, reached = 0, start
    for low, high in sorted(intervals):
        gap = max(gap, low - reached)
        reached = max(reached, high)
    return max(gap, end - reached)


def side_gaps(ring, cuts, outer, hole):
    """{side: longest cut-free run along it, corner to corner, in database units}."""
    on_ring = cuts & db.Region(ring)
    gaps = {}
    for side, strip, axis in side_strips(outer, hole):
        boxes = [p.bbox() for p in (on_ring & db.Region(strip)).each()]
        if axis == "x":
            gaps[side] = largest_gap([(b.left, b.right) for b in boxes], outer.left, outer.right)
        else:
            gaps[side] = largest_gap([(b.bottom, b.top) for b in boxes], outer.bottom, outer.top)
    return gaps


def worst_side(gaps):
    """The side with the longest gap; the first in SIDES order on a tie."""
    return max(SIDES, key=lambda side: (gaps[side], -SIDES.index(side)))


def closed_around(ring, conductor, hole):
    """True if the conductor on the ring forms a loop around the ring's hole."""
    loops = (conductor & db.Region(ring)).merged().hulls()
    return (db.Region(hole) - loops).is_empty()


def check_ring(layers, polygon):
    """The ring, its report line and its problems."""
    dbu, kit = layers.dbu, layers.kit
    kind = "n" if (db.Region(polygon) - layers.flat("nwell")).is_empty() else "p"
    name = f"ring {kind} {box_text(polygon.bbox(), dbu)}"
    hole = db.SimplePolygon(list(polygon.each_point_hole(0))).bbox()
    at = inner_point(polygon).to_dtype(dbu)
    ring = Ring(name, kind, polygon, hole, layers.net_at("active", at.x, at.y))
    shape = rect_annulus(polygon)
    if shape is None:
        return ring, f"{name}: not a rectangular annulus", [f"{name} is not a rectangular annulus"]
    outer, hole = shape
    problems, parts = [], []
    for cut in kit.ring_cuts:
        gaps = side_gaps(polygon, layers.flat(cut), outer, hole)
        side = worst_side(gaps)
        parts.append(f"{cut} gap {gaps[side] * dbu:g} um")
        if gaps[side] > round(kit.gap_limit / dbu):
            problems.append(f"{name}: {cut} gap {gaps[side] * dbu:g} um on the {side} side exceeds {kit.gap_limit:g} um")
    for conductor in kit.ring_conductors:
        if not closed_around(polygon, layers.flat(conductor), hole):
            problems.append(f"{name}: {conductor} does not close around the ring")
    line = f"{name} on {ring.net}: largest {', '.join(parts)} (limit {kit.gap_limit:g} um)"
    return ring, line, problems


def ring_count_problems(rings, expected):
    found = [ring.kind for ring in rings]
    problems = []
    if len(found) != sum(expected.values()):
        problems.append(f"found {len(found)} closed guard ring(s), expected {sum(expected.values())}")
    for kind in ("p", "n"):
        if kind in expected and found.count(kind) != expected[kind]:
            problems.append(f"found {found.count(kind)} {kind} ring(s), expected {expected[kind]}")
    return problems


def check_rings(layers, expected):
    """Every guard ring (a tap polygon with a hole), report lines and problems."""
    rings, lines, problems = [], [], []
    for polygon in layers.flat("tap").each():
        if polygon.holes() == 0:
            continue
        ring, line, found = check_ring(layers, polygon)
        rings.append(ring)
        lines.append(line)
        problems += found
    return rings, lines, problems + ring_count_problems(rings, expected)


def ring_around(rings, box):
    """The innermost ring whose hole holds the box, or None."""
    holding = [ring for ring in rings if ring.hole.contains(box.p1) and ring.hole.contains(box.p2)]
    return min(holding, key=lambda ring: ring.hole.area(), default=None)


# ---- unit rows: what channels run beside ---------------------------------------------------------

@dataclass
class UnitRow:
    """A row of units (transistor fingers or capacitor plates) that routing channels run beside."""
    name: str
    span: object  # box: x extent of the units, y extent of their bodies
    tie: object  # the net shield tracks must be on, or None
    bound: object  # box the channels stay inside: the ring's hole or the cell


# ---- transistor rows ----------------------------------------------------------------------------

@dataclass
class Finger:
    gate: object  # box
    nets: dict  # gate, source, drain -> Net or None
    body: object  # box of its poly and diffusion
    kind: str  # nfet or pfet
    ring: object

    def off_tie(self, tie):
        """Terminals not on the tie net, as 'gate on G' phrases."""
        return [f"{terminal} on {net if net else 'no net'}" for terminal, net in self.nets.items()
                if not same_net(net, tie)]


def fingers(layers, rings):
    """Every gate (poly over device diffusion) with its terminals' nets, lowest first."""
    dbu = layers.dbu
    gates = layers.flat("poly") & layers.flat("diff")
    poly = layers.flat("poly")
    diff = layers.flat("diff")
    nwell = layers.flat("nwell")
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        g = box.to_dtype(dbu)
        cy, cx = g.center().y, g.center().x
        nets = {"gate": layers.net_at("poly", cx, cy),
                "source": layers.net_at("active", g.left - PROBE_STEP, cy),
                "drain": layers.net_at("active", g.right + PROBE_STEP, cy)}
        if nets["source"] is None and nets["drain"] is None:
            # Probe below and above a gate that runs along x
            nets["source"] = layers.net_at("active", cx, g.bottom - PROBE_STEP)
            nets["drain"] = layers.net_at("active", cx, g.top + PROBE_STEP)
        single = db.Region(polygon)
        body = (poly.interacting(single) + diff.interacting(single)).bbox()
        kind = "pfet" if single.inside(nwell).count() else "nfet"
        found.append(Finger(box, nets, body, kind, ring_around(rings, box)))
    return sorted(found, key=lambda f: (f.gate.bottom, f.gate.left))


def group_fingers(found):
    """Rows and lone devices: fingers with one vertical extent inside one ring form a row."""
    groups = {}
    for finger in found:
        key = (id(finger.ring), finger.gate.bottom, finger.gate.top)
        groups.setdefault(key, []).append(finger)
    rows = [sorted(group, key=lambda f: f.gate.center().x) for group in groups.values()]
    return sorted([r for r in rows if len(r) > 1], key=lambda r: (r[0].gate.bottom, r[0].gate.left)), \
        [r[0] for r in rows if len(r) == 1]


def largest_spacing(xs):
    """(spacing, index of its left member) of the widest neighbour spacing; the leftmost on a tie."""
    spacings = [right - left for left, right in zip(xs, xs[1:])]
    index = max(range(len(spacings)), key=lambda i: (spacings[i], -i))
    return spacings[index], index


def check_fet_row(layers, row, cell_box):
    """Report line, problems and UnitRow of one transistor row (fingers sorted by x)."""
    dbu, grid = layers.dbu, layers.kit.grid
    ys = [f.gate.center().y * dbu for f in row]
    name = f"fet row y={sum(ys) / len(ys):g} ({row[0].kind}, {len(row)} fingers)"
    ring = row[0].ring
    tie = ring.net if ring else None
    problems = []
    if ring is None:
        problems.append(f"{name}: no guard ring around it, so no tie net for its dummies")
    if len(row) < ROW_MIN:
        problems.append(f"{name}: {len(row)} fingers, fewer than {ROW_MIN}")
    xs = [f.gate.center().x * dbu for f in row]
    spacings = [right - left for left, right in zip(xs, xs[1:])]
    pitch = min(spacings)
    widest, at = largest_spacing(xs)
    if pitch < grid / 2:
        problems.append(f"{name}: two fingers at x={xs[spacings.index(pitch)]:g}")
    elif widest - pitch > grid + dbu / 2:
        problems.append(f"{name}: fingers at x={xs[at]:g} and x={xs[at + 1]:g} are {widest:g} um apart, "
                        f"off the row's pitch {pitch:g} um")
    dummies = [not f.off_tie(tie) if tie else False for f in row]
    for end, finger, dummy in (("left", row[0], dummies[0]), ("right", row[-1], dummies[-1])):
        if tie and not dummy:
            problems.append(f"{name}: {end} end finger at x={finger.gate.center().x * dbu:g} is not a dummy "
                            f"({', '.join(finger.off_tie(tie))}; the ring is on {tie})")
    line = (f"{name}: pitch {pitch:g} um, widest {widest:g} um, {sum(dummies)} dummies "
            f"(ends: {'yes' if dummies[0] and dummies[-1] else 'no'}), tie net {tie if tie else 'none'}")
    span = db.Box()
    for finger in row:
        span += finger.body
    unit_row = UnitRow(name, span, tie, ring.hole if ring else cell_box)
    return line, problems, unit_row


def check_fets(layers, rings, cell_box, expected_rows, expected_lone):
    """Report lines, problems and unit rows of every transistor row and lone transistor."""
    rows, lone = group_fingers(fingers(layers, rings))
    lines, problems, unit_rows = [], [], []
    for row in rows:
        line, found, unit_row = check_fet_row(layers, row, cell_box)
        lines.append(line)
        problems += found
        unit_rows.append(unit_row)
    for finger in lone:
        g = finger.gate.to_dtype(layers.dbu)
        lines.append(f"lone {finger.kind} at ({g.center().x:g},{g.center().y:g}), gate {g.width():g} x {g.height():g} um")
    if len(rows) != expected_rows:
        problems.append(f"found {len(rows)} transistor row(s), expected {expected_rows}")
    if len(lone) != expected_lone:
        problems.append(f"found {len(lone)} lone transistor(s), expected {expected_lone}")
    return lines, problems, unit_rows


# ---- capacitor arrays ---------------------------------------------------------------------------

@dataclass
class Plate:
    box: object
    top: object  # Net
    bottom: object  # Net

    @property
    def dummy(self):
        return same_net(self.top, self.bottom)


def cluster(values, tolerance):
    """Sorted representative values of clusters closer than tolerance."""
    groups = []
    for value in sorted(values):
        if not groups or value - groups[-1] > tolerance:
            groups.append(value)
    return groups


def nearest(groups, value):
    return min(range(len(groups)), key=lambda i: abs(groups[i] - value))


def middle_spacing(positions):
    """Index of the spacing between the two middle positions of an even number, or None. Two positions have
    no spacing besides it to set the pitch."""
    n = len(positions)
    return n // 2 - 1 if n % 2 == 0 and n >= 4 else None


def spacing_problem(name, axis, positions, dbu, grid, middle=None):
    """Problems if the array's rows or columns do not sit at one pitch, and the middle gap: the spacing at
    index middle, if given, may be wider than the pitch (never narrower); (problems, middle gap or None),
    database units."""
    if len(positions) < 2:
        return [], None
    spacings = [b - a for a, b in zip(positions, positions[1:])]
    others = [i for i in range(len(spacings)) if i != middle]
    pitch = min(spacings[i] for i in others)
    tolerance = grid / dbu + 0.5

    def off_pitch(at):
        return (f"{name}: {axis} at {positions[at] * dbu:g} and {positions[at + 1] * dbu:g} are "
                f"{spacings[at] * dbu:g} um apart, off the pitch {pitch * dbu:g} um")

    # Judge every spacing but the middle one against the pitch, the widest first (the leftmost on a tie)
    problems = []
    at = max(others, key=lambda i: (spacings[i], -i))
    if spacings[at] - pitch > tolerance:
        problems.append(off_pitch(at))

    # Allow the middle one wider only
    gap = None
    if middle is not None:
        if pitch - spacings[middle] > tolerance:
            problems.append(off_pitch(middle))
        elif spacings[middle] - pitch > tolerance:
            gap = spacings[middle]
    return problems, gap


@dataclass
class Array:
    name: str
    ring: object
    plates: list = field(default_factory=list)


def plates_by_array(layers, rings):
    """Capacitor plates (MIM top-plate shapes) grouped by the ring around them: one array a ring."""
    dbu = layers.dbu
    arrays = {}
    for polygon in layers.flat("mim").each():
        box = polygon.bbox()
        c = box.to_dtype(dbu).center()
        plate = Plate(box, layers.net_at("mim", c.x, c.y), layers.net_at(layers.kit.mim_bottom, c.x, c.y))
        ring = ring_around(rings, box)
        arrays.setdefault(id(ring), Array("", ring)).plates.append(plate)
    found = sorted(arrays.values(), key=lambda a: (min(p.box.bottom for p in a.plates), min(p.box.left for p in a.plates)))
    for array in found:
        outline = db.Box()
        for plate in array.plates:
            outline += plate.box
        array.name = f"array {box_text(outline, dbu)}"
    return found


def check_array(layers, array, cell_box):
    """Report line, problems and unit rows of one capacitor array."""
    dbu, grid = layers.dbu, layers.kit.grid
    name = array.name
    sizes = Counter((p.box.width(), p.box.height()) for p in array.plates)
    unit = max(sizes, key=lambda size: (sizes[size], -size[0] * size[1]))
    problems = []
    units = []
    for plate in array.plates:
        size = (plate.box.width(), plate.box.height())
        c = plate.box.to_dtype(dbu).center()
        if size != unit:
            problems.append(f"{name}: plate at ({c.x:g},{c.y:g}) is {size[0] * dbu:g} x {size[1] * dbu:g} um, "
                            f"not the unit {unit[0] * dbu:g} x {unit[1] * dbu:g} um")
        else:
            units.append(plate)
    bottom = layers.kit.mim_bottom
    uncovered = db.Region([p.box for p in array.plates]) - layers.flat(bottom)
    for plate in array.plates:
        if not uncovered.interacting(db.Region(plate.box)).is_empty():
            c = plate.box.to_dtype(dbu).center()
            problems.append(f"{name}: plate at ({c.x:g},{c.y:g}) does not lie wholly over its bottom plate ({bottom})")
    tolerance = grid / dbu
    cols = cluster([p.box.center().x for p in units], tolerance)
    rows = cluster([p.box.center().y for p in units], tolerance)
    grid_at = {}
    for plate in units:
        grid_at.setdefault((nearest(rows, plate.box.center().y), nearest(cols, plate.box.center().x)), []).append(plate)
    n_rows, n_cols = len(rows), len(cols)
    if n_rows < 3 or n_cols < 3:
        problems.append(f"{name}: {n_rows} x {n_cols} grid is smaller than 3 x 3")
    # Hold rows at one pitch, and columns too but for one wider gap at the middle (the top-plate spines)
    found, _ = spacing_problem(name, "rows", rows, dbu, grid)
    problems += found
    found, middle_gap = spacing_problem(name, "columns", cols, dbu, grid, middle_spacing(cols))
    problems += found
    ring_tie = array.ring.net if array.ring else None
    outer = [(r, c) for r in range(n_rows) for c in range(n_cols) if r in (0, n_rows - 1) or c in (0, n_cols - 1)]
    outer_dummies = 0
    for r in range(n_rows):
        for c in range(n_cols):
            here = grid_at.get((r, c), [])
            where = f"row {r} column {c} at ({cols[c] * dbu:g},{rows[r] * dbu:g})"
            if not here:
                problems.append(f"{name}: {where} holds no plate")
            elif len(here) > 1:
                problems.append(f"{name}: {where} holds {len(here)} plates")
            elif (r, c) in outer:
                plate = here[0]
                if plate.dummy:
                    outer_dummies += 1
                else:
                    problems.append(f"{name}: outer {where} is not a dummy "
                                    f"(top plate on {plate.top}, bottom plate on {plate.bottom})")
    dummy_nets = Counter(p.top.id for p in units if p.dummy)
    tie = ring_tie
    if tie is None and len(dummy_nets) == 1:
        tie = next(p.top for p in units if p.dummy)
    dummies = sum(dummy_nets.values())
    gap_text = "" if middle_gap is None else f", middle column gap {middle_gap * dbu:g} um"
    line = (f"{name}: {n_rows} x {n_cols} plates of {unit[0] * dbu:g} x {unit[1] * dbu:g} um{gap_text}, "
            f"{dummies} dummies, {outer_dummies} of {len(outer)} outer positions dummies, "
            f"tie net {tie if tie else 'none'}")
    if tie is None:
        problems.append(f"{name}: no tie net (no guard ring around it, and its dummies are not on one net)")
    unit_rows = []
    bound = array.ring.hole if array.ring else cell_box
    for r in range(n_rows):
        span = db.Box()
        for plate in units:
            if nearest(rows, plate.box.center().y) == r:
                span += plate.box
        unit_rows.append(UnitRow(f"{name} row {r}", span, tie, bound))
    return line, problems, unit_rows


def check_arrays(layers, rings, cell_box, expected):
    arrays = plates_by_array(layers, rings)
    lines, problems, unit_rows = [], [], []
    for array in arrays:
        line, found, rows = check_array(layers, array, cell_box)
        lines.append(line)
        problems += found
        unit_rows += rows
    if len(arrays) != expected:
        problems.append(f"found {len(arrays)} capacitor array(s), expected {expected}")
    return lines, problems, unit_rows


# ---- routing channels and their shield tracks ---------------------------------------------------

@dataclass
class Track:
    layer: str
    polygon: object
    y: int  # centre of its widest part, database units
    net: object


def overlaps_x(a, b):
    return a.left < b.right and b.left < a.right


def neighbour_edges(row, rows):
    """(y below, y above) the row where its channels end, each with True if another row lies there rather
    than the row's bound."""
    below, above = (row.bound.bottom, False), (row.bound.top, False)
    for other in rows:
        if other is row or not overlaps_x(other.span, row.span):
            continue
        if other.span.top <= row.span.bottom and other.span.top >= below[0]:
            below = (other.span.top, True)
        elif other.span.bottom >= row.span.top and other.span.bottom <= above[0]:
            above = (other.span.bottom, True)
    return below, above


def pieces_in(layers, box):
    """{conductor: merged pieces of it clipped to the box}."""
    clip = db.Region(box)
    return {name: (layers.flat(name) & clip).merged() for name in layers.kit.conductors}


def channel_tracks(layers, box, side, far_row):
    """Tracks of the channel that a row's stubs cross from one edge of the box ('bottom' or 'top').

    A crossing piece is a stub, a piece that reaches the box edge at the row, or a piece taller than wide: a
    runner, which reaches neither edge (a stub that drops through a via onto a runner leaves it clear of the
    row), or a piece from the far edge, such as the far row's stub. A track is a piece wider than tall that
    reaches no edge where a row of units lies (far_row: the other edge is one too) and that two or more
    crossing pieces on other conductors overlap, one at least a stub or a runner: tracks that only pieces from
    the far edge cross belong to the far row's own channel.
    """
    pieces = pieces_in(layers, box)
    near, far = (box.bottom, box.top) if side == "bottom" else (box.top, box.bottom)
    # Pieces across the channel's whole height, for the pieces that the box's sides cut
    band = pieces_in(layers, db.Box(-BAND_REACH, box.bottom, BAND_REACH, box.top))

    def reaches(polygon, y):
        b = polygon.bbox()
        return b.bottom <= y <= b.top

    def tall(polygon):
        return polygon.bbox().height() > polygon.bbox().width()

    def wide(polygon):
        return polygon.bbox().width() > polygon.bbox().height()

    def whole(name, polygon):
        """The piece as it runs across the channel: a side of the box can cut a sliver off a neighbouring
        row's via pad, which alone would look like a runner."""
        b = polygon.bbox()
        if box.left < b.left and b.right < box.right:
            return polygon
        return next(band[name].interacting(db.Region(polygon)).each())

    # Sort the crossing pieces: this row's stubs and the runners, and tall pieces from the far edge
    own, beyond = {}, {}
    for name, region in pieces.items():
        kept = [(p, whole(name, p)) for p in region.each()]
        own[name] = db.Region([p for p, w in kept if reaches(w, near) or (tall(w) and not reaches(w, far))])
        beyond[name] = db.Region([p for p, w in kept if tall(w) and reaches(w, far) and not reaches(w, near)])

    # Take as tracks the wide pieces clear of the rows that two pieces cross, one of them this row's
    tracks = []
    for name, region in pieces.items():
        for polygon in region.each():
            if not wide(polygon) or reaches(polygon, near) or (far_row and reaches(polygon, far)):
                continue
            single = db.Region(polygon)
            mine = sum(own[other].overlapping(single).count() for other in own if other != name)
            theirs = sum(beyond[other].overlapping(single).count() for other in beyond if other != name)
            if mine >= 1 and mine + theirs >= 2:
                point = inner_point(polygon)
                at = point.to_dtype(layers.dbu)
                tracks.append(Track(name, polygon, point.y, layers.net_at(name, at.x, at.y)))
    return tracks


def exposure(track, shields):
    """(uncovered length, its start) along the track that no shield track covers, database units."""
    low, high = track.polygon.bbox().left, track.polygon.bbox().right
    covers = sorted((max(low, s.polygon.bbox().left), min(high, s.polygon.bbox().right)) for s in shields)
    gap, start, reached = 0, low, low
    for a, b in covers:
        if a - reached > gap:
            gap, start = a - reached, reached
        reached = max(reached, b)
    if high - reached > gap:
        gap, start = high - reached, reached
    return gap, start


def channel_problems(layers, name, tracks, tie):
    """Every signal track needs tie tracks between it and each edge of the channel along its whole length;
    the exposed track nearest each edge is named."""
    dbu = layers.dbu
    ordered = sorted(tracks, key=lambda t: t.y)
    line = f"{name}: {len(ordered)} tracks, nets bottom to top {' '.join(str(t.net) for t in ordered)}"
    if tie is None:
        return line, []
    ties = [t for t in ordered if same_net(t.net, tie)]
    signals = [t for t in ordered if not same_net(t.net, tie)]
    problems = []
    for side, sign in (("below", -1), ("above", 1)):
        exposed = []
        for track in signals:
            shields = [t for t in ties if (t.y - track.y) * sign > 0]
            gap, start = exposure(track, shields)
            if gap > 0:
                exposed.append((track, gap, start, bool(shields)))
        if not exposed:
            continue
        track, gap, start, partly = max(exposed, key=lambda e: e[0].y * sign)
        where = f" along {gap * dbu:g} um from x={start * dbu:g}" if partly else ""
        problems.append(f"{name}: track of net {track.net} at y={track.y * dbu:g} ({track.layer}) "
                        f"has no shield track {side} it{where}")
    return line, problems


def check_channels(layers, rows):
    """Report lines and problems of every channel beside every unit row."""
    lines, problems = [], []
    for row in rows:
        (below, row_below), (above, row_above) = neighbour_edges(row, rows)
        for side, box, far_row in (("above", db.Box(row.span.left, row.span.top, row.span.right, above), row_above),
                                   ("below", db.Box(row.span.left, below, row.span.right, row.span.bottom), row_below)):
            if box.height() <= 0:
                continue
            tracks = channel_tracks(layers, box, "bottom" if side == "above" else "top", far_row)
            if not tracks:
                continue
            line, found = channel_problems(layers, f"channel {side} {row.name}", tracks, row.tie)
            lines.append(line)
            problems += found
    return lines, problems


# ---- main ---------------------------------------------------------------------------------------

def check_structure(args):
    """Report lines and problems for the whole top cell."""
    kit = read_kit(args.kit)
    layout = read_layout(args.gds)
    top = find_top(layout, args.cell)
    layers = Layers(layout, top, kit)
    args.rings_total = sum(args.rings.values())
    problems = required_layer_problems(layers, args)
    cell_box = top.bbox()
    rings, lines, found = check_rings(layers, args.rings)
    problems += found
    array_lines, found, cap_rows = check_arrays(layers, rings, cell_box, args.arrays)
    lines += array_lines
    problems += found
    fet_lines, found, fet_rows = check_fets(layers, rings, cell_box, args.fet_rows, args.lone_fets)
    lines += fet_lines
    problems += found
    channel_lines, found = check_channels(layers, cap_rows + fet_rows)
    return lines + channel_lines, problems + found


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


def count(text):
    if not text.isdigit():
        raise argparse.ArgumentTypeError(f"'{text}' is not a count")
    return int(text)


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True, help="kit name, read from kits/KIT.tcl")
    parser.add_argument("--gds", required=True, help="built GDS file")
    parser.add_argument("--cell", required=True, help="top cell to check")
    parser.add_argument("--arrays", required=True, type=count, help="expected number of capacitor arrays")
    parser.add_argument("--fet-rows", required=True, type=count, help="expected number of transistor rows")
    parser.add_argument("--lone-fets", required=True, type=count, help="expected number of transistors in no row")
    parser.add_argument("--rings", required=True, type=parse_rings, help="expected guard rings: N or p:N,n:N")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        lines, problems = check_structure(args)
    except CheckError as error:
        lines, problems = [], [str(error)]
    # Report any other stop as a failure: a check that cannot finish never passes
    except Exception as error:
        lines, problems = [], [f"the check stopped: {type(error).__name__}: {error}"]
    for line in lines:
        print(line)
    print("structure: PASS" if not problems else "structure: FAIL: " + "; ".join(problems))
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
