#!/usr/bin/env python3
"""Random deletion draw.

Builds each kit's test cells fresh, deletes one drawn shape at a time from a copy of one of them, and runs on
every edited GDS the structure check (with the cell's declared options), Magic's DRC (the GDS read back into
Magic) and signoff's drc and lvs (on a scratch copy of the repository). A deletion is caught by a check that
passes on the unedited cell and fails on the edited one.

The draw takes for each kit random.Random(seed): a cell uniformly from the test cells, then one shape uniformly
from that cell's flat view on its drawn layers (diffusion, tap, poly, cuts, conductors, MIM). Only the
instance that holds the shape is flattened into its parent, so that exactly one shape goes.

Usage: python3 tests/deletion_draw.py --seed 20261223 --per-kit 20 [--kits sky130 sg13g2] [--out FOLDER]
Writes FOLDER/report.md, FOLDER/results.json and the edited GDS files (default build/draw/seed-SEED).
Exits 0 when every deletion was judged by every check, 1 when any check could not run.
"""
import argparse
import hashlib
import json
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import builtcells as bc  # noqa: E402

db = bc.db
structure = bc.structure
ROOT = bc.ROOT
MAGIC_SCRIPT = Path(__file__).resolve().parent / "magic_drc_gds.tcl"
CHECKS = ("structure", "magic_drc", "signoff_drc", "signoff_lvs")
CHECK_TITLES = {"structure": "structure", "magic_drc": "Magic DRC", "signoff_drc": "signoff drc",
                "signoff_lvs": "signoff lvs"}
SIGNOFF_CHECKS = {"signoff_drc": "drc", "signoff_lvs": "lvs"}


class DrawError(Exception):
    """A check that could not run or gave no verdict; it is never read as a catch or a pass."""


# ---- drawn shapes -------------------------------------------------------------------------------

def drawn_layers(kit):
    """{(layer, datatype): name} of the layers a deletion is drawn from, in the kit's order; layers that
    share a GDS pair (SG13G2's diffusion and tap) share one entry with both names."""
    try:
        facts = structure.read_kit(kit)
    except structure.CheckError as error:
        raise DrawError(str(error))
    names = {}
    for name in ["diff", "tap", "poly"] + facts.cuts + facts.conductors + ["mim"]:
        names.setdefault(facts.layers[name], []).append(name)
    return {pair: "/".join(found) for pair, found in names.items()}


def flat_shapes(layout, top, layers):
    """[(pair, polygon in top coordinates)] of every shape (texts aside) on the given layers under top, in
    a fixed order: by layer in the given order, then by position."""
    found = []
    for pair in layers:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        shapes = []
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if not shape.is_text():
                shapes.append(it.trans() * shape.polygon)
            it.next()
        shapes.sort(key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right, str(p)))
        found += [(pair, polygon) for polygon in shapes]
    return found


@dataclass
class Deletion:
    """One shape of one cell, in the cell's top coordinates (database units)."""
    kit: str
    cell: str
    layer: str
    pair: tuple
    polygon: object
    dbu: float

    def box(self):
        return self.polygon.bbox().to_dtype(self.dbu)

    def position(self):
        """Lower-left corner in um."""
        b = self.box()
        return f"({b.left:g}, {b.bottom:g})"

    def size(self):
        b = self.box()
        text = f"{b.width():g} x {b.height():g}"
        return text if self.polygon.is_box() else text + " (polygon)"

    def record(self):
        b = self.box()
        return {"kit": self.kit, "cell": self.cell, "layer": self.layer, "gds": list(self.pair),
                "box_um": [b.left, b.bottom, b.right, b.top], "polygon": str(self.polygon)}


