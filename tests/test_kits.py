"""Kit-file contract: every kits/*.tcl carries the same keys and the same fields in its fixed-shape entries.

A kit file may carry keys that the others lack only if it names them in its own optional_keys. Metal names
differ by kit and are not compared; the metals named in metal_order must each have a metal entry and a
mag_type, and each neighbouring pair a via entry.
"""
import json
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ROOT / "kits"

# Source a kit file and print its dict as JSON, to a fixed depth: each value's words (if it reads as a
# list) and its entries (if it reads as a dict).
DUMP_TCL = r"""
proc json_string {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n \t \\t \r \\r] $text]\""
}

proc json_node {value depth} {
    set words null
    if {![catch {llength $value}]} {
        set words "\[[join [lmap word $value {json_string $word}] ,]\]"
    }
    set entries null
    if {$depth > 0 && ![catch {dict size $value}] && [llength $value] % 2 == 0} {
        set entries "{[join [lmap key [dict keys $value] {
            string cat [json_string $key] : [json_node [dict get $value $key] [expr {$depth - 1}]]
        }] ,]}"
    }
    return "{\"words\": $words, \"entries\": $entries}"
}

source [lindex $argv 0]
if {![info exists kit]} { error "defines no kit dict" }
puts [json_node $kit 3]
"""

# Fixed-shape entries: paths whose field names every kit shares; * stands for every entry at that level.
FIXED_SHAPES = [
    ("metal", "*"),
    ("via", "*"),
    ("tap",),
    ("tap", "*"),
    ("cap",),
    ("cap", "unit"),
    ("cap", "density"),
    ("cap", "limits"),
    ("cap", "bottom_route"),
    ("cap", "top_route"),
    ("tap_rules",),
    ("tap_metal",),
    ("fet_route",),
    ("fet_tap_estimate",),
    ("spice",),
    ("gds",),
]

# Transistor kinds: nfet, pfet and their variants; all of them share one set of fields.
TRANSISTOR_KIND = re.compile(r"^[np]fet(_\w+)?$")


class KitError(Exception):
    pass


def load_kit(path, tmp_path):
    """The kit file's dict as nested {words, entries} nodes; a kit that does not load raises KitError."""
    script = tmp_path / "dump_kit.tcl"
    script.write_text(DUMP_TCL)
    run = subprocess.run(["tclsh", str(script), str(path)], capture_output=True, text=True)
    if run.returncode != 0:
        raise KitError(f"{path.stem}: kit file does not load: {run.stderr.strip()}")
    try:
        node = json.loads(run.stdout)
    except json.JSONDecodeError as error:
        raise KitError(f"{path.stem}: kit dict does not read: {error}") from error
    if node["entries"] is None:
        raise KitError(f"{path.stem}: kit is not a dict")
    return node


def load_kits(folder, tmp_path):
    kits = {path.stem: load_kit(path, tmp_path) for path in sorted(folder.glob("*.tcl"))}
    print(f"loaded kits: {', '.join(kits)}")
    return kits


def node_at(node, path):
    for key in path:
        if node["entries"] is None or key not in node["entries"]:
            return None
        node = node["entries"][key]
    return node


def expand(kit, pattern):
    """The concrete paths a shape pattern matches in one kit."""
    paths = [()]
    for key in pattern:
        grown = []
        for path in paths:
            node = node_at(kit, path)
            if node is None or node["entries"] is None:
                continue
            keys = node["entries"] if key == "*" else [key] if key in node["entries"] else []
            grown += [path + (k,) for k in keys]
        paths = grown
    return paths


def optional_keys(name, kit):
    node = node_at(kit, ("optional_keys",))
    if node is None or node["words"] is None:
        return set(), []
    errors = [f"{name}: optional_keys names '{key}', which it does not carry"
              for key in node["words"] if key not in kit["entries"]]
    return set(node["words"]), errors


