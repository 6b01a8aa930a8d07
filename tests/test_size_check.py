"""Size checks: a size in design/<kit>/sizes.tcl that the kit's generators would not draw as given stops the
layout build and the netlisting before any work, with a message that names the file and the key, and sizes
at the kit's limits pass and draw. Each case works in a copy of kits/, design/, layout/ and xschem/. The limit
cases run the one check in plain tclsh through xschem/device_lines.tcl; the others build in Magic and
netlist in xschem. Without PDK_ROOT, Magic or xschem those cases fail."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

import builtcells

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
FOLDERS = ("kits", "design", "layout", "xschem")


def kit_fact(kit, *keys):
    run = subprocess.run(["tclsh", str(ROOT / "checks" / "kitfacts.tcl"), kit, *keys],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def transistor_kinds(kit):
    """The kit's transistor kinds: every entry with a wmin field."""
    script = f"source {{{ROOT / 'kits' / kit}.tcl}}\n" \
             "puts [lmap k [dict keys $kit] {expr {[dict exists $kit $k wmin] ? $k : [continue]}}]\n"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.split()


KINDS = [(kit, kind) for kit in KITS for kind in transistor_kinds(kit)]


@pytest.fixture
def copy(tmp_path):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("build"))
    return tmp_path


def set_size(copy, kit, path, value):
    """Set one size in the copy's sizes file: a line 'dict set sizes PATH {VALUE}' at its end."""
    with open(copy / "design" / kit / "sizes.tcl", "a") as f:
        f.write(f"dict set sizes {path} {{{value}}}\n")


def check(copy, kit):
    """(exit code, output) of the sizes check in plain tclsh, as xschem/device_lines.tcl reads the sizes."""
    script = copy / "check_sizes.tcl"
    script.write_text(f"source {{{copy / 'xschem' / 'device_lines.tcl'}}}\n"
                      f"if {{[catch {{lsl::load {kit}}} message]}} {{ puts stderr $message; exit 1 }}\n"
                      "puts \"sizes pass: [dict size $lsl::sizes] cells\"\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    output = (run.stdout + run.stderr).strip()
    print(f"check ({kit}): {output}")
    return run.returncode, output


def build(copy, kit, cell):
    """(exit code, output, run folder) of the copy's layout/build.tcl on one cell, run in a folder of its own."""
    folder = copy / "run"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, LSL_KIT=kit, LSL_CELL=cell, LSL_GDS=str(folder / f"{cell}.gds"))
    print(f"building {cell} ({kit}) with Magic", flush=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(builtcells.magicrc(kit)),
                          str(copy / "layout" / "build.tcl")], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr, folder