def draw(kit, gds_of, cells, seed, count):
    """count deletions drawn for one kit from the GDS files gds_of[cell], repeatable for one seed: a cell
    uniformly, then a shape uniformly from its flat view; a deletion drawn twice is drawn again."""
    if count < 1:
        raise DrawError(f"a draw needs at least one deletion a kit, not {count}")
    layers = drawn_layers(kit)

    # List every cell's shapes
    shapes, dbu = {}, {}
    for cell in cells:
        layout = bc.load(gds_of[cell])
        top = layout.cell(cell)
        if top is None:
            raise DrawError(f"cell {cell} not in {gds_of[cell]}")
        shapes[cell], dbu[cell] = flat_shapes(layout, top, layers), layout.dbu
        if not shapes[cell]:
            raise DrawError(f"cell {cell} ({kit}) has no shapes on its drawn layers")
    if count > sum(len(found) for found in shapes.values()):
        raise DrawError(f"{count} deletions asked of {kit}, which has fewer shapes")

    # Draw a cell, then a shape of it
    rng = random.Random(seed)
    drawn, seen = [], set()
    while len(drawn) < count:
        cell = rng.choice(cells)
        at = rng.randrange(len(shapes[cell]))
        if (cell, at) in seen:
            continue
        seen.add((cell, at))
        pair, polygon = shapes[cell][at]
        drawn.append(Deletion(kit, cell, layers[pair], pair, polygon, dbu[cell]))
    return drawn


# ---- deleting one shape -------------------------------------------------------------------------

def find_shape(top, index, polygon):
    """The recursive iterator standing on a shape of the layer equal to polygon (top coordinates), or None."""
    it = top.begin_shapes_rec_touching(index, polygon.bbox())
    while not it.at_end():
        shape = it.shape()
        if not shape.is_text() and it.trans() * shape.polygon == polygon:
            return it
        it.next()
    return None


def delete_shape(layout, top, pair, polygon):
    """Delete one shape equal to polygon (top coordinates) on one GDS layer. Walks down the instances that
    hold it; an array is exploded, and the first instance whose cell is placed more than once is flattened
    into its parent, so that the erase touches that one placement only. Returns the name of the cell it
    was erased from."""
    index = layout.find_layer(*pair)
    while True:
        # Sort the edited instance trees: a region query on an unsorted one stops KLayout
        layout.update()
        it = None if index is None else find_shape(top, index, polygon)
        if it is None:
            raise DrawError(f"no shape {polygon} on {pair[0]}/{pair[1]} under {top.name}")
        for element in it.path():
            instance = element.inst()
            if instance.is_regular_array():
                instance.explode()
                break
            if bc.placements(layout, top, instance.cell_index) > 1:
                instance.flatten()
                break
        else:
            holder = layout.cell(it.cell_index())
            holder.shapes(index).erase(it.shape())
            return holder.name


def edit(gds, deletion, out):
    """Write out: gds with the deletion made."""
    layout = bc.load(gds)
    delete_shape(layout, layout.cell(deletion.cell), deletion.pair, deletion.polygon)
    return bc.save(layout, out)


def merged_layer(gds, cell, pair):
    layout = bc.load(gds)
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()


def covered(gds, edited, deletion):
    """True if other shapes of its layer cover the deleted one wholly, so that the layer's merged geometry
    is unchanged."""
    before = merged_layer(gds, deletion.cell, deletion.pair)
    return (before ^ merged_layer(edited, deletion.cell, deletion.pair)).is_empty()


# ---- checks -------------------------------------------------------------------------------------

@dataclass
class Verdict:
    caught: bool
    text: str


def structure_verdict(kit, gds, cell):
    """The structure check with the cell's declared options; a check that stops is an error."""
    args = structure.parse_args(["--kit", kit, "--gds", str(gds), "--cell", cell] + bc.structure_options(cell))
    try:
        _, problems = structure.check_structure(args)
    except Exception as error:
        raise DrawError(f"structure check stopped: {type(error).__name__}: {error}")
    return Verdict(bool(problems), "; ".join(problems) if problems else "PASS")


