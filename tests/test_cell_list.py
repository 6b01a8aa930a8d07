"""Cell list: the cell scripts under layout/cells are the one list; the primitives and modulator signoff
configurations hold the same cells between them, but for the modulator's top cell, which has no script yet."""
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


# Cells that a configuration lists before they have a script: the modulator's top cell.
NO_SCRIPT_YET = {"dsm2"}


def configuration_cells(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as f:
        return tomllib.load(f)["library"]["cells"]


@pytest.mark.parametrize("kit", KITS)
def test_signoff_configurations_list_every_cell_script(kit):
    primitives = configuration_cells(f"primitives-{kit}")
    modulator = configuration_cells(f"dsm2-{kit}")
    print(f"{kit}: {len(primitives)} primitive cells, modulator cells {' '.join(modulator)}")
    assert len(set(primitives)) == len(primitives) and len(set(modulator)) == len(modulator)
    assert NO_SCRIPT_YET <= set(modulator)
    assert sorted((set(primitives) | set(modulator)) - NO_SCRIPT_YET) == script_cells()


def test_makefile_takes_the_cells_from_the_scripts():
    assert make_cells() == script_cells()


@pytest.mark.parametrize("cell", script_cells())
def test_every_cell_script_declares_its_structure(cell):
    text = (ROOT / "layout" / "cells" / f"{cell}.tcl").read_text()
    lines = re.findall(r"^# structure: (.+)$", text, re.MULTILINE)
    assert len(lines) == 1, f"{cell}: expected one '# structure:' line, found {len(lines)}"
