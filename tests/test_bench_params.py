"""Bench values: each kit's design/<kit>/bench.param holds the unit counts that sizes.tcl draws and the
study chose, for both integrator arrays, the OTA's allowance on each summing node and the cycles before the
modulator's records start, which the cmfb_start row takes as its bound; every deck a configuration names
exists, and no deck under benches/ names a kit."""
import pathlib
import re
import subprocess
import tomllib

import pytest

import benchscripts

# Read ngspice numbers as the hand calculation of the feedback factor does
spice_number = benchscripts.load("beta_by_hand").spice_number

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = sorted(p.stem for p in (ROOT / "kits").glob("*.tcl"))
CONFIGS = sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))

PARAM_LINE = re.compile(r"\.(param|csparam)\s+(\w+)\s*=\s*(\{[^{}]*\}|\S+)\s*$", re.IGNORECASE)

# Each array's bench counts and the groups, P and N side, that draw each one
ARRAYS = {
    "capcc_int1": {"cs1": ("CSP", "CSN"), "ci1": ("CIP", "CIN")},
    "capcc_int2": {"cs2": ("CSP", "CSN"), "cd2": ("CDP", "CDN"), "ci2": ("CIP", "CIN")},
}
# The OTA's allowance on each integrator's summing nodes, in fF, whole tens
ALLOWANCES = ("ota_allowance_int1_ff", "ota_allowance_int2_ff")
# The settling the modulator's benches allow before their records start, in clock cycles, and the row held to it
RECORD_START = "record_start_cycles"
RECORD_START_ROW = "cmfb_start"


class BenchValueError(Exception):
    """A bench value file, sizes file or study file that cannot be read as expected."""


def read_bench_params(path):
    """Every .param and .csparam value of a bench value file, by name."""
    values = {}
    lines = pathlib.Path(path).read_text().splitlines()

    # Demand a title comment
    if not lines or not lines[0].startswith("*"):
        raise BenchValueError(f"{path}: line 1 is not a title comment ('* ...')")

    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = PARAM_LINE.fullmatch(stripped)
        if not match:
            raise BenchValueError(f"{path}: line {number}: not a '.param NAME = VALUE' line: {stripped!r}")
        name, text = match.group(2), match.group(3)

        # Keep an expression in braces as its text: ngspice evaluates it in each run
        if text.startswith("{") and text.endswith("}") and len(text) > 2:
            value = text
        else:
            value = spice_number(text)
        if value is None:
            raise BenchValueError(f"{path}: {name}: value {text!r} is not a number or a {{expression}}")
        if name in values and values[name] != value:
            raise BenchValueError(f"{path}: {name}: set twice, to {values[name]} and {value}")
        values[name] = value
    return values


def whole_number(params, key, path, unit):
    """A count from a bench value file: present, whole and positive."""
    if key not in params:
        raise BenchValueError(f"{path}: {key}: missing")
    value = params[key]
    if isinstance(value, str):
        raise BenchValueError(f"{path}: {key}: value {value!r} is not a number")
    if value != int(value) or value < 1:
        raise BenchValueError(f"{path}: {key}: {value} is not a whole number of {unit}")
    return int(value)


def unit_count(params, key, path):
    """A unit count from a bench value file."""
    return whole_number(params, key, path, "units")


def bench_counts(path, cell="capcc_int1"):
    """One array's unit counts in a bench value file, by the study's key (cs1, ci1, ...)."""
    params = read_bench_params(path)
    return {key: unit_count(params, f"{key}_units", path) for key in ARRAYS[cell]}


def allowances(path):
    """The OTA's allowance on each integrator's summing nodes: present, positive, whole tens of fF."""
    params = read_bench_params(path)
    found = {}
    for key in ALLOWANCES:
        if key not in params:
            raise BenchValueError(f"{path}: {key}: missing")
        value = params[key]
        if isinstance(value, str):
            raise BenchValueError(f"{path}: {key}: value {value!r} is not a number")
        if value <= 0 or value % 10:
            raise BenchValueError(f"{path}: {key}: {value} is not a positive whole number of tens of fF")
        found[key] = value
    return found


def record_start(path):
    """The cycles before the modulator's records start: present, whole and positive."""
    return whole_number(read_bench_params(path), RECORD_START, path, "cycles")


