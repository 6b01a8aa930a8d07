#!/usr/bin/env python3
"""CACE datasheet of ota_fc: the project's xschem benches run by CACE at the locked corners.

make datasheets KIT=<kit> runs this script, which

1. reads cace/<kit>/ota_fc.yaml, CACE's datasheet, and the locked corners of signoff/dsm2-<kit>.limits.toml,
   and stops unless the datasheet's corner condition names those corners in that order;
2. writes under build/cace/<kit>/ one corner header a corner (cace/<kit>/corner.spice filled in: models,
   seed, temperature, supply) and one CACE template a parameter: the bench's schematic xschem/tb_<bench>.sch
   with three changes, listed below, and the project's symbols it places;
3. runs CACE 2.13 through its Python API, at most JOBS ngspice runs at a time, on the schematic netlists:
   CACE netlists ota_fc from xschem/ota_fc.sch, and the other cells are design/<kit>/<cell>.spice;
4. writes doc/cace/<kit>/ota_fc.md, the datasheet, and the plots CACE drew, as PNG.

A template is its bench unchanged but for
- the title: xschem writes the schematic's path as the netlist's first line, ngspice's title, so the
  bench's own title line becomes a comment;
- a header block before every other, which includes the corner's header, design/<kit>/bench.param, the
  OTA's netlist and the other cells the bench places, as signoff's runs do;
- a second control block after the bench's own, which writes the figures that the parameter names, in
  its order, to the file CACE reads.

The script fails, naming the file or the run, when CACE, ngspice or xschem is missing, when an input is
missing or malformed, when a parameter ends in an error (a crashed run, a missing result) and when a plot
is not drawn. A missed bound is a result: it is reported in the datasheet and the script succeeds.

Usage: python3 cace/datasheet.py --kit KIT [--jobs 3] [--out doc/cace/KIT]
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CACE_VERSION = "2.13.0"
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap", "hbt")

# Name the bench behind each template
# a template's stem is its parameter's name; ota_loop_curve runs the loop bench again for its sweep
BENCH_OF_TEMPLATE = {
    "ota_op": "ota_op",
    "ota_loop": "ota_loop",
    "ota_loop_curve": "ota_loop",
    "ota_noise": "ota_noise",
    "ota_settle": "ota_settle",
}

# Write a sweep for these templates
# the plot that holds the vectors, and what each written vector is; wrdata writes the scale first
SWEEPS = {
    "ota_loop_curve": ("ac2", {"t_db": "db(t)", "t_phase_deg": "tphase"}),
}


class DatasheetError(Exception):
    """An input or a run that the datasheet cannot stand on; the script then fails."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def read_yaml(path):
    """The datasheet as a dictionary."""
    import yaml

    if not path.is_file():
        raise DatasheetError(f"{path}: no such datasheet")
    try:
        sheet = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path}: not YAML: {error}") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise DatasheetError(f"{path}: no parameters table")
    return sheet


def read_corners(path):
    """The locked corners of a limits file: name -> {process, vdd, temp, and res, cap, hbt where given}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML: {error}") from None
    corners = {}
    for corner in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DatasheetError(f"{path}: a corner lacks {', '.join(missing)}")
        corners[corner["name"]] = {key: corner[key] for key in CORNER_KEYS if key in corner}
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] tables")
    return corners


def datasheet_corners(sheet, path):
    """The corners the datasheet's default corner condition enumerates."""
    try:
        return list(sheet["default_conditions"]["corner"]["enumerate"])
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no default_conditions.corner.enumerate list") from None


def corner_fields(template, path):
    """The '* field NAME = KEY[, VALUE WORD]...' lines of a corner header: NAME -> (KEY, {VALUE: WORD})."""
    fields = {}
    for line in template.splitlines():
        match = re.match(r"^\* field (\w+) = (\w+)(.*)$", line)
        if not match:
            continue
        name, key, rest = match.groups()
        words = {}
        for pair in filter(None, (part.strip() for part in rest.split(","))):
            value, _, word = pair.partition(" ")
            if not word:
                raise DatasheetError(f"{path}: field {name}: '{pair}' is not 'VALUE WORD'")
            words[value] = word.strip()
        fields[name] = (key, words)
    return fields


