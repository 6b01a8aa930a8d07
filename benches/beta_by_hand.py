#!/usr/bin/env python3
"""Feedback factor by hand: an integrator's beta solved from an extracted array's capacitances.

A second calculation of the capbeta benches' figure. It reads the extracted netlist that signoff wrote for a
run, takes each MIM unit's capacitance from its W, L and m with the kit's area and perimeter densities
(kits/<kit>.tcl, cap density) and every parasitic C element, and solves the capacitor network of the
integrating phase. The tops of every group of a side are its summing node, the CI bottoms are the outputs,
driven differentially, and every other bottom plate and VSS sit at AC ground.

Usage: python3 benches/beta_by_hand.py NETLIST --kit KIT --cell CELL [--params FILE]

NETLIST is build/signoff/<config>.sim.<bench>/spec/<bench>/<corner>/cells.spice. The ideal is
CI/(sum of the side's groups) from the unit counts in FILE (design/KIT/bench.param by default), named
c<group letter><integrator>_units as the benches read them (cs2_units for CSP of capcc_int2).
"""
import argparse
import math
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Take the shared readers from the model package
sys.path.insert(0, str(ROOT))
from model import ngspice_files  # noqa: E402
from model.kit import kit_file  # noqa: E402
from model.ngspice_files import spice_number  # noqa: E402

