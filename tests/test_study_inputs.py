"""Study inputs: an empty, garbled or incomplete integrators.toml or sizes.tcl fails with the file and the key
named; the committed units are sizes.tcl's."""
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from model import kit as kitfacts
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


def copy_tree(tmp_path):
    for folder in ("model", "study", "kits", "design", "checks"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))


def run_report(tmp_path):
    return subprocess.run([sys.executable, "-m", "study.report", str(tmp_path / "out")], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)


def test_study_command_fails_without_a_traceback(tmp_path):
    """The study in a copy of the tree with SG13G2's file emptied: it stops before any work."""
    copy_tree(tmp_path)
    (tmp_path / "design" / "sg13g2" / "integrators.toml").write_text("")
    print("study: running the report on an emptied integrators.toml")
    run = run_report(tmp_path)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr, run.stderr
    assert "study: FAIL:" in run.stderr and "sg13g2/integrators.toml: missing key 'temperature_c'" in run.stderr
    assert not (tmp_path / "out").exists(), "nothing is written before the inputs are read"


# Sizes: each array's unit w and l, read by tclsh
SIZES = """set sizes [dict create]
dict set sizes capcc_int1 {groups {CSP 5 CIP 24 CSN 5 CIN 24} rows 6 cols 10 w 5.0 l 5.0}
dict set sizes capcc_int2 {groups {CSP 12 CDP 5 CIP 24 CSN 12 CDN 5 CIN 24} rows 6 cols 14 w 4.0 l 5.0}
"""


def write_sizes(tmp_path, text, kit="sky130"):
    path = tmp_path / "design" / kit / "sizes.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_good_sizes_are_read(tmp_path):
    write_sizes(tmp_path, SIZES)
    units = coefficients.read_array_units("sky130", root=tmp_path)
    assert units == {"capcc_int1": (5.0, 5.0), "capcc_int2": (4.0, 5.0)}


@pytest.mark.parametrize("text, message", [
    (SIZES.replace(" w 4.0 l 5.0", " l 5.0"), "missing key 'capcc_int2 w'"),
    (SIZES.replace(" w 5.0 l 5.0", " w 5.0"), "missing key 'capcc_int1 l'"),
    (SIZES.replace("dict set sizes capcc_int1", "dict set sizes capcc_int0"), "missing key 'capcc_int1 w'"),
    (SIZES.replace("w 4.0", "w four"), "key 'capcc_int2 w' is 'four', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w {4.0 um}"), "key 'capcc_int2 w' is '4.0 um', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w 0.0"), "key 'capcc_int2 w' is '0.0', not a length in um above 0"),
    (SIZES.replace("l 5.0}\n", "l -5.0}\n", 1), "key 'capcc_int1 l' is '-5.0', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w nan"), "key 'capcc_int2 w' is 'nan', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w Inf"), "key 'capcc_int2 w' is 'Inf', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w 1e400"), "key 'capcc_int2 w' is '1e400', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w 1e-400"), "key 'capcc_int2 w' is '1e-400', not a length in um above 0"),
    (SIZES.replace("w 4.0", "w 4_0"), "key 'capcc_int2 w' is '4_0', not a length in um above 0"),
    (SIZES.replace("dict set sizes capcc_int2 {", "dict set sizes capcc_int2 {{"), "does not load"),
    ("set other 1\n", "defines no sizes dict"),
    ("", "defines no sizes dict"),
])
def test_bad_sizes_name_file_and_key(tmp_path, text, message):
    path = write_sizes(tmp_path, text)
    with pytest.raises(coefficients.StudyInputError) as error:
        coefficients.read_array_units("sky130", root=tmp_path)
    assert str(path) in str(error.value) and message in str(error.value), str(error.value)


def test_missing_sizes_file_is_named(tmp_path):
    with pytest.raises(coefficients.StudyInputError, match="sizes.tcl: file not found"):
        coefficients.read_array_units("sky130", root=tmp_path)


def test_sizes_without_tclsh_fail(tmp_path, monkeypatch):
    write_sizes(tmp_path, SIZES)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(coefficients.StudyInputError, match="no tclsh"):
        coefficients.read_array_units("sky130", root=tmp_path)


def test_study_command_stops_on_a_garbled_unit(tmp_path):
    """The study in a copy of the tree with SG13G2's second unit garbled: it stops before any work."""
    copy_tree(tmp_path)
    path = tmp_path / "design" / "sg13g2" / "sizes.tcl"
    text = path.read_text()
    assert "rows 6 cols 14 w 5.0 l 5.0}" in text
    path.write_text(text.replace("rows 6 cols 14 w 5.0 l 5.0}", "rows 6 cols 14 w 5.0 l 5,0}"))
    print("study: running the report on a garbled sizes.tcl")
    run = run_report(tmp_path)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr, run.stderr
    assert "study: FAIL:" in run.stderr and "sg13g2/sizes.tcl: key 'capcc_int2 l' is '5,0'" in run.stderr
    assert not (tmp_path / "out").exists(), "nothing is written before the inputs are read"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_units_are_the_sizes_units(kit):
    with open(ROOT / "design" / kit / "coefficients.toml", "rb") as f:
        study = tomllib.load(f)
    units = coefficients.read_array_units(kit)
    print(f"study: {kit} units {units}")
    assert "unit_ff" not in study
    assert study["unit1_ff"] == pytest.approx(kitfacts.unit_cap_ff(kit, *units["capcc_int1"]), rel=1e-5)
    assert study["unit2_ff"] == pytest.approx(kitfacts.unit_cap_ff(kit, *units["capcc_int2"]), rel=1e-5)