def corner_header(template, fields, name, corner, pdk_root, path):
    """One corner's header: the template with every field filled from the corner."""
    values = {"pdk_root": pdk_root, "name": name, "vdd": corner["vdd"], "temp": corner["temp"]}
    for field, (key, words) in fields.items():
        value = str(corner.get(key, "none"))
        word = words.get(value, value)
        if word == "none":
            raise DatasheetError(f"{path}: field {field}: corner {name} names no {key} and the field no 'none' word")
        values[field] = word
    body = "\n".join(line for line in template.splitlines() if not line.startswith("*"))
    try:
        filled = body.format(**values)
    except KeyError as error:
        raise DatasheetError(f"{path}: {{{error.args[0]}}} is no field of the header") from None
    return f"* Generated by cace/datasheet.py from {path.relative_to(ROOT)} for corner {name}; do not edit.\n{filled}\n"


def sch_value(text):
    """Text as an xschem attribute value: braces and quotes escaped."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\\\"')


def code_block(name, x, lines, header):
    """An xschem code block instance holding lines."""
    place = " place=header" if header else ""
    return f'C {{code_shown.sym}} {x} -1200 0 0 {{name={name} only_toplevel=false{place} value="{sch_value(chr(10).join(lines))}"}}'


def placed_symbols(schematic):
    """The symbols a schematic places, in file order, each once."""
    names = []
    for match in re.finditer(r"^C \{([^}]+)\}", schematic, re.MULTILINE):
        if match.group(1) not in names:
            names.append(match.group(1))
    return names


def bench_cells(schematic, kit):
    """The project's cells a bench places, but ota_fc: each symbol of xschem/ with a netlist in design/<kit>/."""
    cells = []
    for symbol in placed_symbols(schematic):
        cell = symbol.removesuffix(".sym")
        if cell != "ota_fc" and (ROOT / "xschem" / symbol).is_file() and (ROOT / "design" / kit / f"{cell}.spice").is_file():
            cells.append(cell)
    return cells


def result_lines(stem, variables):
    """The second control block: the parameter's figures, or its sweep, into CACE's result file."""
    target = "CACE{simpath}/CACE{filename}_CACE{N}.data"
    if stem in SWEEPS:
        plot, vectors = SWEEPS[stem]
        written = variables[1:]
        if list(vectors) != written:
            raise DatasheetError(f"template {stem}: its variables after the scale must be {', '.join(vectors)}")
        lines = [".control", f"setplot {plot}"]
        lines += [f"let {name} = {vectors[name]}" for name in written]
        lines += ["set wr_singlescale", f"wrdata {target} {' '.join(written)}", ".endc"]
        return lines

    # Write the figures on one line
    # echo gives six significant digits, fewer than signoff prints but more than the datasheet shows
    return [".control", "echo " + " ".join(f"$&{name}" for name in variables) + f" > {target}", ".endc"]


def make_template(schematic, bench, stem, kit, variables):
    """A CACE template from a bench schematic: its title a comment, the set-up first, the results last."""
    title = f'name=TITLE only_toplevel=false place=header value="{bench}: '
    if schematic.count(title) != 1:
        raise DatasheetError(f"xschem/tb_{bench}.sch: no TITLE block whose value begins '{bench}: '")
    schematic = schematic.replace(title, title.replace('value="', 'value="* '))
    setup = [
        "* Set up the corner and the cells for CACE",
        f".include CACE{{root}}/build/cace/{kit}/corners/CACE{{corner}}.spice",
        f".include CACE{{root}}/design/{kit}/bench.param",
        ".include CACE{DUT_path}",
    ]
    setup += [f".include CACE{{root}}/design/{kit}/{cell}.spice" for cell in bench_cells(schematic, kit)]
    lines = schematic.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("C {"))
    lines.insert(first, code_block("CACE_SETUP", -1500, setup, header=True))
    lines.append(code_block("CACE_RESULTS", 3600, result_lines(stem, variables), header=False))
    return "\n".join(lines) + "\n"


