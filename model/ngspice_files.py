"""ngspice files for the project's scripts: kit facts, ngspice numbers, batch runs and wrdata tables."""
import math
import pathlib
import re
import subprocess

import numpy

from model import kit as kitfacts

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Scale suffixes, longest first so that "meg" is not read as "m"
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15)]


class SpiceFileError(Exception):
    """A kit fact or file that a script cannot use; the script then fails."""


def spice_number(text):
    """Value of a plain ngspice number with an optional scale suffix; None when it is not one, and when
    its value overflows or underflows a double (model/kit.py, plain_number)."""
    text = text.lower()
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix) and kitfacts.PLAIN_NUMBER.fullmatch(text[: -len(suffix)]):
            return kitfacts.plain_number(text[: -len(suffix)], scale)
    return kitfacts.plain_number(text)


def kit_fact(kit, *keys):
    """One kit fact as text, read through checks/kitfacts.tcl (model/kit.py) so that kits/ stays the one
    source; a missing kit or key fails, naming the kit file."""
    try:
        return kitfacts.fact(kit, *keys)
    except kitfacts.KitError as error:
        raise SpiceFileError(str(error)) from error


def read_wrdata(path, vectors, least_rows):
    """The scale and each vector of an ngspice wrdata file (one scale-value pair per vector a row): every
    line numbers, every value finite, the scale rising, at least least_rows rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceFileError(f"{path.name} not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise SpiceFileError(f"{path.name}: line {number} is not numbers: {line.strip()!r}") from error
        if len(row) != 2 * vectors:
            raise SpiceFileError(f"{path.name}: line {number} has {len(row)} columns, not {2 * vectors}")
        rows.append(row)
    if len(rows) < least_rows:
        raise SpiceFileError(f"{path.name}: {len(rows)} rows, too few")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise SpiceFileError(f"{path.name}: holds a value that is not finite")
    scale = table[:, 0]
    if numpy.any(numpy.diff(scale) <= 0):
        raise SpiceFileError(f"{path.name}: the scale does not rise")
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


def run_deck(folder, name, text):
    """Write deck name into folder, run it with ngspice in batch mode there, keep its output beside it as
    <stem>.log and return that output; a non-zero exit or any line that starts with 'error' fails."""
    folder = pathlib.Path(folder)
    deck = folder / name
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceFileError("ngspice not found") from error
    output = run.stdout + run.stderr
    log = folder / f"{deck.stem}.log"
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {run.returncode}"
        raise SpiceFileError(f"{name}: ngspice failed: {shown}; see {log}")
    return output


# Figure lines that ngspice prints: 'name = number'
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def signoff_run_folder(config, bench, corner, root):
    """The folder that `signoff sim CONFIG BENCH --corner CORNER` leaves for one run."""
    return pathlib.Path(root) / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / corner


def read_figures(text, where):
    """name -> value of every 'name = number' line; the last one of a name counts; none at all fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    if not figures:
        raise SpiceFileError(f"{where}: no 'name = number' line")
    return figures


def need_figures(figures, names, where):
    """The named figures, each present and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceFileError(f"{where}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SpiceFileError(f"{where}: {', '.join(bad)} not finite")
    return {name: figures[name] for name in names}


def read_bench_run(folder):
    """The header lines (models to cells), the cells file and the figures of one signoff sim run."""
    folder = pathlib.Path(folder)
    files = {name: folder / name for name in ("run.sp", "cells.spice", "run.log")}
    for path in files.values():
        if not path.is_file():
            raise SpiceFileError(f"{path}: no such file (run the bench with signoff sim first)")
    lines = files["run.sp"].read_text().splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1:
        raise SpiceFileError(f"{files['run.sp']}: {len(ends)} '.include cells.spice' lines, one expected")
    figures = read_figures(files["run.log"].read_text(), files["run.log"])
    return lines[: ends[0] + 1], files["cells.spice"], figures