def contract_errors(kits):
    """Every breach of the contract among the kits, one message each that names the kit and the key."""
    errors = [] if len(kits) >= 2 else [f"a contract needs two kits; found {sorted(kits)}"]

    # Compare the top-level keys
    optional = {}
    for name, kit in kits.items():
        optional[name], declared_errors = optional_keys(name, kit)
        errors += declared_errors
    everyone_optional = set().union(*optional.values())
    required = set().union(*(kit["entries"] for kit in kits.values())) - everyone_optional
    for name, kit in kits.items():
        errors += [f"{name}: no key '{key}'" for key in sorted(required - set(kit["entries"]))]

    # Compare the fields of fixed-shape entries
    shapes = [[pattern] for pattern in FIXED_SHAPES]
    shapes.append([(key,) for kit in kits.values() for key in kit["entries"] if TRANSISTOR_KIND.match(key)])
    for patterns in shapes:
        found = []
        for name, kit in kits.items():
            for path in sorted({p for pattern in patterns for p in expand(kit, pattern)}):
                fields = node_at(kit, path)["entries"]
                if fields is None:
                    errors.append(f"{name}: {' '.join(path)} is not a dict of fields")
                    continue
                found.append((name, path, set(fields)))
        every_field = set().union(*(fields for _, _, fields in found))
        for name, path, fields in found:
            errors += [f"{name}: {' '.join(path)} has no field '{field}'" for field in sorted(every_field - fields)]

    # Check every metal in metal_order
    for name, kit in kits.items():
        order = node_at(kit, ("metal_order",))
        if order is None or not order["words"]:
            errors.append(f"{name}: metal_order is missing or empty")
            continue
        metals = order["words"]
        for metal in metals:
            for key in ("metal", "mag_type"):
                if node_at(kit, (key, metal)) is None:
                    errors.append(f"{name}: metal {metal} of metal_order has no {key} entry")
        for lower, upper in zip(metals, metals[1:]):
            if node_at(kit, ("via", f"{lower} {upper}")) is None:
                errors.append(f"{name}: metals {lower} and {upper} of metal_order have no via entry")
    return errors


# ---- the kits as they are ---------------------------------------------------------------------------

def test_every_kit_file_loads_under_its_own_name(tmp_path):
    kits = load_kits(KITS, tmp_path)
    assert len(kits) >= 2, f"a contract needs two kits; kits/ holds {sorted(kits)}"
    for name, kit in kits.items():
        assert node_at(kit, ("name",))["words"] == [name]


def test_fewer_than_two_kits_fail(tmp_path):
    folder = write_kits(tmp_path / "kits", sky130=real("sky130"))
    assert contract_errors(load_kits(folder, tmp_path)) == ["a contract needs two kits; found ['sky130']"]
    assert contract_errors({}) == ["a contract needs two kits; found []"]


def test_kits_keep_the_contract(tmp_path):
    errors = contract_errors(load_kits(KITS, tmp_path))
    assert errors == [], "\n".join(errors)


# ---- made-up kit files ------------------------------------------------------------------------------

def write_kits(folder, **texts):
    folder.mkdir()
    for name, text in texts.items():
        (folder / f"{name}.tcl").write_text(text)
    return folder


def real(name):
    return (KITS / f"{name}.tcl").read_text()


def nokit(drop=(), add=(), replace=()):
    """sky130's kit file named nokit, less the lines that start with any of drop, plus the lines in add."""
    lines = [line for line in real("sky130").splitlines() if not any(line.startswith(d) for d in drop)]
    text = "\n".join(lines + list(add)).replace("name        sky130", "name        nokit")
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    return text + "\n"


def errors_with(tmp_path, **texts):
    texts = {"sky130": real("sky130"), "sg13g2": real("sg13g2"), **texts}
    return contract_errors(load_kits(write_kits(tmp_path / "kits", **texts), tmp_path))


def test_missing_key_names_the_key_and_the_kit(tmp_path):
    assert errors_with(tmp_path, nokit=nokit(drop=["dict set kit fet_gap"])) == ["nokit: no key 'fet_gap'"]


def test_key_that_one_kit_alone_carries_names_the_others(tmp_path):
    errors = errors_with(tmp_path, nokit=nokit(add=["dict set kit spare_rule 1.0"]))
    assert errors == ["sg13g2: no key 'spare_rule'", "sky130: no key 'spare_rule'"]


def test_key_declared_optional_is_not_asked_of_other_kits(tmp_path):
    text = nokit(add=["dict set kit spare_rule 1.0"],
                 replace=[("optional_keys {nfet_lvt pfet_lvt}", "optional_keys {nfet_lvt pfet_lvt spare_rule}")])
    assert errors_with(tmp_path, nokit=text) == []


def test_kit_without_optional_keys_misses_that_key(tmp_path):
    errors = errors_with(tmp_path, nokit=nokit(drop=["dict set kit optional_keys"]))
    assert "nokit: no key 'optional_keys'" in errors


def test_optional_key_the_kit_does_not_carry_fails(tmp_path):
    errors = errors_with(tmp_path, nokit=nokit(drop=["dict set kit pfet_lvt"]))
    assert errors == ["nokit: optional_keys names 'pfet_lvt', which it does not carry"]