def write_inputs(sheet, sheet_path, kit, corners, build):
    """The corner headers, the templates and the symbols they place, under build/cace/<kit>/."""
    header_path = ROOT / "cace" / kit / "corner.spice"
    if not header_path.is_file():
        raise DatasheetError(f"{header_path}: no corner header for kit {kit}")
    header = header_path.read_text()
    fields = corner_fields(header, header_path)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not pathlib.Path(pdk_root).is_dir():
        raise DatasheetError("PDK_ROOT is not set to a kit folder")

    # Write the corner headers
    (build / "corners").mkdir(parents=True)
    for name, corner in corners.items():
        (build / "corners" / f"{name}.spice").write_text(corner_header(header, fields, name, corner, pdk_root, header_path))
    say(f"wrote {len(corners)} corner headers in {(build / 'corners').relative_to(ROOT)}")

    # Write one template a parameter
    templates = build / "templates"
    templates.mkdir()
    for name, parameter in sheet["parameters"].items():
        try:
            tool = parameter["tool"]["ngspice"]
            template, variables = tool["template"], list(tool["variables"])
        except (KeyError, TypeError):
            raise DatasheetError(f"{sheet_path}: parameter {name} has no ngspice template and variables") from None
        stem = template.removesuffix(".sch")
        if stem != name or stem not in BENCH_OF_TEMPLATE:
            raise DatasheetError(f"{sheet_path}: parameter {name}: template {template} is not one of "
                                 f"{', '.join(f'{known}.sch' for known in BENCH_OF_TEMPLATE)} named after it")
        bench = BENCH_OF_TEMPLATE[stem]
        source = ROOT / "xschem" / f"tb_{bench}.sch"
        if not source.is_file():
            raise DatasheetError(f"{source}: no such bench schematic")
        schematic = source.read_text()
        (templates / template).write_text(make_template(schematic, bench, stem, kit, variables))

        # Copy the project's symbols it places
        # CACE netlists with the kit's xschemrc, which knows only xschem's own and the kit's symbols
        for symbol in placed_symbols(schematic):
            if (ROOT / "xschem" / symbol).is_file():
                (templates / symbol).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(ROOT / "xschem" / symbol, templates / symbol)
        say(f"wrote template {template} from {source.relative_to(ROOT)}")


def check_tools():
    """CACE at the pinned version, ngspice and xschem; a DatasheetError names what is missing."""
    try:
        from cace.__version__ import __version__
    except ImportError:
        raise DatasheetError(f"CACE is missing: install cace=={CACE_VERSION} (requirements.txt)") from None
    if __version__ != CACE_VERSION:
        raise DatasheetError(f"CACE {__version__} is installed; this datasheet is written for {CACE_VERSION}")
    for tool in ("ngspice", "xschem"):
        if shutil.which(tool) is None:
            raise DatasheetError(f"{tool} is not on PATH")


def run_cace(sheet_path, jobs, run_path):
    """CACE's run of every parameter: (its datasheet, results by parameter, result type by parameter, run
    folder). Its CLI exits 0 when a datasheet does not load and writes no document when a bound is missed,
    so the script calls what the CLI calls and judges the results itself."""
    from cace.parameter import ParameterManager

    manager = ParameterManager(max_runs=1, run_path=str(run_path), max_jobs=jobs)
    if manager.load_datasheet(str(sheet_path)):
        raise DatasheetError(f"{sheet_path}: CACE could not load it (its messages above)")
    for key, value in (("force", True), ("noplot", False), ("nosim", False), ("sequential", False),
                       ("netlist_source", "schematic"), ("parallel_parameters", 4)):
        manager.set_runtime_options(key, value)
    for name in manager.get_all_pnames():
        manager.queue_parameter(name)
    if manager.run_parameters_async():
        raise DatasheetError("CACE could not start: the OTA's netlist from xschem/ota_fc.sch failed (its messages above)")
    manager.join_parameters()
    manager.generate_documentation()
    return manager.get_datasheet(), manager.get_results(), manager.get_result_types(), pathlib.Path(manager.run_dir)


def run_values(run_dir, name, variables, count):
    """Each run's figures, read back from the files CACE read: one {figure: value} a run, None for a run
    that wrote fewer figures than it names. CACE itself reads such a row into the wrong figures."""
    runs = []
    for index in range(count):
        path = run_dir / "parameters" / name / f"run_{index:0{len(str(count))}d}" / f"{name}_{index}.data"
        fields = path.read_text().split() if path.is_file() else []
        runs.append(dict(zip(variables, map(float, fields))) if len(fields) == len(variables) else None)
    return runs