def test_unit_capacitance_by_hand():
    assert kitfacts.unit_cap_ff("sky130", 5.0, 5.0) == pytest.approx(2.00 * 25 + 0.19 * 20)
    assert kitfacts.unit_cap_ff("sky130", 4.0, 5.0) == pytest.approx(2.00 * 20 + 0.19 * 18)
    assert kitfacts.unit_cap_ff("sg13g2", 5.0, 5.0) == pytest.approx(1.50 * 25 + 0.19 * 20)
    with pytest.raises(ValueError, match="not above 0"):
        kitfacts.unit_cap_ff("sky130", 0.0, 5.0)
    with pytest.raises(ValueError, match="nokit"):
        kitfacts.unit_cap_ff("nokit", 5.0, 5.0)


# Kit values: kits/<kit>.tcl read through checks/kitfacts.tcl, each a finite number

VDD_LINE = "dict set kit vdd         1.8"
DENSITY_LINE = "dict set kit cap density    {area_ff_um2 2.00 perimeter_ff_um 0.19}"


def kit_copy(tmp_path, old=None, new=None):
    """A tree of kitfacts.tcl and SKY130's kit file, one line of the kit replaced."""
    (tmp_path / "checks").mkdir()
    (tmp_path / "kits").mkdir()
    shutil.copyfile(ROOT / "checks" / "kitfacts.tcl", tmp_path / "checks" / "kitfacts.tcl")
    text = (ROOT / "kits" / "sky130.tcl").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (tmp_path / "kits" / "sky130.tcl").write_text(text)
    return tmp_path


def test_kit_values_are_read_from_a_copy(tmp_path):
    root = kit_copy(tmp_path)
    assert coefficients.read_kit("sky130", root) == (1.8, (2.0, 0.19))


@pytest.mark.parametrize("old, new, message", [
    (VDD_LINE, "dict set kit vdd 1,8", "key 'vdd' is '1,8', not a finite number"),
    (VDD_LINE, "dict set kit vdd {1.8 V}", "key 'vdd' is '1.8 V', not a finite number"),
    (VDD_LINE, "dict set kit vdd nan", "key 'vdd' is 'nan', not a finite number"),
    (VDD_LINE, "dict set kit vdd inf", "key 'vdd' is 'inf', not a finite number"),
    (VDD_LINE, "dict set kit vdd 1e400", "key 'vdd' is '1e400', not a finite number"),
    (VDD_LINE, "dict set kit vdd {}", "key 'vdd' is '', not a finite number"),
    (VDD_LINE, "dict set kit vdd 0.0", "key 'vdd' is '0.0', not above 0"),
    (VDD_LINE, "", "kit 'sky130' has no key 'vdd'"),
    (DENSITY_LINE, "dict set kit cap density {area_ff_um2 two perimeter_ff_um 0.19}",
     "key 'cap density area_ff_um2' is 'two', not a finite number"),
    (DENSITY_LINE, "dict set kit cap density {area_ff_um2 2.00 perimeter_ff_um NaN}",
     "key 'cap density perimeter_ff_um' is 'NaN', not a finite number"),
    (DENSITY_LINE, "dict set kit cap density {area_ff_um2 -inf perimeter_ff_um 0.19}",
     "key 'cap density area_ff_um2' is '-inf', not a finite number"),
    (DENSITY_LINE, "dict set kit cap density {area_ff_um2 2.00 perimeter_ff_um -0.01}",
     "key 'cap density perimeter_ff_um' is '-0.01', below 0"),
    (DENSITY_LINE, "dict set kit cap density {area_ff_um2 2.00}", "has no key 'cap density perimeter_ff_um'"),
    (VDD_LINE, "dict set kit vdd {1.8", "does not load"),
])
def test_bad_kit_value_names_the_kit_file_and_the_key(tmp_path, old, new, message):
    root = kit_copy(tmp_path, old, new)
    with pytest.raises(coefficients.StudyInputError) as error:
        coefficients.read_kit("sky130", root)
    print(error.value)
    assert str(error.value).startswith("kits/sky130.tcl: ") and message in str(error.value)


def test_unknown_kit_names_its_file(tmp_path):
    with pytest.raises(coefficients.StudyInputError, match=r"kits/nokit.tcl: unknown kit 'nokit'"):
        coefficients.read_kit("nokit", kit_copy(tmp_path))


def test_kit_values_without_tclsh_fail(tmp_path, monkeypatch):
    root = kit_copy(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kitfacts.KitError, match="kits/sky130.tcl: not read: no tclsh"):
        kitfacts.vref("sky130", root)


def test_make_study_stops_on_a_bad_kit_value(tmp_path):
    """make study in a copy of the tree with SG13G2's supply made nan: it stops before any work."""
    copy_tree(tmp_path)
    shutil.copy2(ROOT / "Makefile", tmp_path / "Makefile")
    path = tmp_path / "kits" / "sg13g2.tcl"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("dict set kit vdd"))
    path.write_text(text.replace(line, "dict set kit vdd nan"))
    before = {path: path.stat().st_mtime_ns for path in (tmp_path / "design").rglob("coefficients.toml")}
    print("study: running make study on a kit file whose vdd is nan")
    run = subprocess.run(["make", "--no-print-directory", "-o", "venv", "study", "KIT=sky130", f"PYTHON={sys.executable}"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=600)
    print(run.stdout, run.stderr)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr, run.stderr
    assert "study: FAIL: kits/sg13g2.tcl: key 'vdd' is 'nan', not a finite number" in run.stderr, run.stderr
    assert "study: sky130" not in run.stdout, "no kit's study starts before every kit's inputs are read"
    assert before and all(path.stat().st_mtime_ns == mtime for path, mtime in before.items())
