"""Makefile inputs: an unknown kit stops every target before any work, naming the kit and the kits there are."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make(*args):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("target", ["study", "layout", "check-structure", "signoff", "lvs-klayout", "test", "clean"])
def test_unknown_kit_stops_every_target(target):
    run = make("-n", target, "KIT=nokit")
    assert run.returncode != 0
    assert "unknown kit 'nokit'" in run.stderr and "sg13g2 sky130" in run.stderr, run.stderr
    assert run.stdout == "", "no recipe line may run or print before the kit is refused"


@pytest.mark.parametrize("kit", ["", "sky130 sg13g2"])
def test_empty_or_double_kit_stops(kit):
    run = make("-n", "layout", f"KIT={kit}")
    assert run.returncode != 0 and "unknown kit" in run.stderr, run.stderr


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_known_kit_is_taken(kit):
    run = make("-n", "layout", f"KIT={kit}")
    assert run.returncode == 0, run.stderr