def compare_netlists(kit, build):
    """Say whether CACE's netlist of ota_fc has the device lines of design/<kit>/ota_fc.spice."""
    def devices(path):
        return [line for line in path.read_text().splitlines() if line and line[0] not in "*."]

    ours, cace = ROOT / "design" / kit / "ota_fc.spice", build / "netlist" / "schematic" / "ota_fc.spice"
    if devices(ours) == devices(cace):
        say(f"CACE's netlist of ota_fc has the device lines of {ours.relative_to(ROOT)}")
        return True
    say(f"note: CACE's netlist of ota_fc differs from {ours.relative_to(ROOT)} (make schematics-check)")
    return False


def git_commit(path=None):
    """The commit the run stands on, or the last that changed a path; marked when the work tree holds
    changes to what the runs read."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    if path:
        commit = git("log", "-1", "--format=%h", "--", path) or "unknown"
    else:
        commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", *([path] if path else ["xschem", "design", "cace", "signoff"]))
    return f"{commit} with local changes" if changed else commit


def figure_rows(sheet, results, types, run_dir, corner_names):
    """One row a figure of a bound or a trend: (parameter, figure, display, unit, bound text, values by corner
    with None for a failed run, worst value, verdict). Where CACE judged a figure, its verdict must be ours."""
    from cace.parameter.parameter import ResultType

    rows = []
    for name, parameter in sheet["parameters"].items():
        if not parameter.get("spec"):
            continue
        variables = parameter["tool"]["ngspice"]["variables"]
        runs = run_values(run_dir, name, variables, len(corner_names))
        for figure, spec in parameter["spec"].items():
            values = {corner: run[figure] if run else None for corner, run in zip(corner_names, runs)}
            known = [value for value in values.values() if value is not None]
            bounds, worst, fails = [], None, False
            for key, word, pick in (("minimum", "at least", min), ("maximum", "at most", max)):
                bound = spec.get(key, {}).get("value", "any")
                if bound == "any":
                    continue
                bounds.append(f"{word} {bound}")
                if known:
                    worst = pick(known)
                    fails |= worst < float(bound) if key == "minimum" else worst > float(bound)
            if not bounds:
                verdict = "trend"
            elif fails:
                verdict = "missed"
            else:
                verdict = "not measured" if None in values.values() else "met"

            # Check CACE's own verdict
            # a short row shifts CACE's reading of every later figure, so a failed run leaves it unchecked
            if types.get(name) in (ResultType.SUCCESS, ResultType.FAILURE) and bounds and None not in runs:
                cace_fails = "fail" in results[name][figure].status.values()
                if cace_fails != fails:
                    raise DatasheetError(f"parameter {name}: CACE judges {figure} {'missed' if cace_fails else 'met'}, "
                                         f"its values {'missed' if fails else 'met'}: a unit that CACE scales?")
            display, unit = display_unit(spec, figure)
            rows.append((name, figure, display, unit, " and ".join(bounds) or "none", values, worst, verdict))
    return rows


def display_unit(spec, figure):
    """A figure's words and unit: CACE's unit, or else the unit in brackets that ends its display.
    Percent, uA and nV take no CACE unit, since CACE would scale the bound into SI and the bench's figure not."""
    display = spec.get("display", figure)
    if spec.get("unit"):
        return display, spec["unit"]
    if display.endswith(")") and " (" in display:
        words, _, unit = display.rpartition(" (")
        return words, unit[:-1]
    return display, ""


def pending_rows(kit):
    """The rows of signoff/pending for the kit's dsm2 configuration: row name -> reason."""
    rows = {}
    path = ROOT / "signoff" / "pending"
    for line in path.read_text().splitlines() if path.is_file() else []:
        match = re.match(rf"^dsm2-{kit}:spec:(\S+)\s+(.*)$", line)
        if match:
            rows[match.group(1)] = match.group(2)
    return rows


def cace_pending_rows(kit):
    """The rows of signoff/pending about this kit's CACE datasheet: key -> reason."""
    path = ROOT / "signoff" / "pending"
    lines = path.read_text().splitlines() if path.is_file() else []
    return dict(line.split(None, 1) for line in lines if line.startswith(f"bench:cace-{kit}"))


def signoff_rows(kit):
    """The rows of signoff/dsm2-<kit>.toml: figure (BENCH.NAME) -> row name."""
    path = ROOT / "signoff" / f"dsm2-{kit}.toml"
    return {row["figure"]: row["name"] for row in tomllib.loads(path.read_text()).get("spec", [])}


def number(value):
    """A figure in four significant digits."""
    return f"{value:.4g}"