def netlist(copy, kit, cell):
    """(exit code, output, output file) of the copy's xschem/netlist.sh on one cell schematic."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    output = copy / "out" / f"{cell}.spice"
    print(f"netlisting {cell} ({kit}) with xschem", flush=True)
    run = subprocess.run(["bash", "xschem/netlist.sh", "cell", kit, cell, str(output)], cwd=copy,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr, output


def step(kit):
    return float(kit_fact(kit, "grid"))


# ---- the committed sizes ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_every_present_size_passes(copy, kit):
    code, output = check(copy, kit)
    assert code == 0 and output.startswith("sizes pass"), output


def test_every_cell_script_has_a_size_shape():
    script = f"source {{{ROOT / 'layout' / 'prim' / 'size_check.tcl'}}}\n" \
             "dict for {cell shape} $lsl::size_shapes {\n" \
             "    if {[info commands lsl::check_$shape] eq {}} { puts stderr \"$cell: no lsl::check_$shape\" }\n" \
             "    puts $cell\n}\n"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    cells = sorted(path.stem for path in (ROOT / "layout" / "cells").glob("*.tcl"))
    assert sorted(run.stdout.split()) == cells


# ---- the limits, past and at each bound ---------------------------------------------------------------

@pytest.mark.parametrize("bound", ["wmin", "wmax", "lmin", "lmax"])
@pytest.mark.parametrize("kit, kind", KINDS)
def test_transistor_limit_passes_and_just_past_it_fails(copy, kit, kind, bound):
    limits = {key: float(kit_fact(kit, kind, key)) for key in ("wmin", "wmax", "lmin", "lmax")}
    key = bound[0]
    other = "l" if key == "w" else "w"
    past = limits[bound] + (step(kit) if bound.endswith("max") else -step(kit))
    for value, passes in ((limits[bound], True), (round(past, 6), False)):
        sizes = {key: value, other: limits[f"{other}min"]}
        set_size(copy, kit, "switch_top", f"kind {kind} w {sizes['w']} l {sizes['l']} fingers 1")
        code, output = check(copy, kit)
        if passes:
            assert code == 0, output
        else:
            word = "above" if bound.endswith("max") else "below"
            assert code == 1 and f"design/{kit}/sizes.tcl: switch_top {key} '{value}' is {word}" in output, output


@pytest.mark.parametrize("bound", ["wmin", "wmax", "lmin", "lmax"])
@pytest.mark.parametrize("kit", KITS)
def test_mim_limit_passes_and_just_past_it_fails(copy, kit, bound):
    limit = float(kit_fact(kit, "cap", "limits", bound))
    past = round(limit + (step(kit) if bound.endswith("max") else -step(kit)), 6)
    set_size(copy, kit, f"capcc_int1 {bound[0]}", limit)
    assert check(copy, kit)[0] == 0
    set_size(copy, kit, f"capcc_int1 {bound[0]}", past)
    code, output = check(copy, kit)
    word = "above" if bound.endswith("max") else "below"
    assert code == 1 and f"design/{kit}/sizes.tcl: capcc_int1 {bound[0]} '{past}' is {word}" in output, output


@pytest.mark.parametrize("kit", KITS)
def test_finger_past_the_tap_estimate_both_ways_fails(copy, kit):
    clearance = float(kit_fact(kit, "fet_tap_estimate", "clearance"))
    edge = float(kit_fact(kit, "fet_tap_estimate", "extent")) - 2 * clearance
    set_size(copy, kit, "ota_fc rows pair", f"kind pfet w {edge} l {edge} devices {{IP 8 IN 8}}")
    assert check(copy, kit)[0] == 0
    past = round(edge + step(kit), 6)
    set_size(copy, kit, "ota_fc rows pair", f"kind pfet w {past} l {past} devices {{IP 8 IN 8}}")
    code, output = check(copy, kit)
    assert code == 1 and f"ota_fc rows pair w {past} and ota_fc rows pair l {past} are both above" in output, output


# ---- garbled values and entries -----------------------------------------------------------------------

@pytest.mark.parametrize("kit, path, value, message", [
    ("sky130", "capcc_int1 l", "0x10", "capcc_int1 l '0x10' is not a decimal number"),
    ("sky130", "capcc_int1 w", "1e400", "capcc_int1 w '1e400' is not finite"),
    ("sky130", "capcc_int1 w", "", "capcc_int1 w '' is not a decimal number"),
    ("sky130", "diffpair_in fingers", "010", "diffpair_in fingers '010' is not a whole number"),
    ("sky130", "capcc_int2 groups CDN", "2.5", "capcc_int2 groups CDN '2.5' is not a whole number"),
    ("sky130", "capcc_int2 rows", "0", "capcc_int2 rows '0' is not above zero"),
    ("sg13g2", "mirror_n112 ratio", "1 x 2", "mirror_n112 ratio 1 'x' is not a whole number"),
    ("sg13g2", "ota_fc rows nsource devices QN", "-1", "ota_fc rows nsource devices QN '-1' is not above zero"),
    ("sg13g2", "cmfb_sc sense", "nan", "cmfb_sc sense 'nan' is not a whole number"),
    ("sg13g2", "tgate_sw nkind", "nfet_lvt", "tgate_sw nkind 'nfet_lvt' is no transistor of kit sg13g2"),
    ("sky130", "cmfb_sc switch pkind", "nfet", "cmfb_sc switch pkind 'nfet' is no pfet"),
    ("sky130", "tgate_sw l", "0.345", "tgate_sw l '0.345' is below 0.35 um, the least pfet_lvt length"),
    ("sky130", "guardring_nfet", "w 2.0 l", "guardring_nfet 'w 2.0 l' is not a list of keys and values"),
    ("sky130", "guardring_nfet", "w 2.0", "guardring_nfet l is missing"),
    ("sky130", "newcell", "w 2.0", "newcell has no size check"),
])
def test_garbled_value_names_the_file_and_key(copy, kit, path, value, message):
    set_size(copy, kit, path, value)
    code, output = check(copy, kit)
    assert code == 1 and f"design/{kit}/sizes.tcl: {message}" in output, output


def test_garbled_sizes_file_fails(copy):
    with open(copy / "design" / "sky130" / "sizes.tcl", "a") as f:
        f.write("dict set sizes capcc_int1 {w 5.0\n")
    code, output = check(copy, "sky130")
    assert code == 1 and "design/sky130/sizes.tcl does not load: missing close-brace" in output, output


def test_sizes_file_without_sizes_fails(copy):
    (copy / "design" / "sky130" / "sizes.tcl").write_text("set other 1\n")
    code, output = check(copy, "sky130")
    assert code == 1 and "design/sky130/sizes.tcl does not load: it sets no 'sizes'" in output, output


def test_missing_sizes_file_fails_both_readers(copy):
    (copy / "design" / "sg13g2" / "sizes.tcl").unlink()
    code, output = check(copy, "sg13g2")
    assert code == 1 and "lsl: no design/sg13g2/sizes.tcl" in output, output
    code, output, _ = build(copy, "sg13g2", "switch_top")
    assert code == 1 and "lsl: build of switch_top failed: lsl: no design/sg13g2/sizes.tcl" in output, output


def test_missing_check_fails_both_readers(copy):
    (copy / "layout" / "prim" / "size_check.tcl").unlink()
    code, output = check(copy, "sky130")
    assert code == 1 and "lsl: size check is missing: no layout/prim/size_check.tcl" in output, output
    code, output, _ = build(copy, "sky130", "switch_top")
    assert code == 1 and "lsl: size check is missing: no layout/prim/size_check.tcl" in output, output


# ---- both readers, end to end -------------------------------------------------------------------------

# Each kind of bad value at its own key; a limit stands for the kit's own, just past it.
BAD = [
    ("capcc_int1 w", "abc", "'abc' is not a decimal number"),
    ("ota_fc rows pair w", "nan", "'nan' is not finite"),
    ("cmfb_sc l", "inf", "'inf' is not finite"),
    ("switch_top w", "0", "'0' is not above zero"),
    ("mirror_n112 cascode_l", "-5", "'-5' is not above zero"),
    ("cmfb_sc w", "cap wmax", "is above"),
    ("tgate_sw wn", "nfet wmin", "is below"),
    ("diffpair_in fingers", "2.5", "'2.5' is not a whole number"),
]


def bad_value(kit, value):
    """The value itself, or for 'FACT wmin' and 'FACT wmax' the kit's limit just past it."""
    if not value.endswith(("wmin", "wmax")):
        return value
    keys = value.split()
    if keys[0] == "cap":
        keys.insert(1, "limits")
    if kit == "sky130" and keys[0] == "nfet":
        keys[0] = "nfet_lvt"
    limit = float(kit_fact(kit, *keys))
    return str(round(limit + (step(kit) if value.endswith("max") else -step(kit)), 6))


