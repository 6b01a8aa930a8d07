#!/usr/bin/env python3
"""Saturation margin: the least VDS - VDSAT over the OTA's conducting devices, from the ota_op log.

The post script of bench ota_op. The deck prints ngspice's device table (show) between the lines
"device table begins" and "device table ends"; each block of it has a header line, a "device" row of names,
a "model" row and one row a parameter, each with one column a device. PSP's rows ids and vdss are read as
id and vdsat, and a show that found no device of its kind ("No matching instances or models") is passed.
This script reads id, vds and vdsat
(and vgs and vth where they are there) of every device, leaves out the ones that carry no current (the
row-end dummies, whose terminals all sit on one net), and prints each device's region and margin, then
sat_margin_mv and the least device's row. Any line of the table it cannot read fails the run.

Usage: python3 benches/ota_op_margin.py [LOG]   LOG defaults to $SIGNOFF_DIR/run.log.
"""
import math
import os
import pathlib
import sys

BEGIN = "device table begins"
END = "device table ends"
NEEDED = ("id", "vds", "vdsat")
# PSP's names of the same parameters, as its OSDI devices print them
ALIASES = {"ids": "id", "vdss": "vdsat"}
# What show prints for a kind of device the netlist does not hold
NO_DEVICES = "No matching instances or models"

# A device below 1 nA carries no current: the dummies read 0 or about 1e-31 A
CONDUCTING_A = 1e-9


class TableError(Exception):
    """A log whose device table cannot be read; the run then fails."""


def say(text):
    print(f"ota_op_margin: {text}", flush=True)


def number(text, where):
    """A float from one table cell; a cell that is no finite number fails."""
    try:
        value = float(text)
    except ValueError as error:
        raise TableError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not a finite number")
    return value


def table_lines(text):
    """(line number, text) of the lines between the table's markers; exactly one table."""
    lines = text.splitlines()
    begins = [i for i, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [i for i, line in enumerate(lines) if line.strip() == END]
    if not begins or not ends:
        raise TableError(f"no device table: the log lacks '{BEGIN}' or '{END}'")
    if len(begins) > 1 or len(ends) > 1:
        raise TableError(f"{len(begins)} table starts and {len(ends)} ends; one table expected")
    if ends[0] < begins[0]:
        raise TableError(f"'{END}' comes before '{BEGIN}'")
    return [(i + 1, lines[i]) for i in range(begins[0] + 1, ends[0])]


def read_devices(text):
    """Every device of the table as a dict: name, model and each parameter as a number."""
    devices = []
    names = None
    for number_, line in table_lines(text):
        where = f"log line {number_}"
        words = line.split()

        # End a block at a blank line
        if not words:
            names = None
            continue

        # Start a block at its model family's header
        if words[0].endswith(":") and words[0] != "model":
            if names is not None:
                raise TableError(f"{where}: a new block starts before the last one ended")
            names = []
            continue
        if names is None:
            # Pass a show that found no device of its kind
            if line.strip() == NO_DEVICES:
                continue
            raise TableError(f"{where}: {line.strip()!r} lies outside any block")

        # Take the names, then the models, then one parameter a row
        key, cells = ALIASES.get(words[0], words[0]), words[1:]
        if key == "device":
            if names or not cells:
                raise TableError(f"{where}: a device row must open its block and name devices")
            names = cells
            block = [{"name": name} for name in names]
            devices += block
            continue
        if not names:
            raise TableError(f"{where}: row {key!r} comes before the block's device row")
        if len(cells) != len(names):
            raise TableError(f"{where}: row {key!r} has {len(cells)} values for {len(names)} devices")
        for device, cell in zip(block, cells):
            if key in device:
                raise TableError(f"{where}: row {key!r} appears twice in one block")
            device[key] = cell if key == "model" else number(cell, f"{where}, {key} of {device['name']}")

    if not devices:
        raise TableError("the device table holds no device")
    for device in devices:
        missing = [key for key in NEEDED if key not in device]
        if missing:
            raise TableError(f"device {device['name']} has no {', '.join(missing)}")
    return devices


def region(device):
    """off, saturation or triode, with 'weak' where the gate sits under the threshold."""
    if abs(device["id"]) < CONDUCTING_A:
        return "off"
    name = "saturation" if device["vds"] >= device["vdsat"] else "triode"
    if "vgs" in device and "vth" in device and device["vgs"] < device["vth"]:
        name = "weak " + name
    return name


def margin_mv(device):
    return (device["vds"] - device["vdsat"]) * 1000


def least_margin(devices):
    """The conducting device with the least VDS - VDSAT; none conducting fails."""
    conducting = [device for device in devices if abs(device["id"]) >= CONDUCTING_A]
    if not conducting:
        raise TableError(f"none of {len(devices)} devices carries {CONDUCTING_A:g} A or more")
    return min(conducting, key=margin_mv), conducting


def row(device):
    """One device as a line of text, without ' = ', so that signoff judges none of it."""
    parts = [f"{device['name']:24s}", f"{region(device):18s}", f"id {device['id']:.4g} A",
             f"vds {device['vds']:.4g} V", f"vdsat {device['vdsat']:.4g} V"]
    if abs(device["id"]) >= CONDUCTING_A:
        parts.append(f"margin {margin_mv(device):.1f} mV")
    return "  ".join(parts)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        say("FAIL: usage: ota_op_margin.py [LOG]")
        return 2
    if args:
        path = pathlib.Path(args[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        say("FAIL: no log given and SIGNOFF_DIR is not set")
        return 2

    try:
        # Read the table
        try:
            text = path.read_text()
        except (FileNotFoundError, IsADirectoryError) as error:
            raise TableError(f"{path}: no such file") from error
        devices = read_devices(text)
        least, conducting = least_margin(devices)
    except TableError as error:
        say(f"FAIL: {error}")
        return 1

    # Print every device, then the least
    say(f"{path}: {len(devices)} devices, {len(conducting)} conducting")
    for device in devices:
        print(f"  {row(device)}")
    print(f"least margin: {row(least)}")
    print(f"sat_margin_mv = {margin_mv(least):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