@pytest.mark.parametrize("old,new,message", [
    ("metal m2 {width 0.14 space 0.14 area 0.0676}", "metal m2 {width 0.14 space 0.14}",
     "nokit: metal m2 has no field 'area'"),
    ("via {m2 m3} {type via2 size 0.28 enclosure 0.05}", "via {m2 m3} {type via2 size 0.28}",
     "nokit: via m2 m3 has no field 'enclosure'"),
    ("tap n {diff nsd contact nsc well nwell}", "tap n {diff nsd contact nsc}", "nokit: tap n has no field 'well'"),
    ("cap unit       {w 5.0 l 5.0}", "cap unit       {w 5.0}", "nokit: cap unit has no field 'l'"),
    ("cap top_route    {stub m4 runner m4 track m2 spine m1}", "cap top_route    {stub m4 runner m4 spine m1}", "nokit: cap top_route has no field 'track'"),
    ("tap_metal {conductor li first_metal m1}", "tap_metal {conductor li}",
     "nokit: tap_metal has no field 'first_metal'"),
    ("fet_route {stub m1 track m2 spine m3}", "fet_route {stub m1 track m2}", "nokit: fet_route has no field 'spine'"),
    ("lmin 0.35 wmin", "wmin", "nokit: pfet_lvt has no field 'lmin'"),
    ("lmin 0.35 wmin 0.42 lmax 29.0 wmax 29.0", "lmin 0.35 wmin 0.42 lmax 29.0", "nokit: pfet_lvt has no field 'wmax'"),
    ("cap limits     {wmin 2.0 wmax 30.0 lmin 2.0 lmax 30.0}", "cap limits     {wmin 2.0 wmax 30.0 lmin 2.0}",
     "nokit: cap limits has no field 'lmax'"),
    ("spice {fet {W=%g L=%g nf=1} cap {W=%g L=%g}}", "spice {fet {W=%g L=%g nf=1}}", "nokit: spice has no field 'cap'"),
])
def test_missing_field_names_the_entry_and_the_kit(tmp_path, old, new, message):
    assert errors_with(tmp_path, nokit=nokit(replace=[(old, new)])) == [message]


def test_missing_cap_field_names_it(tmp_path):
    assert errors_with(tmp_path, nokit=nokit(drop=["dict set kit cap unit_gap"])) == ["nokit: cap has no field 'unit_gap'"]


def test_missing_gds_field_names_it(tmp_path):
    assert errors_with(tmp_path, nokit=nokit(drop=["dict set kit gds nwell"])) == ["nokit: gds has no field 'nwell'"]


def test_extra_field_in_one_kit_names_the_others(tmp_path):
    errors = errors_with(tmp_path, nokit=nokit(replace=[("fet_route {stub m1 track m2 spine m3}",
                                                         "fet_route {stub m1 track m2 spine m3 shield m4}")]))
    assert errors == ["sg13g2: fet_route has no field 'shield'", "sky130: fet_route has no field 'shield'"]


def test_equal_new_keys_in_every_kit_pass(tmp_path):
    texts = {name: real(name) + "dict set kit gds new_marker {99 0}\ndict set kit new_rule 1.0\n"
             for name in ("sky130", "sg13g2")}
    assert contract_errors(load_kits(write_kits(tmp_path / "kits", **texts), tmp_path)) == []


def test_metal_without_entry_or_mag_type_fails(tmp_path):
    text = nokit(replace=[("metal_order {li m1 m2 m3 m4 m5}", "metal_order {li m1 m2 m3 m4 m5 m6}")])
    assert errors_with(tmp_path, nokit=text) == [
        "nokit: metal m6 of metal_order has no metal entry",
        "nokit: metal m6 of metal_order has no mag_type entry",
        "nokit: metals m5 and m6 of metal_order have no via entry",
    ]


def test_neighbours_without_via_fail(tmp_path):
    errors = errors_with(tmp_path, nokit=nokit(drop=["dict set kit via {m3 m4}"]))
    assert errors == ["nokit: metals m3 and m4 of metal_order have no via entry"]


def test_metal_without_mag_type_fails(tmp_path):
    text = nokit(replace=[("m3 metal3 ", "")])
    assert errors_with(tmp_path, nokit=text) == ["nokit: metal m3 of metal_order has no mag_type entry"]


def test_garbled_kit_file_fails_to_load(tmp_path):
    with pytest.raises(KitError, match="nokit: kit file does not load"):
        errors_with(tmp_path, nokit=nokit(add=["dict set kit metal m6 {width 1.0"]))


def test_kit_file_without_a_kit_dict_fails(tmp_path):
    with pytest.raises(KitError, match="nokit: kit file does not load: defines no kit dict"):
        errors_with(tmp_path, nokit="set other 1\n")


def test_garbled_entry_is_not_a_dict(tmp_path):
    errors = errors_with(tmp_path, nokit=nokit(replace=[("metal m2 {width 0.14 space 0.14 area 0.0676}",
                                                         "metal m2 {width 0.14 space}")]))
    assert errors == ["nokit: metal m2 is not a dict of fields"]
