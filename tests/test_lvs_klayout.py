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