def run_failures(sheet, types, run_dir, corner_names):
    """What did not run: a parameter CACE ended in an error, a run that wrote fewer figures than it names.
    Returns the sentences and the parameters that hold a failed run."""
    from cace.parameter.parameter import ResultType

    failures, failed = [], set()
    for name, parameter in sheet["parameters"].items():
        if types.get(name) not in (ResultType.SUCCESS, ResultType.FAILURE):
            failures.append(f"CACE ended parameter {name} in {str(types.get(name)).split()[0].lower()}")
        if name in SWEEPS:
            continue
        variables = parameter["tool"]["ngspice"]["variables"]
        count = len(corner_names)
        for index, run in enumerate(run_values(run_dir, name, variables, count)):
            if run is None:
                failed.add(name)
                folder = f"parameters/{name}/run_{index:0{len(str(count))}d}"
                failures.append(f"the run of {name} at {corner_names[index]} left a figure unwritten (ngspice's log "
                                f"in {folder} of the run under {run_dir.parent.relative_to(ROOT)})")
    return failures, failed


def mark_generated(source, target, kit):
    """A copy of a PNG whose first text chunk says that it is generated and by what."""
    from PIL import Image, PngImagePlugin

    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Generated by make datasheets KIT={kit} (cace/datasheet.py with CACE {CACE_VERSION}); do not edit.")
    with Image.open(source) as image:
        image.save(target, pnginfo=info)


def copy_plots(sheet, run_dir, out, kit, failed):
    """The plots CACE drew, copied beside the document: (title, plot name) each, and the plots it did not
    draw. The plots of a parameter with a failed run are left out: CACE drew them from its misread rows."""
    for old in out.glob("*.png"):
        old.unlink()
    plots, missing = [], []
    for name, parameter in sheet["parameters"].items():
        if name in failed:
            continue
        for plot in parameter.get("plot", {}):
            source = run_dir / "parameters" / name / f"{plot}.png"
            if source.is_file():
                mark_generated(source, out / f"{plot}.png", kit)
                plots.append((parameter["plot"][plot].get("title", plot), plot))
            else:
                missing.append(f"CACE drew no plot {plot} of {name}")
    return plots, missing


