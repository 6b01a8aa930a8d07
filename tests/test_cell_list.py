"""Cell list: the cell scripts under layout/cells are the one list; the signoff configurations hold the same."""
import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


def script_cells():
    return sorted(p.stem for p in (ROOT / "layout" / "cells").glob("*.tcl"))


def make_cells():
    """The Makefile's CELLS, as make itself expands it."""
    run = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "print-cells"],
                         cwd=ROOT, input="print-cells:\n\t@echo $(CELLS)\n", capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.split()


@pytest.mark.parametrize("kit", KITS)
def test_signoff_configuration_lists_every_cell_script(kit):
    with open(ROOT / "signoff" / f"primitives-{kit}.toml", "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    assert sorted(cells) == script_cells()


def test_makefile_takes_the_cells_from_the_scripts():
    assert make_cells() == script_cells()


@pytest.mark.parametrize("cell", script_cells())
def test_every_cell_script_declares_its_structure(cell):
    text = (ROOT / "layout" / "cells" / f"{cell}.tcl").read_text()
    lines = re.findall(r"^# structure: (.+)$", text, re.MULTILINE)
    assert len(lines) == 1, f"{cell}: expected one '# structure:' line, found {len(lines)}"