@pytest.mark.parametrize("path, value, reason", BAD, ids=[f"{p} {v}" for p, v, _ in BAD])
@pytest.mark.parametrize("kit", KITS)
def test_bad_size_stops_the_build_and_the_netlisting_before_any_work(copy, kit, path, value, reason):
    value = bad_value(kit, value)
    set_size(copy, kit, path, value)
    message = f"design/{kit}/sizes.tcl: {path} '{value}' "

    # Build a cell that does not read the key: the whole file is refused before the cell script runs
    code, output, folder = build(copy, kit, "switch_top")
    assert code == 1, output
    line = next((l for l in output.splitlines() if l.startswith("lsl: build of switch_top failed: ")), output)
    assert line.startswith(f"lsl: build of switch_top failed: {message}") and reason in line, line
    assert not (folder / "switch_top.gds").exists() and not (folder / "switch_top.drc").exists()
    # lsl::device saves every cell it draws under build/tmp/mag of the run folder
    assert not (folder / "build" / "tmp" / "mag").exists()

    # Netlist the schematic: xschem stops while it loads its rc, before it reads the schematic
    code, output, out = netlist(copy, kit, "switch_top")
    assert code == 1 and message in output and reason in output, output
    assert not out.exists() and not (copy / "build" / "xschem" / kit / "switch_top.spice").exists()


