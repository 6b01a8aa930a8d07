"""checks/lvs_klayout.sh refuses what it cannot run: an unknown kit, a kit with no deck, a bad cell name,
a missing or empty GDS, a deck that fails."""
import os
import pathlib
import subprocess

import klayout.db as db

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(*args):
    done = subprocess.run(["bash", "checks/lvs_klayout.sh", *args], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_an_unknown_kit_is_called_unknown():
    code, out = run("nokit", "capcc_int1")
    assert code == 2 and "unknown kit 'nokit'" in out and "sg13g2 sky130" in out, out


def test_a_kit_without_a_deck_cannot_run():
    code, out = run("sky130", "capcc_int1")
    assert code == 2 and "kit 'sky130' has no KLayout LVS deck" in out, out


def test_missing_arguments_cannot_run():
    code, out = run("sg13g2")
    assert code == 2 and "usage" in out


@pytest.mark.parametrize("cell,message", [("../x", "bad cell name"), ("no_such_cell", "no build/sg13g2/gds")])
def test_a_cell_it_cannot_find_is_an_error_not_a_match(cell, message):
    code, out = run("sg13g2", cell)
    assert code == 2 and message in out and ": match" not in out


def test_a_schematic_one_size_off_is_a_mismatch(tmp_path):
    # A copy of what the script reads, with the nfet's width changed in the schematic only.
    for folder in ("checks", "kits"):
        subprocess.run(["cp", "-r", str(ROOT / folder), str(tmp_path / folder)], check=True)
    (tmp_path / "design" / "sg13g2").mkdir(parents=True)
    (tmp_path / "build" / "sg13g2" / "gds").mkdir(parents=True)
    gds = ROOT / "build" / "sg13g2" / "gds" / "guardring_nfet.gds"
    if not gds.exists():
        subprocess.run(["make", "-s", "layout", "KIT=sg13g2"], cwd=ROOT, check=True)
    (tmp_path / "build" / "sg13g2" / "gds" / "guardring_nfet.gds").write_bytes(gds.read_bytes())
    schematic = (ROOT / "design" / "sg13g2" / "guardring_nfet.spice").read_text()
    assert "w=2u" in schematic
    (tmp_path / "design" / "sg13g2" / "guardring_nfet.spice").write_text(schematic.replace("w=2u", "w=3u"))
    done = subprocess.run(["bash", "checks/lvs_klayout.sh", "sg13g2", "guardring_nfet"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "MISMATCH" in done.stdout, done.stdout + done.stderr


def copy_of_the_script(tmp_path, cell="guardring_nfet"):
    """The script, the kit files and one SG13G2 cell's schematic in a scratch tree; returns the GDS path."""
    for folder in ("checks", "kits"):
        subprocess.run(["cp", "-r", str(ROOT / folder), str(tmp_path / folder)], check=True)
    (tmp_path / "design" / "sg13g2").mkdir(parents=True)
    (tmp_path / "build" / "sg13g2" / "gds").mkdir(parents=True)
    schematic = ROOT / "design" / "sg13g2" / f"{cell}.spice"
    (tmp_path / "design" / "sg13g2" / f"{cell}.spice").write_text(schematic.read_text())
    return tmp_path / "build" / "sg13g2" / "gds" / f"{cell}.gds"


def test_an_empty_top_cell_is_named(tmp_path):
    gds = copy_of_the_script(tmp_path)
    layout = db.Layout()
    layout.create_cell("guardring_nfet")
    layout.write(str(gds))
    done = subprocess.run(["bash", "checks/lvs_klayout.sh", "sg13g2", "guardring_nfet"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "top cell guardring_nfet" in done.stdout and "is empty" in done.stdout, done.stdout


def test_a_gds_without_the_cell_is_named(tmp_path):
    gds = copy_of_the_script(tmp_path)
    layout = db.Layout()
    other = layout.create_cell("other")
    other.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(gds))
    done = subprocess.run(["bash", "checks/lvs_klayout.sh", "sg13g2", "guardring_nfet"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "cell guardring_nfet is not in" in done.stdout, done.stdout


def test_a_failing_deck_shows_its_last_lines(tmp_path):
    """A stand-in deck under a scratch PDK_ROOT that fails the way a Python deck does."""
    gds = copy_of_the_script(tmp_path)
    built = ROOT / "build" / "sg13g2" / "gds" / "guardring_nfet.gds"
    if not built.exists():
        subprocess.run(["make", "-s", "layout", "KIT=sg13g2"], cwd=ROOT, check=True)
    gds.write_bytes(built.read_bytes())
    deck_path = subprocess.run(["tclsh", "checks/kitfacts.tcl", "sg13g2", "klayout_lvs"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    deck = tmp_path / "pdk" / deck_path
    deck.parent.mkdir(parents=True)
    deck.write_text('import sys\nprint("reading layout")\nprint("Traceback (most recent call last):")\n'
                    'print("ValueError: stand-in deck failure")\nsys.exit(1)\n')
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "pdk")}
    done = subprocess.run(["bash", "checks/lvs_klayout.sh", "sg13g2", "guardring_nfet"], cwd=tmp_path,
                          capture_output=True, text=True, env=env)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "deck exited 1; last lines:" in done.stdout and "ValueError: stand-in deck failure" in done.stdout, done.stdout