PORT = re.compile(r"(C[A-Z])([PN])_(TOP|BOT)")
PARAM_LINE = re.compile(r"\.(param|csparam)\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
SIDES = ("P", "N")
OUTPUT_GROUP = "CI"

# A plate side below this reads as metres: Magic writes um under the kit's scale option on one kit and
# metres with a "u" suffix on the other, and no MIM plate is 1 nm or 1 mm wide.
METRE_LIMIT = 1e-3


class HandError(Exception):
    """An input the calculation cannot use; the program then fails."""


def say(text):
    print(f"beta_by_hand: {text}", flush=True)


# ---- numbers and kit facts --------------------------------------------------------------------------

def kit_fact(kit, *keys):
    """One kit fact as text (model/ngspice_files.py), its failure this program's."""
    try:
        return ngspice_files.kit_fact(kit, *keys)
    except ngspice_files.SpiceFileError as error:
        raise HandError(str(error)) from error


def mim_facts(kit):
    """The kit's MIM device name and its densities in fF/um^2 and fF/um."""
    where = kit_file(kit)
    device = kit_fact(kit, "cap", "device")
    density = {}
    for line in kit_fact(kit, "cap", "density").splitlines():
        words = line.split()
        if len(words) != 2:
            raise HandError(f"{where}: key 'cap density' holds {line!r}, not 'name value'")
        value = spice_number(words[1])
        if value is None or value < 0:
            raise HandError(f"{where}: key 'cap density {words[0]}' is {words[1]!r}, not a finite number of 0 or more")
        density[words[0]] = value
    for key in ("area_ff_um2", "perimeter_ff_um"):
        if key not in density:
            raise HandError(f"{where}: key 'cap density' has no {key}")
    if not device or len(device.split()) != 1:
        raise HandError(f"{where}: key 'cap device' is {device!r}, not one name")
    return device, density["area_ff_um2"], density["perimeter_ff_um"]


# ---- the netlist -------------------------------------------------------------------------------------

def logical_lines(path):
    """(line number, text) of each netlist line with its '+' continuations joined; comments dropped."""
    try:
        raw = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError as error:
        raise HandError(f"{path}: no such file") from error
    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise HandError(f"{path}: line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def instance_params(words, where):
    """Name=value parameters of an instance line, as numbers."""
    params = {}
    for word in words:
        name, equals, text = word.partition("=")
        value = spice_number(text) if equals else None
        if value is None:
            raise HandError(f"{where}: parameter {word!r} is not NAME=NUMBER with a finite number")
        params[name.lower()] = value
    return params


def micrometres(value):
    return value * 1e6 if value < METRE_LIMIT else value


def read_cell(path, cell, device, area_density, perimeter_density):
    """Ports and capacitors (node, node, farads) of one subcircuit; MIM units from W, L and m by density."""
    ports = None
    capacitors = []
    units = 0
    inside = False
    for number, text in logical_lines(path):
        words = text.split()
        where = f"{path}: line {number}"
        keyword = words[0].lower()

        # Find the cell
        if not inside:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == cell:
                if ports is not None:
                    raise HandError(f"{where}: subcircuit {cell} defined twice")
                ports = words[2:]
                inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue

        # Take a MIM unit by its area and perimeter
        if keyword.startswith("x"):
            if len(words) < 4 or words[3] != device:
                raise HandError(f"{where}: {text!r} is not a {device} unit 'Xname top bottom {device} w= l='")
            params = instance_params(words[4:], where)
            unknown = sorted(set(params) - {"w", "l", "m"})
            if unknown or "w" not in params or "l" not in params:
                raise HandError(f"{where}: {device} needs w and l (and m only), has {sorted(params)}")
            width, length = micrometres(params["w"]), micrometres(params["l"])
            count = params.get("m", 1)
            if width <= 0 or length <= 0 or count < 1 or count != int(count):
                raise HandError(f"{where}: {device} with w {width} um, l {length} um, m {count} is no unit")
            femtofarads = area_density * width * length + perimeter_density * 2 * (width + length)
            capacitors.append((words[1], words[2], femtofarads * count * 1e-15))
            units += int(count)
            continue

        # Take a parasitic capacitor
        if keyword.startswith("c"):
            value = spice_number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise HandError(f"{where}: {text!r} is not 'Cname node node farads' with finite farads")
            capacitors.append((words[1], words[2], value))
            continue

        raise HandError(f"{where}: {text!r} is neither a {device} unit nor a capacitor")

    if ports is None:
        raise HandError(f"{path}: no subcircuit {cell}")
    if inside:
        raise HandError(f"{path}: subcircuit {cell} has no .ends")
    return ports, capacitors, units


def port_roles(ports):
    """The groups of each side, checked: every group has a top and a bottom on both sides, with CI among them."""
    found = {}
    for port in ports:
        match = PORT.fullmatch(port)
        if port == "VSS":
            continue
        if not match:
            raise HandError(f"port {port} is neither GROUP{{P,N}}_{{TOP,BOT}} nor VSS")
        found.setdefault(match.group(2), {}).setdefault(match.group(1), set()).add(match.group(3))
    if "VSS" not in ports:
        raise HandError("no VSS port")
    for side in SIDES:
        groups = found.get(side, {})
        if OUTPUT_GROUP not in groups:
            raise HandError(f"side {side} has no {OUTPUT_GROUP}{side}_TOP and _BOT")
        for group, plates in groups.items():
            if plates != {"TOP", "BOT"}:
                raise HandError(f"group {group}{side} lacks its {({'TOP', 'BOT'} - plates).pop()} port")
    if set(found.get("P", {})) != set(found.get("N", {})):
        raise HandError(f"sides differ: P has {sorted(found.get('P', {}))}, N has {sorted(found.get('N', {}))}")
    return sorted(found["P"])


# ---- the network -------------------------------------------------------------------------------------

def solve_beta(ports, capacitors):
    """Each side's summing-node voltage over its output's, outputs at +1/2 and -1/2."""
    groups = port_roles(ports)

    # Join each side's tops into its summing node
    # a name with a space, which no netlist node can have
    node_of = {f"{group}{side}_TOP": f"sum {side}" for group in groups for side in SIDES}
    fixed = {f"{group}{side}_BOT": 0.0 for group in groups for side in SIDES}
    fixed.update({"CIP_BOT": 0.5, "CIN_BOT": -0.5, "VSS": 0.0})

    # Stamp every capacitor between distinct nodes
    stamps = {}
    for first, second, value in capacitors:
        a, b = node_of.get(first, first), node_of.get(second, second)
        if a != b:
            key = tuple(sorted((a, b)))
            stamps[key] = stamps.get(key, 0.0) + value

    # Keep floating nodes that reach a fixed node
    floating = sorted({node for key in stamps for node in key if node not in fixed})
    linked = {node: set() for node in floating}
    for a, b in stamps:
        if a in linked and b in linked:
            linked[a].add(b)
            linked[b].add(a)
    reach = {node for node in floating if any(other in fixed for key in stamps if node in key for other in key)}
    frontier = list(reach)
    while frontier:
        for other in linked[frontier.pop()]:
            if other not in reach:
                reach.add(other)
                frontier.append(other)
    for side in SIDES:
        if f"sum {side}" not in reach:
            raise HandError(f"summing node {side} has no capacitance to a driven or grounded node")
    unknowns = [node for node in floating if node in reach]

    # Solve the charge balance of every floating node
    index = {node: i for i, node in enumerate(unknowns)}
    matrix = numpy.zeros((len(unknowns), len(unknowns)))
    source = numpy.zeros(len(unknowns))
    for (a, b), value in stamps.items():
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += value
            if there in index:
                matrix[index[here], index[there]] -= value
            else:
                source[index[here]] += value * fixed[there]
    voltages = numpy.linalg.solve(matrix, source)
    return {"P": voltages[index["sum P"]] / 0.5, "N": voltages[index["sum N"]] / -0.5}, groups


# ---- the ideal ---------------------------------------------------------------------------------------

def read_units(path, cell, groups):
    """Unit count of each group from the bench values, c<letter><integrator>_units."""
    match = re.fullmatch(r"\w*?(\d+)", cell)
    if not match:
        raise HandError(f"cell {cell}: its name ends in no integrator number")
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError as error:
        raise HandError(f"{path}: no such file") from error
    values = {}
    for line in lines:
        found = PARAM_LINE.match(line.strip())
        if found:
            values[found.group(2)] = spice_number(found.group(3))
    units = {}
    for group in groups:
        name = f"{group.lower()}{match.group(1)}_units"
        if values.get(name) is None or values[name] < 1 or values[name] != int(values[name]):
            raise HandError(f"{path}: {name}: missing or not a whole number of units")
        units[group] = int(values[name])
    return units


def ideal_beta(units):
    return units[OUTPUT_GROUP] / sum(units.values())


# ---- the program -------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--params", help="bench values with the unit counts (design/KIT/bench.param)")
    args = parser.parse_args(argv)
    params = args.params or str(ROOT / "design" / args.kit / "bench.param")

    try:
        # Read the kit's MIM facts
        device, area_density, perimeter_density = mim_facts(args.kit)
        say(f"kit {args.kit}: {device}, {area_density} fF/um^2 and {perimeter_density} fF/um")

        # Read the cell
        ports, capacitors, units = read_cell(args.netlist, args.cell, device, area_density, perimeter_density)
        say(f"{args.cell} in {args.netlist}: {units} MIM units, {len(capacitors)} capacitors in all")

        # Solve the integrating phase
        # capacitances that are each finite can still sum past a double's range
        beta, groups = solve_beta(ports, capacitors)
        for side in SIDES:
            if not (math.isfinite(beta[side]) and beta[side] > 0):
                raise HandError(f"{args.netlist}: side {side} solves to beta {beta[side]}, not a number above 0")
        ideal = ideal_beta(read_units(params, args.cell, groups))
    except HandError as error:
        say(f"FAIL: {error}")
        return 1
    except numpy.linalg.LinAlgError as error:
        say(f"FAIL: the network does not solve: {error}")
        return 1

    # Report each side and the worse
    worse = min(SIDES, key=lambda side: beta[side])
    for side in SIDES:
        print(f"beta_{side.lower()} = {beta[side]:.6f}  ({beta[side] / ideal:.5f} of ideal)")
    print(f"beta_ideal = {ideal:.6f}")
    print(f"beta_ratio = {beta[worse] / ideal:.6f}  (side {worse})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