def record_start_rows(config_path, root):
    """(row, its max, the kit's record_start_cycles) for every cmfb_start row of a configuration."""
    config = load_config(config_path)
    found = []
    for spec in config.get("spec", []):
        if spec.get("name") != RECORD_START_ROW:
            continue
        includes = config.get("spice", {}).get("include", [])
        if len(includes) != 1:
            raise BenchValueError(f"{config_path}: row {RECORD_START_ROW} needs one bench value file, not {includes}")
        found.append((spec["name"], spec.get("max"), record_start(root / includes[0])))
    return found


def sizes_groups(path, cell="capcc_int1"):
    """One integrator array's groups in a sizes.tcl, read by tclsh."""
    script = f"source {{{path}}}; puts [dict get [dict get $sizes {cell}] groups]"
    run = subprocess.run(["tclsh"], input=script + "\n", capture_output=True, text=True)
    words = run.stdout.split()
    if run.returncode != 0 or not words or len(words) % 2:
        raise BenchValueError(f"{path}: {cell} groups not read: {run.stderr.strip() or run.stdout.strip()}")
    groups = {}
    for name, text in zip(words[::2], words[1::2]):
        if not text.isdigit():
            raise BenchValueError(f"{path}: {cell} group {name}: {text!r} is not a unit count")
        groups[name] = int(text)
    for name in sorted(name for sides in ARRAYS[cell].values() for name in sides):
        if name not in groups:
            raise BenchValueError(f"{path}: {cell} group {name}: missing")
    return groups


def study_counts(path, cell="capcc_int1"):
    """One array's [counts] (cs1 and ci1, or cs2, cd2 and ci2) of a study's coefficients.toml."""
    try:
        with open(path, "rb") as f:
            study = tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise BenchValueError(f"{path}: not read as TOML: {error}") from error
    counts = study.get("counts", {})
    result = {}
    for key in ARRAYS[cell]:
        if not isinstance(counts.get(key), int) or isinstance(counts.get(key), bool):
            raise BenchValueError(f"{path}: [counts] {key}: missing or not a whole number")
        result[key] = counts[key]
    return result


def count_mismatches(bench, groups, study, cell="capcc_int1"):
    """Every place where the bench's unit counts differ from the drawn groups, either side, or the study's
    counts."""
    pairs = [(key, group) for key, sides in ARRAYS[cell].items() for group in sides]
    found = [f"bench.param {key} {bench[key]} against sizes.tcl {group} {groups[group]}"
             for key, group in pairs if bench[key] != groups[group]]
    found += [f"bench.param {key} {bench[key]} against the study's {key} {study[key]}"
              for key in ARRAYS[cell] if bench[key] != study[key]]
    return found


