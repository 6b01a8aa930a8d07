"""Study inputs: an empty, garbled or incomplete integrators.toml fails with the file and the key named."""
import pathlib
import shutil
import subprocess
import sys

import pytest

from study import coefficients

ROOT = pathlib.Path(__file__).resolve().parents[1]
GOOD = """temperature_c = 27
leak = 0.999
gain = 1.0
sign = 1.0
offset = 0.0
curve = []
limits_vref = 0.8
"""


def write(tmp_path, text, kit="sky130"):
    path = tmp_path / "design" / kit / "integrators.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_good_file_is_read(tmp_path):
    write(tmp_path, GOOD)
    a = coefficients.read_integrators("sky130", root=tmp_path)
    assert a.leak == 0.999 and a.limits_vref == 0.8 and a.curve == ()


@pytest.mark.parametrize("text, message", [
    ("", "missing key 'temperature_c'"),
    (GOOD.replace("leak = 0.999\n", ""), "missing key 'leak'"),
    (GOOD.replace("gain = 1.0", "gain = \"one\""), "key 'gain' is 'one', not a number"),
    (GOOD.replace("curve = []", "curve = [0.1, \"x\"]"), "key 'curve' is [0.1, 'x'], not a list of numbers"),
    (GOOD.replace("sign = 1.0", "sign = true"), "key 'sign' is True, not a number"),
    (GOOD.replace("offset = 0.0", "offset = nan"), "key 'offset' is nan, not a number"),
    (GOOD.replace("limits_vref = 0.8", "limits_vref = 0.0"), "key 'limits_vref' is 0, not above 0"),
    (GOOD + "leek = 0.5\n", "unknown key(s) leek"),
    ("leak = = 0.9\n", "not readable as TOML"),
])
def test_bad_file_names_file_and_key(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(coefficients.StudyInputError) as error:
        coefficients.read_integrators("sky130", root=tmp_path)
    assert str(path) in str(error.value) and message in str(error.value), str(error.value)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(coefficients.StudyInputError, match="integrators.toml: file not found"):
        coefficients.read_integrators("sky130", root=tmp_path)


def test_study_command_fails_without_a_traceback(tmp_path):
    """The study in a copy of the tree with SG13G2's file emptied: it stops before any work."""
    for folder in ("model", "study", "kits", "design", "checks"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "design" / "sg13g2" / "integrators.toml").write_text("")
    print("study: running the report on an emptied integrators.toml")
    run = subprocess.run([sys.executable, "-m", "study.report", str(tmp_path / "out")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr, run.stderr
    assert "study: FAIL:" in run.stderr and "sg13g2/integrators.toml: missing key 'temperature_c'" in run.stderr
    assert not (tmp_path / "out").exists(), "nothing is written before the inputs are read"