@pytest.mark.parametrize("kit", KITS)
def test_sizes_at_the_limits_draw_and_netlist(copy, kit):
    # Take each bound once: the least width with the greatest length, the greatest width with the least
    fet = {key: kit_fact(kit, "nfet", key) for key in ("wmin", "wmax", "lmin", "lmax")}
    mim = {key: kit_fact(kit, "cap", "limits", key) for key in ("wmin", "wmax", "lmin", "lmax")}
    cases = [
        ("switch_top", f"kind nfet w {fet['wmin']} l {fet['lmax']} fingers 1"),
        ("switch_top", f"kind nfet w {fet['wmax']} l {fet['lmin']} fingers 1"),
        ("capcc_int1", f"groups {{CSP 1 CIP 1 CSN 1 CIN 1}} rows 2 cols 2 lone 1 w {mim['wmin']} l {mim['lmax']}"),
        ("capcc_int1", f"groups {{CSP 1 CIP 1 CSN 1 CIN 1}} rows 2 cols 2 lone 1 w {mim['wmax']} l {mim['lmin']}"),
    ]
    for cell, entry in cases:
        set_size(copy, kit, cell, entry)
        code, output, folder = build(copy, kit, cell)
        drc = re.search(r"lsl: Magic DRC of \w+: (\d+) errors", output)
        print(f"{cell} {{{entry}}}: exit {code}, Magic DRC {drc.group(1) if drc else 'not run'}")
        assert code == 0 and (folder / f"{cell}.gds").is_file(), output[-2000:]

    # Netlist the last fet and MIM sizes: the schematics take what the layout draws
    set_size(copy, kit, "cmfb_sc w", mim["wmax"])
    set_size(copy, kit, "cmfb_sc l", mim["lmin"])
    for cell in ("switch_top", "cmfb_sc"):
        code, output, out = netlist(copy, kit, cell)
        assert code == 0 and out.is_file(), output


# ---- the limits are the generators' own ---------------------------------------------------------------

def generator_source(kit):
    """Every Tcl file beside the kit's magicrc, the generators' procs among them, as one text."""
    folder = builtcells.magicrc(kit).parent
    return "\n".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.tcl")))


def proc_body(source, name):
    match = re.search(rf"^proc {re.escape(name)} \{{[^}}]*\}} \{{\n(.*?)^\}}", source, re.MULTILINE | re.DOTALL)
    assert match, f"no proc {name} beside the kit's magicrc"
    return match.group(1)


def number_after(text, key):
    match = re.search(rf"\b{key}\s+([0-9.]+)", text)
    assert match, f"no {key} in {text[:200]}"
    return float(match.group(1))


@pytest.mark.parametrize("kit", KITS)
def test_kit_limits_are_the_generators_defaults_and_checks(kit):
    source = generator_source(kit)
    for kind in transistor_kinds(kit):
        generator = kit_fact(kit, kind, "generator")
        defaults = proc_body(source, f"{generator}_defaults")
        for key in ("wmin", "lmin"):
            print(f"{kit} {kind} {key}: kit {kit_fact(kit, kind, key)}, {generator}_defaults {number_after(defaults, key)}")
            assert float(kit_fact(kit, kind, key)) == number_after(defaults, key)

        # Read the oversize width and the tap estimate off the generator's mos_check
        check = proc_body(source, f"{generator.split('::')[0]}::mos_check")
        assert re.search(r"set clearance ([0-9.]+)", check).group(1) == kit_fact(kit, "fet_tap_estimate", "clearance")
        extent = re.search(r"min\(\$xext, \$yext\)\]\s*>\s*([0-9.]+)", check).group(1)
        assert float(extent) == float(kit_fact(kit, "fet_tap_estimate", "extent"))
        for key, name in (("wmax", "w"), ("lmax", "l")):
            oversize = re.search(rf"set {name} ([0-9.]+)\n\s*puts -nonewline stderr", check).group(1)
            assert float(oversize) == float(kit_fact(kit, kind, key))

    generator = kit_fact(kit, "cap", "generator")
    defaults = proc_body(source, f"{generator}_defaults")
    for key in ("wmin", "wmax", "lmin", "lmax"):
        assert float(kit_fact(kit, "cap", "limits", key)) == number_after(defaults, key), key
