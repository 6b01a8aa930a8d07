#!/usr/bin/env python3
"""Bench runs for the second simulations: `signoff sim` on each bench, each run judged to have run.

make ota-checks and make ota-plots run their benches through this script before benches/ota_checks.py and
doc/ota_plots.py read the runs' decks and logs in build/signoff/CONFIG.sim.BENCH/. It first removes those
folders, so that nothing read later is from an earlier run, then runs

    signoff sim CONFIG BENCH --corner CORNER [--schematic]

from the project's root for each bench in turn, prints what signoff prints, and judges the run:

| signoff's exit | what it printed                                                        | the run |
|----------------|------------------------------------------------------------------------|---------|
| 0              | the bench's figures line and its run folder                            | stands  |
| 1              | the same, every row met or missed, one missed at least, no other line  | stands  |
| 0 or 1         | anything less                                                          | fails   |
| any other      | anything                                                               | fails   |

Signoff exits 1 both when a row is missed and when a run crashed or left a figure unprinted; a crash
prints no figures line and an unprinted figure a row "not measured", so the two are told apart by what
was printed. A missing signoff command, a missing configuration, a run folder other than the expected one
or a missing run log fails too. The script stops at the first bench that fails.

Usage: python3 benches/signoff_sim.py CONFIG --corner CORNER [--schematic] BENCH...
"""
import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

ROW = re.compile(r"^row (\S+), ([^:]+):")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
MORE = re.compile(r" and [1-9][0-9]* more$")
FOLDER = re.compile(r"runs in (\S+)/spec$")
CLOSING = "Not a sign-off."


class RunError(Exception):
    """A bench run that cannot be used; the script then fails."""


def say(text):
    print(f"signoff_sim: {text}", flush=True)


def run_folder(root, config, bench):
    """The folder signoff sim writes for one bench of one configuration."""
    return root / "build" / "signoff" / f"{config}.sim.{bench}"


def figure_value(text):
    """One printed figure: a finite number, or the range 'LOW..HIGH' of a name printed several times, as a
    pair of finite numbers; None when the text is neither."""
    parts = text.split("..") if ".." in text else [text]
    if len(parts) > 2:
        return None
    values = []
    for part in parts:
        try:
            value = float(part)
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        values.append(value)
    return values[0] if len(values) == 1 else tuple(values)


def figures_line(line, bench, corner):
    """name -> value of the bench's 'BENCH CORNER: name=value, ...' line; None when the line is not one.
    signoff ends a long line with ' and N more', which is dropped."""
    head = f"{bench} {corner}: "
    if not line.startswith(head):
        return None
    body = MORE.sub("", line[len(head):])
    figures = {}
    for pair in body.split(", "):
        match = PAIR.match(pair.strip())
        if not match:
            return None
        value = figure_value(match.group(2))
        if value is None:
            return None
        figures[match.group(1)] = value
    return figures


def row_status(text):
    """met, missed or what else signoff said of a row."""
    for status in ("met", "missed"):
        if text == status or text.startswith(status + " "):
            return status
    return text


def judge(output, code, bench, corner, expected_folder):
    """A note on the run when it stands; a run that does not stand raises RunError."""
    lines = [line for line in output.splitlines() if line.strip()]
    figures, rows, folders, other = None, {}, [], []

    # Sort signoff's lines
    for line in lines:
        found = figures_line(line, bench, corner)
        row = ROW.match(line)
        folder = FOLDER.search(line)
        if found is not None and figures is None:
            figures = found
        elif row:
            rows[row.group(1)] = row_status(row.group(2))
        elif line.startswith(CLOSING) and folder:
            folders.append(folder.group(1))
        else:
            other.append(line)

    # Judge the exit code against what was printed
    if code not in (0, 1):
        raise RunError(f"signoff sim exited {code}")
    if figures is None:
        raise RunError(f"signoff sim exited {code} and printed no figures line '{bench} {corner}: name=value, ...'")
    if folders != [expected_folder]:
        raise RunError(f"signoff sim named run folders {folders}, not [{expected_folder!r}]")
    missed = sorted(name for name, status in rows.items() if status == "missed")
    if code == 1:
        unmeasured = sorted(f"{name} ({status})" for name, status in rows.items() if status not in ("met", "missed"))
        if unmeasured:
            raise RunError(f"signoff sim exited 1 with rows neither met nor missed: {', '.join(unmeasured)}")
        if other:
            raise RunError(f"signoff sim exited 1 and printed a line not read: {other[0]!r}")
        if not missed:
            raise RunError("signoff sim exited 1 with no row missed")
        return f"{len(figures)} figures; row {', '.join(missed)} missed, taken since the bench printed every figure"
    return f"{len(figures)} figures" + (f"; row {', '.join(missed)} missed" if missed else "")


def run_bench(root, config_path, bench, corner, schematic):
    """Run one bench with signoff sim and judge it; its note."""
    command = ["signoff", "sim", str(config_path), bench, "--corner", corner] + (["--schematic"] if schematic else [])
    say(f"running {' '.join(command)}")
    run = subprocess.run(command, cwd=root, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stdout.write(run.stderr)
    sys.stdout.flush()
    folder = run_folder(root, config_path.stem, bench)
    note = judge(run.stdout + run.stderr, run.returncode, bench, corner, str(folder.relative_to(root)))
    log = folder / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise RunError(f"{log.relative_to(root)} not written")
    return note


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="signoff configuration, e.g. signoff/dsm2-<kit>.toml")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--root", default=str(ROOT), help="project root, where signoff runs")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root).resolve()
    config_path = pathlib.Path(args.config)

    try:
        # Check the command and the configuration
        if shutil.which("signoff") is None:
            raise RunError("no signoff command on PATH; the second simulations need the machine's signoff")
        if not (root / config_path).is_file():
            raise RunError(f"{config_path}: no such configuration")

        # Remove every bench's earlier run
        for bench in args.benches:
            folder = run_folder(root, config_path.stem, bench)
            if folder.exists():
                say(f"removing the earlier run {folder.relative_to(root)}")
                shutil.rmtree(folder)

        # Run each bench
        for bench in args.benches:
            try:
                note = run_bench(root, config_path, bench, args.corner, args.schematic)
            except RunError as error:
                raise RunError(f"{bench} at {args.corner}: {error}") from None
            say(f"{bench} at {args.corner}: ran, {note}")
    except (RunError, OSError) as error:
        say(f"FAIL: {error}")
        return 1
    say(f"PASS: {', '.join(args.benches)} ran at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