def read_magic_drc(output, cell):
    """(error count, the rules it names) from the output of magic_drc_gds.tcl."""
    counts = re.findall(rf"^magic_drc {re.escape(cell)} (\d+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise DrawError(f"Magic DRC of {cell}: no count in its output: {output.strip()[-300:]}")
    rules = re.findall(r"^\d+ x .+$", output, re.MULTILINE)
    return int(counts[0]), "; ".join(rules)


def magic_drc(kit, gds, cell, folder):
    """(error count, rules) of Magic's DRC on the GDS read back into Magic, run in folder."""
    env = dict(os.environ, DRAW_GDS=str(Path(gds).resolve()), DRAW_CELL=cell)
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(bc.magicrc(kit)), str(MAGIC_SCRIPT)],
                             cwd=folder, env=env, capture_output=True, text=True)
    except (FileNotFoundError, RuntimeError) as error:
        raise DrawError(f"Magic DRC of {cell} cannot run: {error}")
    if run.returncode != 0:
        raise DrawError(f"Magic DRC of {cell} exited {run.returncode}: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_magic_drc(run.stdout, cell)


def magic_verdict(count, rules, baseline):
    """Caught if Magic finds more errors than on the unedited cell."""
    return Verdict(count > baseline, f"{count} errors (unedited {baseline})" + (f": {rules}" if rules else ""))


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def item_cell(name):
    """The cell an item of signoff's drc or lvs is about: 'gate_inv' or 'gate_inv/m1.4' (a failed rule)."""
    return str(name).split("/")[0]


def signoff_item_verdict(checks, check, cell, cells):
    """Verdict of one signoff check on one cell: caught if an item of the cell fails. Every item of the
    cell must have passed or failed, and every other cell's must have passed, for nothing touched them."""
    items = checks.get(check, {}).get("items") if isinstance(checks.get(check), dict) else None
    if not items:
        raise DrawError(f"signoff report has no {check} items")
    mine = [item for item in items if item_cell(item.get("name")) == cell]
    if not mine:
        raise DrawError(f"signoff report has no {check} item for {cell}")
    undecided = [item for item in mine if item.get("status") not in ("pass", "fail")]
    if undecided:
        raise DrawError(f"signoff {check} of {cell}: {undecided[0].get('status')}: {undecided[0].get('text')}")
    broken = sorted({item_cell(item.get("name")) for item in items
                     if item_cell(item.get("name")) in cells and item_cell(item.get("name")) != cell
                     and item.get("status") != "pass"})
    if broken:
        raise DrawError(f"signoff {check} fails on unedited cells {', '.join(broken)}")
    failed = [item for item in mine if item["status"] == "fail"]
    texts = [f"{item['name']}: {item.get('text', '')}" + (f" [open: {item['pending']}]" if "pending" in item else "")
             for item in failed]
    return Verdict(bool(failed), "; ".join(texts) if failed else str(mine[0].get("text", "")))


def read_signoff_report(report_path, gds_key, digest, cell, cells):
    """{'drc': Verdict or DrawError, 'lvs': Verdict or DrawError} of one cell from signoff's report.json,
    which must have judged the given GDS (by its digest)."""
    try:
        report = json.loads(Path(report_path).read_text())
        inputs, checks = report["inputs"], report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DrawError(f"signoff report {report_path} unreadable: {error}")
    if not isinstance(inputs, dict) or not isinstance(checks, dict) or inputs.get(gds_key) != digest:
        raise DrawError(f"signoff report {report_path} did not judge the edited {gds_key}")
    verdicts = {}
    for check in ("drc", "lvs"):
        try:
            verdicts[check] = signoff_item_verdict(checks, check, cell, cells)
        except DrawError as error:
            verdicts[check] = error
    return verdicts


class SignoffCopy:
    """A scratch copy of the repository with one kit's built cells in build/<kit>/gds, on which signoff
    judges one edited cell at a time."""

    def __init__(self, kit, gds_of, folder):
        self.kit = kit
        self.cells = list(gds_of)
        self.root = Path(folder) / "repository"
        shutil.copytree(ROOT, self.root, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
        self.gds = self.root / "build" / kit / "gds"
        self.gds.mkdir(parents=True)
        self.originals = dict(gds_of)
        for cell, path in gds_of.items():
            shutil.copyfile(path, self.gds / f"{cell}.gds")
        self.config = f"signoff/primitives-{kit}.toml"
        self.report = self.root / "build" / "signoff" / f"primitives-{kit}" / "report.json"

    def judge(self, cell, gds):
        """{'drc': Verdict or DrawError, 'lvs': ...} of signoff on the copy with gds as the cell's layout."""
        target = self.gds / f"{cell}.gds"
        shutil.copyfile(gds, target)

        # Run signoff and read its report; put the unedited cell back whatever happens
        try:
            if shutil.which("signoff") is None:
                raise DrawError("signoff not found")
            run = subprocess.run(["signoff", "run", self.config, "--only", "lvs,drc"], cwd=self.root,
                                 capture_output=True, text=True)
            last = run.stdout.strip().splitlines()[-1] if run.stdout.strip() else ""
            if not re.match(r"SIGNOFF (PARTIAL|FAIL|OPEN) ", last):
                tail = (run.stdout + run.stderr).strip()[-300:]
                raise DrawError(f"signoff gave no verdict (exit {run.returncode}): {tail}")
            key = f"build/{self.kit}/gds/{cell}.gds"
            return read_signoff_report(self.report, key, sha256(target), cell, self.cells)
        finally:
            shutil.copyfile(self.originals[cell], target)


# ---- the draw -----------------------------------------------------------------------------------

@dataclass
class Result:
    deletion: Deletion
    gds: str = ""
    covered: bool = False
    verdicts: dict = field(default_factory=dict)  # check -> Verdict
    errors: dict = field(default_factory=dict)  # check -> text

    def mark(self, check):
        if check in self.errors:
            return "error"
        return "caught" if self.verdicts[check].caught else "-"

    @property
    def caught_by(self):
        return [check for check in CHECKS if check in self.verdicts and self.verdicts[check].caught]

    def record(self):
        return dict(self.deletion.record(), gds_file=self.gds, covered=self.covered,
                    checks={check: ({"error": self.errors[check]} if check in self.errors else
                                    {"caught": self.verdicts[check].caught, "text": self.verdicts[check].text})
                            for check in CHECKS})


def judge(result, gds, folder, magic_baseline, signoff):
    """Run every check on one edited GDS; a check that cannot run is recorded as an error."""
    deletion = result.deletion
    cell, kit = deletion.cell, deletion.kit
    steps = {"structure": lambda: structure_verdict(kit, gds, cell),
             "magic_drc": lambda: magic_verdict(*magic_drc(kit, gds, cell, folder), magic_baseline[cell])}
    for check, step in steps.items():
        try:
            result.verdicts[check] = step()
        except DrawError as error:
            result.errors[check] = str(error)
    try:
        found = signoff.judge(cell, gds)
    except DrawError as error:
        found = {name: error for name in SIGNOFF_CHECKS.values()}
    for check, name in SIGNOFF_CHECKS.items():
        if isinstance(found[name], DrawError):
            result.errors[check] = str(found[name])
        else:
            result.verdicts[check] = found[name]


def baseline(kit, gds_of, folder, signoff):
    """{cell: Magic error count} of the unedited cells; the structure check and signoff must pass them all."""
    counts = {}
    for cell, gds in gds_of.items():

        # Require a passing structure check
        verdict = structure_verdict(kit, gds, cell)
        if verdict.caught:
            raise DrawError(f"structure check fails on unedited {cell} ({kit}): {verdict.text}")

        # Count Magic's errors on the GDS read back
        counts[cell], rules = magic_drc(kit, gds, cell, folder)
        print(f"unedited {cell} ({kit}): structure PASS, Magic DRC {counts[cell]} errors", flush=True)

    # Require signoff to pass the unedited copy
    first = next(iter(gds_of))
    for check, verdict in signoff.judge(first, gds_of[first]).items():
        if isinstance(verdict, DrawError):
            raise verdict
        if verdict.caught:
            raise DrawError(f"signoff {check} fails on unedited {first} ({kit}): {verdict.text}")
    print(f"unedited cells ({kit}): signoff drc and lvs pass", flush=True)
    return counts


def run_kit(kit, seed, count, out, work):
    """Build, draw and judge one kit; returns its results."""
    folder = Path(work) / kit
    built = folder / "built"
    built.mkdir(parents=True)
    gds_of = {cell: bc.build(kit, cell, built) for cell in bc.CELLS}
    signoff = SignoffCopy(kit, gds_of, folder)
    magic_baseline = baseline(kit, gds_of, folder, signoff)
    deletions = draw(kit, gds_of, list(bc.CELLS), seed, count)

    # Edit and judge one deletion at a time
    results = []
    for number, deletion in enumerate(deletions, 1):
        layer = deletion.layer.replace("/", "-")
        path = Path(out) / kit / f"{number:02d}-{deletion.cell}-{layer}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        edit(gds_of[deletion.cell], deletion, path)
        result = Result(deletion, str(path), covered(gds_of[deletion.cell], path, deletion))
        judge(result, path, folder, magic_baseline, signoff)
        results.append(result)
        marks = ", ".join(f"{CHECK_TITLES[c]} {result.mark(c)}" for c in CHECKS)
        print(f"[{kit} {number}/{count}] {deletion.cell} {deletion.layer} at {deletion.position()} "
              f"{deletion.size()} um{' (covered)' if result.covered else ''}: {marks}", flush=True)
    return results


# ---- report -------------------------------------------------------------------------------------

def table(results):
    lines = ["| # | kit | cell | layer | lower left (um) | size (um) | covered | structure | Magic DRC | signoff drc "
             "| signoff lvs |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for number, result in enumerate(results, 1):
        d = result.deletion
        marks = " | ".join(result.mark(check) for check in CHECKS)
        lines.append(f"| {number} | {d.kit} | {d.cell} | {d.layer} | {d.position()} | {d.size()} | "
                     f"{'yes' if result.covered else 'no'} | {marks} |")
    return lines


def counts(results, kits):
    lines = ["| kit | deletions | structure | Magic DRC | signoff drc | signoff lvs | any check | no check |",
             "|---|---|---|---|---|---|---|---|"]
    for kit in kits:
        mine = [r for r in results if r.deletion.kit == kit]
        caught = [sum(check in r.caught_by for r in mine) for check in CHECKS]
        anything = sum(bool(r.caught_by) for r in mine)
        lines.append(f"| {kit} | {len(mine)} | {' | '.join(map(str, caught))} | {anything} | {len(mine) - anything} |")
    return lines


def findings(results):
    """What each check said of each deletion it caught, and every error."""
    lines = []
    for number, result in enumerate(results, 1):
        for check in CHECKS:
            if check in result.errors:
                lines.append(f"- {number} {CHECK_TITLES[check]}: error: {result.errors[check]}")
            elif result.verdicts[check].caught:
                lines.append(f"- {number} {CHECK_TITLES[check]}: {result.verdicts[check].text[:300]}")
    return lines


def report(results, kits, seed, count):
    misses = [n for n, r in enumerate(results, 1) if not r.caught_by and not r.errors]
    return "\n".join([f"# Deletion draw, seed {seed}, {count} a kit", "",
                      "A covered shape lies wholly under other shapes of its layer: the layer's merged geometry "
                      "is unchanged.", "", *table(results), "", *counts(results, kits),
                      "", f"Caught by no check: {', '.join(map(str, misses)) if misses else 'none'}", "",
                      "## What the checks said", "", *findings(results), ""])


def positive(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a count of at least 1")
    return int(text)


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", required=True, type=int, help="seed of random.Random")
    parser.add_argument("--per-kit", required=True, type=positive, help="deletions drawn for each kit")
    parser.add_argument("--kits", nargs="+", default=list(bc.KITS), choices=bc.KITS, help="kits to draw from")
    parser.add_argument("--out", help="folder for the report and the edited GDS (default build/draw/seed-SEED)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    out = Path(args.out or ROOT / "build" / "draw" / f"seed-{args.seed}")
    out.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        with tempfile.TemporaryDirectory(prefix="deletion-draw-") as work:
            for kit in args.kits:
                results += run_kit(kit, args.seed, args.per_kit, out, work)
    except (DrawError, RuntimeError) as error:
        print(f"deletion draw: FAIL: {error}")
        return 1
    text = report(results, args.kits, args.seed, args.per_kit)
    (out / "report.md").write_text(text)
    (out / "results.json").write_text(json.dumps([r.record() for r in results], indent=1))
    print(text)
    errors = sum(bool(r.errors) for r in results)
    if errors:
        print(f"deletion draw: FAIL: {errors} deletion(s) not judged by every check")
        return 1
    print(f"deletion draw: done, {sum(not r.caught_by for r in results)} of {len(results)} caught by no check; "
          f"report in {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