def write_document(kit, sheet, results, types, run_dir, corners, out, netlist_same):
    """doc/cace/<kit>/ota_fc.md and the plots beside it; the list of what did not run or was not drawn."""
    corner_names = list(corners)
    rows = figure_rows(sheet, results, types, run_dir, corner_names)
    out.mkdir(parents=True, exist_ok=True)
    failures, failed = run_failures(sheet, types, run_dir, corner_names)
    plots, missing = copy_plots(sheet, run_dir, out, kit, failed)
    failures += missing

    # Introduce the datasheet
    kit_name = {"sky130": "SKY130", "sg13g2": "SG13G2"}.get(kit, kit)
    lines = [
        f"<!-- Generated by make datasheets KIT={kit} (cace/datasheet.py with CACE {CACE_VERSION}) from "
        f"cace/{kit}/ota_fc.yaml; do not edit. -->",
        f"# ota_fc on {kit_name}: CACE datasheet",
        "",
        f"This datasheet shows the folded-cascode OTA `ota_fc` on {kit_name} as CACE characterises it. CACE runs",
        "the project's own xschem benches (`xschem/tb_ota_op.sch`, `tb_ota_loop.sch`, `tb_ota_noise.sch` and",
        "`tb_ota_settle.sch`) at the seven locked corners and judges each figure against the bound of its row in",
        f"`signoff/dsm2-{kit}.toml`. It runs on the schematic netlists. CACE netlists the OTA from",
        f"`xschem/ota_fc.sch`, and the array, the CMFB and the switches are `design/{kit}/*.spice`. No",
        "parasitics are in it, so its figures differ from those of the extracted cells, which sign the OTA off",
        f"with `signoff run signoff/dsm2-{kit}.toml`. This datasheet is a characterisation view.",
        "",
        f"The runs stand on commit {git_commit()}, and the OTA's sizes on commit {git_commit(f'design/{kit}/sizes.tcl')},",
        f"the last that changed `design/{kit}/sizes.tcl`. You remake this file with `make datasheets KIT={kit}`.",
    ]
    if not netlist_same:
        lines += ["", f"CACE's netlist of the OTA differs from `design/{kit}/ota_fc.spice`, which has not been",
                  "netlisted again since the schematic or its sizes changed."]
    if failures:
        lines += ["", "Not everything ran, and `make datasheets` failed:", ""] + [f"- {text}" for text in failures]
    for name in sorted(failed):
        lines += ["", f"The plots of {name} are left out. CACE reads the failed run's short row into the wrong",
                  "figures, so they would show misread values; the table below does not."]
    for key, reason in cace_pending_rows(kit).items():
        lines += ["", f"The pending row `{key}` says why: {reason}"]

    # List the corners
    lines += ["", "## Corners", "",
              "Each corner is read from the locked limits file. Every run has seed 1 and one ngspice thread.", "",
              "| corner | process | VDD (V) | temperature (C) | resistors | capacitors |",
              "|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")

    # Tabulate the figures
    lines += ["", "## Figures", "",
              "Each figure is the bench's own, in its unit. The worst value against a bound is in bold. A figure",
              "without a row in the sign-off is shown for its trend. A run that failed shows a dash.", "",
              "| figure | unit | bound | " + " | ".join(corner_names) + " | verdict |",
              "|---|---|---|" + "---|" * len(corner_names) + "---|"]
    for name, figure, display, unit, bound, values, worst, verdict in rows:
        cells = ["-" if value is None else f"**{number(value)}**" if value == worst else number(value)
                 for value in values.values()]
        lines.append(f"| {display} (`{figure}`) | {unit} | {bound} | " + " | ".join(cells) + f" | {verdict} |")
    lines.append("")
    missed = [row for row in rows if row[7] == "missed"]
    if not missed and not any(row[7] == "not measured" for row in rows):
        lines.append("The schematic meets every bound.")
    pending, named = pending_rows(kit), signoff_rows(kit)
    for row in missed:
        name = named.get(f"{BENCH_OF_TEMPLATE[row[0]]}.{row[1]}", "?")
        if name in pending:
            lines.append(f"The schematic misses `{row[1]}`. Its row `{name}` stands in `signoff/pending`.")
        else:
            lines.append(f"The schematic misses `{row[1]}`, and `signoff/pending` holds no row "
                         f"`dsm2-{kit}:spec:{name}` for it.")

    # Show the plots
    lines += ["", "## Plots", ""]
    for title, plot in plots:
        lines += [f"![{title}]({plot}.png)", ""]
    (out / "ota_fc.md").write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {(out / 'ota_fc.md').relative_to(ROOT)} and {len(plots)} plots")
    for row in missed:
        say(f"missed on the schematic: {row[1]} (bound {row[4]}, worst {number(row[6])})")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--out", type=pathlib.Path, help="folder of the document (default doc/cace/KIT)")
    args = parser.parse_args(argv)
    sheet_path = ROOT / "cace" / args.kit / "ota_fc.yaml"
    limits_path = ROOT / "signoff" / f"dsm2-{args.kit}.limits.toml"
    out = (args.out or ROOT / "doc" / "cace" / args.kit).resolve()
    build = ROOT / "build" / "cace" / args.kit
    try:
        check_tools()

        # Read the datasheet and the corners
        sheet = read_yaml(sheet_path)
        corners = read_corners(limits_path)
        named = datasheet_corners(sheet, sheet_path)
        if named != list(corners):
            raise DatasheetError(f"{sheet_path}: corner enumerates {named}, but {limits_path.relative_to(ROOT)} "
                                 f"has {list(corners)}")
        say(f"{args.kit}: {len(sheet['parameters'])} parameters at {len(corners)} corners")

        # Write the inputs in a fresh run folder
        if build.exists():
            shutil.rmtree(build)
        build.mkdir(parents=True)
        write_inputs(sheet, sheet_path, args.kit, corners, build)

        # Run CACE
        # the OTA's schematic reads the kit's sizes through xschem/xschemrc, which takes the kit from LSL_KIT
        os.environ["LSL_KIT"] = args.kit
        say(f"running CACE with at most {args.jobs} ngspice runs at a time")
        sheet, results, types, run_dir = run_cace(sheet_path, args.jobs, build / "runs")
        os.chdir(ROOT)
        netlist_same = compare_netlists(args.kit, build)
        failures = write_document(args.kit, sheet, results, types, run_dir, corners, out, netlist_same)
        if failures:
            raise DatasheetError("; ".join(failures))
    except DatasheetError as error:
        print(f"datasheet: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
