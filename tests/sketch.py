"""Synthetic layouts for the structure check.

Guard rings, transistor rows with their channels and a MIM array in the SKY130 kit's GDS layers, wired so
that extraction finds the nets the check judges.

Lengths are in nm (database unit 1 nm). Nothing here is DRC-clean; only geometry and connectivity matter.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
import structure  # noqa: E402

KIT = structure.read_kit("sky130")
METALS = KIT.conductors
CUT = {(low, high): cut for low, cut, high in KIT.connect if low in METALS}

# Guard ring
RING_WIDTH, CONTACT, CONTACT_PITCH, CONTACT_INSET = 410, 170, 340, 120
CONDUCTOR_INSET, CONDUCTOR_WIDTH = 40, 330
RING_MARGIN = 1500  # from the content to the ring's hole; the tie strap runs in it

# Transistor fingers
PITCH, DIFF_WIDTH, WIDTH, LENGTH = 1000, 600, 1000, 100
TRACK_WIDTH, TRACK_PITCH, CHANNEL_GAP = 200, 500, 600
VIA, PAD, STUB = 150, 200, 140

# Capacitor units
PLATE, PLATE_PITCH_X, PLATE_ENCLOSURE = 5000, 6200, 200
CAP_TRACK_WIDTH, CAP_TOP_PITCH, CAP_BOTTOM_PITCH = 300, 700, 500
RUNNER_DROP = 400  # from the plate's top edge to where a stub drops to its runner, below the first track


class Sketch:
    """One synthetic GDS: a top cell holding a block cell (the content) and a guard cell (the ring), so that
    the check must look through the hierarchy."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.block = self.layout.create_cell("block")
        self.top.insert(db.CellInstArray(self.block.cell_index(), db.Trans()))
        self.strap_ties = []  # (y, metal) of tie tracks that the strap must join

    def rect(self, name, x0, y0, x1, y1, cell=None):
        cell = cell or self.block
        cell.shapes(self.layout.layer(*KIT.layers[name])).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, metal, text, x, y, cell=None):
        (cell or self.block).shapes(self.layout.layer(*KIT.labels[metal])).insert(db.Text(text, x, y))

    def via(self, x, y, low, high, cell=None):
        """Cuts and pads through every metal from low up to high at (x, y)."""
        order = METALS[METALS.index(low):METALS.index(high) + 1]
        for a, b in zip(order, order[1:]):
            h = PAD // 2
            self.rect(a, x - h, y - h, x + h, y + h, cell)
            self.rect(b, x - h, y - h, x + h, y + h, cell)
            self.rect(CUT[a, b], x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, cell)

    def track(self, metal, x0, x1, y, net, width=TRACK_WIDTH, tie="VSS"):
        """A horizontal track; a tie track runs on left to the strap, a signal track carries its name."""
        self.rect(metal, x0, y - width // 2, x1, y + width // 2)
        if net == tie:
            self.strap_ties.append((y, metal, x0))
        else:
            self.label(metal, net, x1 - 50, y)

    def content_box(self):
        return self.block.bbox()

    def ring(self, kind="p", net="VSS", gaps=None, open_level=None, notch=False, cut_tap=False, strap=True,
             margin=RING_MARGIN, skip_strap=()):
        """A rectangular tap ring around the content, contacted at every level, and an m1 strap left of the
        content that joins every tie track to it. gaps: {(cut, side): [(index, length), ...]} leaves a
        contact-free run of length nm after contact number index of that side."""
        guard = self.layout.create_cell("guard")
        self.top.insert(db.CellInstArray(guard.cell_index(), db.Trans()))
        inner = self.content_box().enlarged(margin, margin)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        tap = db.Region(outer) - db.Region(inner)
        if cut_tap:
            tap -= db.Region(db.Box(inner.right - 100, inner.center().y, outer.right + 100, inner.center().y + 500))
        if notch:
            tap -= db.Region(db.Box(outer.right - 200, inner.center().y, outer.right + 100, inner.center().y + 500))
        guard.shapes(self.layout.layer(*KIT.layers["tap"])).insert(tap)
        for cut, conductor in zip(KIT.ring_cuts, KIT.ring_conductors):
            for box in ring_contacts(outer, {side: v for (c, side), v in (gaps or {}).items() if c == cut}):
                self.rect(cut, *box_coords(box), guard)
            band = outer.enlarged(-CONDUCTOR_INSET, -CONDUCTOR_INSET)
            loop = db.Region(band) - db.Region(band.enlarged(-CONDUCTOR_WIDTH, -CONDUCTOR_WIDTH))
            if open_level == conductor:
                loop -= db.Region(db.Box(inner.right - 100, inner.center().y, outer.right + 100, inner.center().y + 300))
            guard.shapes(self.layout.layer(*KIT.layers[conductor])).insert(loop)
        self.label("m1", net, outer.center().x, outer.bottom + RING_WIDTH // 2, guard)
        if kind == "n":
            self.rect("nwell", *box_coords(outer.enlarged(180, 180)), guard)
        if strap:
            self.tie_strap(inner.left + 400, outer.bottom + CONDUCTOR_INSET, outer.top - CONDUCTOR_INSET, skip_strap)
        return outer, inner

    def tie_strap(self, x=None, y0=None, y1=None, skip=()):
        """An m1 strap left of the content, from y0 to y1 (by default the content's height), joined to every
        tie track but those at the heights in skip."""
        box = self.content_box()
        x = box.left - 1100 if x is None else x
        y0 = box.bottom if y0 is None else y0
        y1 = box.top if y1 is None else y1
        self.rect("m1", x - 100, y0, x + 100, y1)
        for y, metal, x0 in self.strap_ties:
            if y in skip:
                continue
            self.rect(metal, x, y - TRACK_WIDTH // 2, x0, y + TRACK_WIDTH // 2)
            self.via(x, y, "m1", metal)

    def write(self, path):
        self.layout.write(str(path))
        return path


def box_coords(box):
    return box.left, box.bottom, box.right, box.top


def contact_lows(start, end, gaps):
    """Contact low edges at CONTACT_PITCH from start; after contact number i of a gap (i, length) the next
    contact starts length later."""
    lows, low, index = [], start, 0
    pending = dict(gaps)
    while low + CONTACT <= end:
        lows.append(low)
        if index in pending:
            low += CONTACT + pending.pop(index)
        else:
            low += CONTACT_PITCH
        index += 1
    return lows


def ring_contacts(outer, gaps):
    o, near, far = outer, CONTACT_INSET, CONTACT_INSET + CONTACT
    boxes = [db.Box(x, o.bottom + near, x + CONTACT, o.bottom + far)
             for x in contact_lows(o.left + near, o.right - near, gaps.get("bottom", []))]
    boxes += [db.Box(x, o.top - far, x + CONTACT, o.top - near)
              for x in contact_lows(o.left + near, o.right - near, gaps.get("top", []))]
    boxes += [db.Box(o.left + near, y, o.left + far, y + CONTACT)
              for y in contact_lows(o.bottom + near, o.top - near, gaps.get("left", []))]
    boxes += [db.Box(o.right - far, y, o.right - near, y + CONTACT)
              for y in contact_lows(o.bottom + near, o.top - near, gaps.get("right", []))]
    return boxes


# ---- transistor rows ----------------------------------------------------------------------------

FINGER_NETS = {
    "D": ("VSS", "VSS", "VSS"),  # dummy: source, drain, gate on the tie net
    "A": ("S", "D", "G"),  # active finger
    "g": ("VSS", "VSS", "G"),  # dummy-placed finger with its gate on a signal track
    "s": (None, "VSS", "VSS"),  # dummy-placed finger with its source left unconnected
}


def finger(sk, x, y, letter, sd_tracks, gate_tracks, flip=False, width=WIDTH):
    """One finger with its diffusion's lower-left corner at (x, y); its stubs run to the farthest track of
    each channel and a via joins each terminal to the first track of its net. flip puts the gate below."""
    source, drain, gate = FINGER_NETS[letter]
    top = y + width

    def yy(v):
        """A height given for the unflipped finger, mirrored about the diffusion's centre when flipped."""
        return 2 * y + width - v if flip else v

    sk.rect("diff", x, y, x + DIFF_WIDTH, top)
    sk.rect("poly", x + 250, yy(y - 150), x + 250 + LENGTH, yy(top + 150))
    sk.rect("poly", x + 200, yy(top + 150), x + 400, yy(top + 450))
    middle = y + width // 2
    gate_y = yy(top + 300)
    for xc, yc in ((x + 125, middle), (x + 475, middle), (x + 300, gate_y)):
        sk.rect("licon", xc - CONTACT // 2, yc - CONTACT // 2, xc + CONTACT // 2, yc + CONTACT // 2)
        sk.rect("li", xc - 120, yc - 120, xc + 120, yc + 120)
        sk.rect("mcon", xc - CONTACT // 2, yc - CONTACT // 2, xc + CONTACT // 2, yc + CONTACT // 2)
        sk.rect("m1", xc - PAD // 2, yc - PAD // 2, xc + PAD // 2, yc + PAD // 2)
    for xc, yc, net, tracks in ((x + 125, middle, source, sd_tracks), (x + 475, middle, drain, sd_tracks),
                                (x + 300, gate_y, gate, gate_tracks)):
        ys = [t for _, t in tracks]
        far = min(ys) - 150 if min(ys) < yc else max(ys) + 150
        sk.rect("m1", xc - STUB // 2, yc, xc + STUB // 2, far)
        on = [t for n, t in tracks if n == net]
        if on:
            sk.via(xc, on[0], "m1", "m2")


def channel_ys(start, nets, step):
    """[(net, y)] of tracks from start at one track pitch, in the order given (step -1 runs down)."""
    return [(net, start + step * k * TRACK_PITCH) for k, net in enumerate(nets)]


def fet_row(sk, y, pattern, low=("VSS", "S", "D", "VSS"), high=("VSS", "G", "VSS"), xs=None, flip=False,
            draw_low=True, draw_high=True, high_tracks=None, width=WIDTH, shield_hole=None):
    """A row of fingers at height y from a pattern (D dummy, A active, g and s dummies miswired, '.' a
    finger left out); low and high are the nets of the source-drain and gate channels, nearest the row
    first. Returns the gate channel's tracks."""
    xs = xs if xs is not None else [i * PITCH for i in range(len(pattern))]
    gate_side = -1 if flip else 1
    sd = channel_ys(y - CHANNEL_GAP if not flip else y + width + CHANNEL_GAP, low, -gate_side)
    gates = high_tracks or channel_ys(y + width + 450 + CHANNEL_GAP if not flip else y - 450 - CHANNEL_GAP,
                                      high, gate_side)
    for x, letter in zip(xs, pattern):
        if letter != ".":
            finger(sk, x, y, letter, sd, gates, flip, width)
    left, right = xs[0] - 200, xs[-1] + DIFF_WIDTH + 200
    for tracks, draw in ((sd, draw_low), (gates, draw_high)):
        if not draw:
            continue
        for net, ty in tracks:
            if shield_hole and (net, ty) == shield_hole[0]:
                # Join the two halves over the hole on m3, clear of the stubs either side
                a, b = shield_hole[1]
                sk.track("m2", left, a, ty, net)
                sk.rect("m2", b, ty - TRACK_WIDTH // 2, right, ty + TRACK_WIDTH // 2)
                sk.via(a - 100, ty, "m2", "m3")
                sk.via(b + 100, ty, "m2", "m3")
                sk.rect("m3", a - 100, ty - TRACK_WIDTH // 2, b + 100, ty + TRACK_WIDTH // 2)
                continue
            sk.track("m2", left, right, ty, net)
    return gates


# ---- capacitor arrays ---------------------------------------------------------------------------

CAP_NETS = {"T": ("VSS", "VSS"), "A": ("CT", "CB"), "t": ("CT", "VSS")}  # top-plate net, bottom-plate net


def cap_row_height(top_nets, bottom_nets):
    return CHANNEL_GAP + len(bottom_nets) * CAP_BOTTOM_PITCH + CHANNEL_GAP + PLATE + 800 + \
        len(top_nets) * CAP_TOP_PITCH + 400


def cap_unit(sk, x, plate_y, letter, top_tracks, bottom_tracks, size=(PLATE, PLATE), runners=False):
    """One MIM unit: the top plate (capm) over its m3 bottom plate, a top-plate contact and m4 stub up
    across the top channel, an m3 stub down across the bottom channel, and a via onto each net's track.
    runners stops the m4 stub short of the top channel's tracks and drops it to an m5 runner across them,
    which reaches neither the row nor the channel's far edge."""
    top_net, bottom_net = CAP_NETS[letter]
    w, h = size
    sk.rect("m3", x - PLATE_ENCLOSURE, plate_y - PLATE_ENCLOSURE, x + w + PLATE_ENCLOSURE, plate_y + h + PLATE_ENCLOSURE)
    sk.rect("mim", x, plate_y, x + w, plate_y + h)
    xt, yt = x + w // 2 + 1500, plate_y + h - 1000
    sk.rect("via3", xt - 160, yt - 160, xt + 160, yt + 160)
    sk.rect("m4", xt - 250, yt - 250, xt + 250, yt + 250)
    far = max(t for _, t in top_tracks) + 150
    top_pair = ("m3", "m4")
    if runners:
        drop = plate_y + h + RUNNER_DROP
        sk.rect("m4", xt - 150, yt, xt + 150, drop)
        sk.via(xt, drop, "m4", "m5")
        sk.rect("m5", xt - 150, drop, xt + 150, far)
        top_pair = ("m3", "m5")
    else:
        sk.rect("m4", xt - 150, yt, xt + 150, far)
    xb = x + w // 2
    sk.rect("m3", xb - 150, plate_y, xb + 150, min(t for _, t in bottom_tracks) - 150)
    for net, tracks, xc, pair in ((top_net, top_tracks, xt, top_pair), (bottom_net, bottom_tracks, xb, ("m2", "m3"))):
        on = [t for n, t in tracks if n == net]
        if on:
            sk.via(xc, on[0], *pair)


def cap_array(sk, rows, cols, letters=None, drop=(), top_nets=("VSS", "CT", "VSS"), bottom_nets=("VSS", "CB", "VSS"),
              sizes=None, shifts=None, under_shield=False, bare=(), row_shifts=None, runners=False):
    """A rows x cols array of units: the outer ring dummies (T), the inside active (A) unless letters gives
    {(r, c): letter}; drop leaves positions empty, sizes gives {(r, c): (w, h)}, shifts {c: dx} moves
    columns and row_shifts {r: dy} rows, bare {(r, c)} leaves a unit without its bottom plate. under_shield
    runs an m2 tie plate under each row's top-plate tracks; runners drops every top-plate stub to an m5
    runner (cap_unit)."""
    letters = letters or {}
    height = cap_row_height(top_nets, bottom_nets)
    right = (cols - 1) * PLATE_PITCH_X + PLATE + max([0, *(shifts or {}).values()])
    for r in range(rows):
        base = r * height + (row_shifts or {}).get(r, 0)
        bottom = [(n, base + CHANNEL_GAP + (len(bottom_nets) - 1 - k) * CAP_BOTTOM_PITCH) for k, n in enumerate(bottom_nets)]
        plate_y = base + CHANNEL_GAP + len(bottom_nets) * CAP_BOTTOM_PITCH + CHANNEL_GAP
        top = [(n, plate_y + PLATE + 800 + k * CAP_TOP_PITCH) for k, n in enumerate(top_nets)]
        for c in range(cols):
            if (r, c) in drop:
                continue
            outer = r in (0, rows - 1) or c in (0, cols - 1)
            letter = letters.get((r, c), "T" if outer else "A")
            x = c * PLATE_PITCH_X + (shifts or {}).get(c, 0)
            if (r, c) in bare:
                sk.rect("mim", x, plate_y, x + PLATE, plate_y + PLATE)
                continue
            cap_unit(sk, x, plate_y, letter, top, bottom, (sizes or {}).get((r, c), (PLATE, PLATE)), runners)
        for net, ty in top:
            sk.track("m3", 0, right + 2000, ty, net, CAP_TRACK_WIDTH)
        for net, ty in bottom:
            sk.track("m2", -200, right, ty, net, CAP_TRACK_WIDTH)
        if under_shield:
            low, high = top[0][1] + 200, top[-1][1] - 200
            sk.rect("m2", 0, low, right, high)
            sk.strap_ties.append(((low + high) // 2, "m2", 0))
