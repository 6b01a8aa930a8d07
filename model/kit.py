"""Kit facts for the study, read from kits/<kit>.tcl through checks/kitfacts.tcl (the one source)."""
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

# A plain decimal number, as Tcl and ngspice both read it
PLAIN_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?", re.IGNORECASE)


class KitError(ValueError):
    """A kit fact that cannot be read or used; the message names the kit file and the key."""


def kit_file(kit):
    return f"kits/{kit}.tcl"


def plain_number(text, scale=1.0):
    """Value of a plain decimal number times scale; None when the text is not one, or when the value
    overflows to infinity or underflows below the smallest normal double while the text is not zero."""
    match = PLAIN_NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(text) * scale
    if not math.isfinite(value):
        return None
    if abs(value) < sys.float_info.min and float(match.group(1)) != 0:
        return None
    return value


def fact(kit, *keys, root=ROOT):
    """One kit fact as text; a missing kit or key raises, naming the kit file."""
    try:
        run = subprocess.run(["tclsh", str(pathlib.Path(root) / "checks" / "kitfacts.tcl"), kit, *keys],
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError(f"{kit_file(kit)}: not read: no tclsh on this machine") from None
    if run.returncode != 0:
        detail = run.stderr.strip().removeprefix("kitfacts: ") or f"no key '{' '.join(keys)}'"
        raise KitError(f"{kit_file(kit)}: {detail}")
    return run.stdout.strip()


def number(kit, *keys, root=ROOT, least=None, above=None):
    """One kit fact as a finite number, at least `least` or above `above` when given."""
    text = fact(kit, *keys, root=root)
    value = plain_number(text)
    where = f"{kit_file(kit)}: key '{' '.join(keys)}'"
    if value is None:
        raise KitError(f"{where} is {text!r}, not a finite number")
    if least is not None and value < least:
        raise KitError(f"{where} is {text!r}, below {least:g}")
    if above is not None and not value > above:
        raise KitError(f"{where} is {text!r}, not above {above:g}")
    return value


def vref(kit, root=ROOT):
    """VREF, which equals the supply."""
    return number(kit, "vdd", root=root, above=0)


def cap_density(kit, root=ROOT):
    """The capacitor's area density in fF/um^2 and perimeter density in fF/um."""
    area = number(kit, "cap", "density", "area_ff_um2", root=root, above=0)
    perimeter = number(kit, "cap", "density", "perimeter_ff_um", root=root, least=0)
    return area, perimeter


def unit_cap_ff(kit, w, l, root=ROOT):
    """Hand value of a w x l um unit of the kit's capacitor: area x density + perimeter x density."""
    if not (w > 0 and l > 0):
        raise ValueError(f"unit_cap_ff: unit {w} x {l} um is not above 0")
    area, perimeter = cap_density(kit, root)
    return w * l * area + 2 * (w + l) * perimeter
