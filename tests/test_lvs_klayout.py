"""checks/lvs_klayout.sh refuses what it cannot run: a kit with no deck, a bad cell name, a missing GDS."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(*args):
    done = subprocess.run(["bash", "checks/lvs_klayout.sh", *args], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_a_kit_without_a_deck_cannot_run():
    code, out = run("nokit", "capcc_int1")
    assert code == 2 and "no KLayout LVS deck" in out


def test_missing_arguments_cannot_run():
    code, out = run("sg13g2")
    assert code == 2 and "usage" in out


@pytest.mark.parametrize("cell,message", [("../x", "bad cell name"), ("no_such_cell", "no build/sg13g2/gds")])
def test_a_cell_it_cannot_find_is_an_error_not_a_match(cell, message):
    code, out = run("sg13g2", cell)
    assert code == 2 and message in out and ": match" not in out