def load_config(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise BenchValueError(f"{path}: not read as TOML: {error}") from error


def missing_files(config_path, root):
    """Decks and spice includes that a configuration names and that do not exist under root."""
    config = load_config(config_path)
    named = [bench["deck"] for bench in config.get("bench", []) if "deck" in bench]
    named += config.get("spice", {}).get("include", [])
    return [name for name in named if not (root / name).is_file()]


def decks_naming_a_kit(benches, kits):
    """(deck, kit) for every file under benches whose path or text names a kit."""
    if not kits:
        raise BenchValueError("no kit to look for")
    found = []
    for deck in sorted(p for p in benches.rglob("*") if p.is_file()):
        words = (str(deck.relative_to(benches)) + "\n" + deck.read_text()).lower()
        found += [(deck, kit) for kit in kits if kit.lower() in words]
    return found


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


GOOD_PARAMS = "* nokit bench values\n\n* Take the sampling units\n.csparam cs1_units = 5\n.csparam ci1_units = 24\n.param pair_tail_current = 20u\n"


# The project's own files

def test_every_kit_has_bench_values():
    assert KITS, "no kits/*.tcl"
    for kit in KITS:
        print(f"bench values of {kit}")
        assert (ROOT / "design" / kit / "bench.param").is_file(), f"design/{kit}/bench.param missing"


@pytest.mark.parametrize("cell", sorted(ARRAYS))
@pytest.mark.parametrize("kit", KITS)
def test_bench_unit_counts_equal_sizes_and_study(kit, cell):
    folder = ROOT / "design" / kit
    bench = bench_counts(folder / "bench.param", cell)
    print(f"{kit} {cell}: bench.param {bench}")
    groups = sizes_groups(folder / "sizes.tcl", cell)
    study = study_counts(folder / "coefficients.toml", cell)
    assert count_mismatches(bench, groups, study, cell) == []


@pytest.mark.parametrize("kit", KITS)
def test_bench_values_declare_the_otas_allowance(kit):
    found = allowances(ROOT / "design" / kit / "bench.param")
    print(f"{kit}: {found}")
    assert sorted(found) == sorted(ALLOWANCES)


@pytest.mark.parametrize("kit", KITS)
def test_bench_values_declare_the_records_start(kit):
    cycles = record_start(ROOT / "design" / kit / "bench.param")
    print(f"{kit}: {RECORD_START} = {cycles}")


def test_the_cmfb_start_rows_take_the_records_start_as_their_bound():
    rows = [(config.name, *row) for config in CONFIGS for row in record_start_rows(config, ROOT)]
    print(rows)
    assert rows, f"no configuration has a {RECORD_START_ROW} row"
    for config, name, bound, cycles in rows:
        assert bound == cycles, f"{config}: row {name} max {bound} against {RECORD_START} {cycles}"


@pytest.mark.parametrize("config", CONFIGS, ids=lambda p: p.name)
def test_every_deck_a_configuration_names_exists(config):
    assert missing_files(config, ROOT) == []


@pytest.mark.parametrize("config", CONFIGS, ids=lambda p: p.name)
def test_benches_read_their_own_kits_values(config):
    settings = load_config(config)
    if not settings.get("bench"):
        return
    schematic = settings["library"]["schematic"]
    kit = pathlib.PurePosixPath(schematic).parts[1]
    assert settings.get("spice", {}).get("include") == [f"design/{kit}/bench.param"], (
        f"{config.name}: its decks need design/{kit}/bench.param, the kit of its schematics ({schematic})")


def test_no_deck_names_a_kit():
    assert list((ROOT / "benches").rglob("*.sp")), "no deck under benches/"
    assert decks_naming_a_kit(ROOT / "benches", KITS) == []


# Made-up bench value files

def test_reads_values_and_suffixes(tmp_path):
    params = read_bench_params(write(tmp_path / "bench.param", GOOD_PARAMS))
    assert params == {"cs1_units": 5, "ci1_units": 24, "pair_tail_current": pytest.approx(20e-6)}
    assert spice_number("2meg") == 2e6 and spice_number("1.5m") == pytest.approx(1.5e-3)
    assert spice_number("1e-3") == 1e-3 and spice_number("five") is None and spice_number("5x") is None


def test_expression_kept_as_text(tmp_path):
    params = read_bench_params(write(tmp_path / "bench.param", GOOD_PARAMS + ".param half = {vdd / 2}\n"))
    assert params["half"] == "{vdd / 2}"


@pytest.mark.parametrize("garbled", ["{}", "{vdd", "vdd}"])
def test_garbled_expression_fails(tmp_path, garbled):
    path = write(tmp_path / "bench.param", GOOD_PARAMS + f".param half = {garbled}\n")
    with pytest.raises(BenchValueError, match=r": half: value .* is not a number or a \{expression\}"):
        read_bench_params(path)


def test_missing_count_names_file_and_key(tmp_path):
    path = write(tmp_path / "bench.param", GOOD_PARAMS.replace(".csparam ci1_units = 24\n", ""))
    with pytest.raises(BenchValueError, match=rf"{re.escape(str(path))}: ci1_units: missing"):
        bench_counts(path)


@pytest.mark.parametrize("garbled", ["five", "5x", "2..4", "{cs1}", "''"])
def test_garbled_count_names_file_and_key(tmp_path, garbled):
    path = write(tmp_path / "bench.param", GOOD_PARAMS.replace("cs1_units = 5", f"cs1_units = {garbled}"))
    with pytest.raises(BenchValueError, match=rf"{re.escape(str(path))}: cs1_units: value .* is not a number"):
        bench_counts(path)


@pytest.mark.parametrize("value", ["5.5", "0", "-5"])
def test_count_that_is_no_whole_unit_fails(tmp_path, value):
    path = write(tmp_path / "bench.param", GOOD_PARAMS.replace("cs1_units = 5", f"cs1_units = {value}"))
    with pytest.raises(BenchValueError, match=r": cs1_units: .* is not a whole number of units"):
        bench_counts(path)


def test_line_without_value_fails(tmp_path):
    path = write(tmp_path / "bench.param", GOOD_PARAMS.replace("cs1_units = 5", "cs1_units 5"))
    with pytest.raises(BenchValueError, match=rf"{re.escape(str(path))}: line 4: not a"):
        bench_counts(path)


def test_other_line_fails(tmp_path):
    path = write(tmp_path / "bench.param", GOOD_PARAMS + "R1 a 0 1k\n")
    with pytest.raises(BenchValueError, match=r"line 7: not a '.param"):
        read_bench_params(path)


def test_title_must_be_a_comment(tmp_path):
    path = write(tmp_path / "bench.param", "nokit bench values\n" + GOOD_PARAMS)
    with pytest.raises(BenchValueError, match="line 1 is not a title comment"):
        read_bench_params(path)


def test_count_set_twice_to_two_values_fails(tmp_path):
    path = write(tmp_path / "bench.param", GOOD_PARAMS + ".param cs1_units = 6\n")
    with pytest.raises(BenchValueError, match=r": cs1_units: set twice, to 5.0 and 6.0"):
        read_bench_params(path)


def test_empty_file_fails(tmp_path):
    with pytest.raises(BenchValueError, match="line 1 is not a title comment"):
        read_bench_params(write(tmp_path / "bench.param", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_bench_params(tmp_path / "bench.param")


# Made-up sizes and study files

SIZES = "set sizes [dict create]\ndict set sizes capcc_int1 {groups {CSP 5 CIP 24 CSN 5 CIN 24} rows 6 cols 10}\n"
STUDY = "[counts]\ncs1 = 5\nci1 = 24\n"
EQUAL = {"cs1": 5, "ci1": 24}
GROUPS = {"CSP": 5, "CIP": 24, "CSN": 5, "CIN": 24}


def test_sizes_read_through_tclsh(tmp_path):
    assert sizes_groups(write(tmp_path / "sizes.tcl", SIZES)) == GROUPS


def test_sizes_without_the_array_fails(tmp_path):
    path = write(tmp_path / "sizes.tcl", "set sizes [dict create]\n")
    with pytest.raises(BenchValueError, match=rf"{re.escape(str(path))}: capcc_int1 groups not read"):
        sizes_groups(path)


def test_sizes_without_a_group_fails(tmp_path):
    path = write(tmp_path / "sizes.tcl", SIZES.replace(" CIN 24", ""))
    with pytest.raises(BenchValueError, match=r"capcc_int1 group CIN: missing"):
        sizes_groups(path)


def test_sizes_with_garbled_count_fails(tmp_path):
    path = write(tmp_path / "sizes.tcl", SIZES.replace("CIP 24", "CIP 2x4"))
    with pytest.raises(BenchValueError, match=r"capcc_int1 group CIP: '2x4' is not a unit count"):
        sizes_groups(path)


def test_study_counts_read(tmp_path):
    assert study_counts(write(tmp_path / "coefficients.toml", STUDY)) == EQUAL


@pytest.mark.parametrize("text, key", [(STUDY.replace("ci1 = 24\n", ""), "ci1"), (STUDY.replace("24", '"24"'), "ci1"),
                                       (STUDY.replace("5", "5.0"), "cs1"), ("[scaled]\na1 = 0.2\n", "cs1")])
def test_study_without_count_names_file_and_key(tmp_path, text, key):
    path = write(tmp_path / "coefficients.toml", text)
    with pytest.raises(BenchValueError, match=rf"{re.escape(str(path))}: \[counts\] {key}: missing"):
        study_counts(path)


def test_garbled_study_fails(tmp_path):
    path = write(tmp_path / "coefficients.toml", "[counts\ncs1 = 5\n")
    with pytest.raises(BenchValueError, match="not read as TOML"):
        study_counts(path)


def test_equal_counts_pass():
    assert count_mismatches(EQUAL, GROUPS, EQUAL) == []


@pytest.mark.parametrize("step", [1, -1])
def test_bench_one_unit_off_sizes_and_study_fails(step):
    bench = {"cs1": 5 + step, "ci1": 24}
    found = count_mismatches(bench, GROUPS, EQUAL)
    assert len(found) == 3 and all("cs1" in line for line in found), found


@pytest.mark.parametrize("step", [1, -1])
def test_one_drawn_group_one_unit_off_fails(step):
    found = count_mismatches(EQUAL, {**GROUPS, "CIN": 24 + step}, EQUAL)
    assert found == [f"bench.param ci1 24 against sizes.tcl CIN {24 + step}"]


@pytest.mark.parametrize("step", [1, -1])
def test_study_one_unit_off_fails(step):
    found = count_mismatches(EQUAL, GROUPS, {"cs1": 5, "ci1": 24 + step})
    assert found == [f"bench.param ci1 24 against the study's ci1 {24 + step}"]


# The second array's made-up counts

SIZES2 = SIZES + "dict set sizes capcc_int2 {groups {CSP 12 CDP 5 CIP 24 CSN 12 CDN 5 CIN 24} rows 6 cols 14}\n"
STUDY2 = STUDY + "cs2 = 12\ncd2 = 5\nci2 = 24\n"
EQUAL2 = {"cs2": 12, "cd2": 5, "ci2": 24}
GROUPS2 = {"CSP": 12, "CDP": 5, "CIP": 24, "CSN": 12, "CDN": 5, "CIN": 24}
PARAMS2 = GOOD_PARAMS + ".csparam cs2_units = 12\n.csparam cd2_units = 5\n.csparam ci2_units = 24\n"


def test_second_array_read_from_every_file(tmp_path):
    assert bench_counts(write(tmp_path / "bench.param", PARAMS2), "capcc_int2") == EQUAL2
    assert sizes_groups(write(tmp_path / "sizes.tcl", SIZES2), "capcc_int2") == GROUPS2
    assert study_counts(write(tmp_path / "coefficients.toml", STUDY2), "capcc_int2") == EQUAL2
    assert count_mismatches(EQUAL2, GROUPS2, EQUAL2, "capcc_int2") == []


def test_second_array_missing_from_sizes_fails(tmp_path):
    path = write(tmp_path / "sizes.tcl", SIZES)
    with pytest.raises(BenchValueError, match=r"capcc_int2 groups not read"):
        sizes_groups(path, "capcc_int2")


def test_second_array_without_its_dac_group_fails(tmp_path):
    path = write(tmp_path / "sizes.tcl", SIZES2.replace(" CDN 5", ""))
    with pytest.raises(BenchValueError, match=r"capcc_int2 group CDN: missing"):
        sizes_groups(path, "capcc_int2")


def test_second_array_count_missing_from_bench_fails(tmp_path):
    path = write(tmp_path / "bench.param", PARAMS2.replace(".csparam cd2_units = 5\n", ""))
    with pytest.raises(BenchValueError, match=r": cd2_units: missing"):
        bench_counts(path, "capcc_int2")


def test_second_array_count_missing_from_study_fails(tmp_path):
    path = write(tmp_path / "coefficients.toml", STUDY2.replace("ci2 = 24\n", ""))
    with pytest.raises(BenchValueError, match=r"\[counts\] ci2: missing"):
        study_counts(path, "capcc_int2")


@pytest.mark.parametrize("key", ["cs2", "cd2", "ci2"])
@pytest.mark.parametrize("step", [1, -1])
def test_second_array_bench_one_unit_off_fails(key, step):
    found = count_mismatches({**EQUAL2, key: EQUAL2[key] + step}, GROUPS2, EQUAL2, "capcc_int2")
    assert len(found) == 3 and all(key in line for line in found), found


@pytest.mark.parametrize("group", sorted(GROUPS2))
def test_second_array_one_drawn_group_one_unit_off_fails(group):
    found = count_mismatches(EQUAL2, {**GROUPS2, group: GROUPS2[group] + 1}, EQUAL2, "capcc_int2")
    assert len(found) == 1 and f"sizes.tcl {group} {GROUPS2[group] + 1}" in found[0], found


def test_second_array_study_one_unit_off_fails():
    found = count_mismatches(EQUAL2, GROUPS2, {**EQUAL2, "cd2": 6}, "capcc_int2")
    assert found == ["bench.param cd2 5 against the study's cd2 6"]


# Made-up allowances

ALLOWED = GOOD_PARAMS + ".param ota_allowance_int1_ff = 80\n.param ota_allowance_int2_ff = 90\n"


def test_allowances_read(tmp_path):
    found = allowances(write(tmp_path / "bench.param", ALLOWED))
    assert found == {"ota_allowance_int1_ff": 80, "ota_allowance_int2_ff": 90}


def test_missing_allowance_fails(tmp_path):
    path = write(tmp_path / "bench.param", ALLOWED.replace(".param ota_allowance_int2_ff = 90\n", ""))
    with pytest.raises(BenchValueError, match=r": ota_allowance_int2_ff: missing"):
        allowances(path)


@pytest.mark.parametrize("value", ["85", "0", "-10", "10.5"])
def test_allowance_that_is_no_whole_ten_fails(tmp_path, value):
    path = write(tmp_path / "bench.param", ALLOWED.replace("int1_ff = 80", f"int1_ff = {value}"))
    with pytest.raises(BenchValueError, match=r": ota_allowance_int1_ff: .* is not a positive whole number"):
        allowances(path)


# Made-up records' starts

def test_records_start_read(tmp_path):
    assert record_start(write(tmp_path / "bench.param", GOOD_PARAMS + ".param record_start_cycles = 20\n")) == 20


def test_missing_records_start_fails(tmp_path):
    with pytest.raises(BenchValueError, match=r": record_start_cycles: missing"):
        record_start(write(tmp_path / "bench.param", GOOD_PARAMS))


@pytest.mark.parametrize("value, message", [("20.5", "is not a whole number"), ("0", "is not a whole number"),
                                            ("-20", "is not a whole number"), ("{2 * 10}", "is not a number")])
def test_records_start_that_is_no_whole_count_fails(tmp_path, value, message):
    path = write(tmp_path / "bench.param", GOOD_PARAMS + f".param record_start_cycles = {value}\n")
    with pytest.raises(BenchValueError, match=rf": record_start_cycles: .*{message}"):
        record_start(path)


def start_config(tmp_path, bound):
    write(tmp_path / "design" / "nokit" / "bench.param", GOOD_PARAMS + ".param record_start_cycles = 20\n")
    return write(tmp_path / "signoff" / "nokit.toml",
                 '[spice]\ninclude = ["design/nokit/bench.param"]\n'
                 f'[[spec]]\nname = "cmfb_start"\nfigure = "cmfb_start.cmfb_start_cycles"\nmax = {bound}\n'
                 '[[spec]]\nname = "other"\nfigure = "other.x"\nmax = 5\n')


@pytest.mark.parametrize("bound", [19, 21])
def test_a_row_one_cycle_off_the_records_start_is_found(tmp_path, bound):
    assert record_start_rows(start_config(tmp_path, bound), tmp_path) == [("cmfb_start", bound, 20)]


def test_a_row_at_the_records_start_matches(tmp_path):
    assert record_start_rows(start_config(tmp_path, 20), tmp_path) == [("cmfb_start", 20, 20)]


def test_a_row_without_a_bench_value_file_fails(tmp_path):
    config = write(tmp_path / "signoff" / "nokit.toml", '[[spec]]\nname = "cmfb_start"\nmax = 20\n')
    with pytest.raises(BenchValueError, match="needs one bench value file"):
        record_start_rows(config, tmp_path)


# Made-up configurations and decks

def test_configuration_naming_a_missing_deck_fails(tmp_path):
    write(tmp_path / "benches" / "here.sp", "here\n.end\n")
    config = write(tmp_path / "signoff" / "nokit.toml",
                   '[spice]\ninclude = ["design/nokit/bench.param"]\n'
                   '[[bench]]\nname = "here"\ndeck = "benches/here.sp"\n'
                   '[[bench]]\nname = "gone"\ndeck = "benches/gone.sp"\n')
    assert missing_files(config, tmp_path) == ["benches/gone.sp", "design/nokit/bench.param"]


def test_configuration_naming_existing_files_passes(tmp_path):
    write(tmp_path / "benches" / "here.sp", "here\n.end\n")
    config = write(tmp_path / "signoff" / "nokit.toml", '[[bench]]\nname = "here"\ndeck = "benches/here.sp"\n')
    assert missing_files(config, tmp_path) == []


def test_garbled_configuration_fails(tmp_path):
    config = write(tmp_path / "signoff" / "nokit.toml", '[[bench]\nname = "here"\n')
    with pytest.raises(BenchValueError, match="nokit.toml: not read as TOML"):
        missing_files(config, tmp_path)


def test_deck_naming_a_kit_in_its_text_or_path_is_found(tmp_path):
    text = write(tmp_path / "benches" / "text.sp", "text: values of design/NOKIT/bench.param\n.end\n")
    folder = write(tmp_path / "benches" / "nokit" / "folder.sp", "folder\n.end\n")
    write(tmp_path / "benches" / "clean.sp", "clean\n.end\n")
    assert decks_naming_a_kit(tmp_path / "benches", ["nokit"]) == [(folder, "nokit"), (text, "nokit")]


def test_no_kit_to_look_for_fails(tmp_path):
    with pytest.raises(BenchValueError, match="no kit"):
        decks_naming_a_kit(tmp_path, [])
