"""The layout library's part list in layout/lsl.tcl: every part listed once, in dependency order, none missing."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def source_library(root, tmp_path):
    """Source root/layout/lsl.tcl in plain tclsh and print lsl::parts, a part a line; returns (exit code, output)."""
    # From a file, not stdin: tclsh then exits non-zero on an error.
    script = tmp_path / "parts.tcl"
    script.write_text(f"source {{{root / 'layout' / 'lsl.tcl'}}}\n"
                      "foreach {folder name label} $lsl::parts { puts \"$folder\\t$name\\t$label\" }\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return run.returncode, (run.stdout + run.stderr).strip()


@pytest.fixture
def parts(tmp_path):
    """The part list as (folder, file, label) triples, read from Tcl itself."""
    code, out = source_library(ROOT, tmp_path)
    assert code == 0, out
    return [tuple(line.split("\t")) for line in out.splitlines()]


def code_lines(path):
    return "\n".join(line for line in path.read_text().splitlines() if not line.strip().startswith("#"))


def test_library_sources_in_plain_tclsh_and_lists_parts(parts):
    listed = parts
    print(f"{len(listed)} parts listed")
    assert len(listed) >= 10
    assert all(label for _, _, label in listed)


def test_every_library_file_is_listed_once(parts):
    listed = [f"{folder}/{name}.tcl" for folder, name, _ in parts]
    assert len(listed) == len(set(listed)), listed
    on_disk = sorted(str(p.relative_to(ROOT / "layout")) for folder in ("prim", "blocks")
                     for p in (ROOT / "layout" / folder).glob("*.tcl"))
    assert sorted(listed) == on_disk


def test_parts_come_after_the_parts_they_call(parts):
    listed = parts
    defined = []
    for folder, name, _ in listed:
        text = (ROOT / "layout" / folder / f"{name}.tcl").read_text()
        defined.append(set(re.findall(r"^proc lsl::(\w+)", text, re.MULTILINE)))
    for i, (folder, name, _) in enumerate(listed):
        text = code_lines(ROOT / "layout" / folder / f"{name}.tcl")
        later = set().union(*defined[i + 1:]) - defined[i]
        called = sorted(p for p in later if re.search(rf"(?<![\w$]){p}\b", text))
        assert not called, f"{folder}/{name}.tcl calls {called}, defined by a part listed after it"


@pytest.mark.parametrize("missing", ["gate", "dealing"])
def test_missing_part_stops_the_library_and_names_it(tmp_path, missing):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "layout" / "prim" / f"{missing}.tcl").unlink()
    code, out = source_library(tmp_path, tmp_path)
    assert code != 0, out
    assert f"no layout/prim/{missing}.tcl" in out and "is missing" in out, out
