"""Kit facts for the study, read from kits/<kit>.tcl through checks/kitfacts.tcl (the one source)."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def fact(kit, *keys):
    """One kit fact as text; a missing kit or key raises."""
    run = subprocess.run(["tclsh", str(ROOT / "checks" / "kitfacts.tcl"), kit, *keys],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise ValueError(run.stderr.strip() or f"kit {kit}: no fact {keys}")
    return run.stdout.strip()


def vref(kit):
    """VREF equals the supply (plan, section 1)."""
    return float(fact(kit, "vdd"))


def unit_cap_ff(kit, w, l):
    """Hand value of a w x l um unit of the kit's capacitor: area x density + perimeter x density."""
    if not (w > 0 and l > 0):
        raise ValueError(f"unit_cap_ff: unit {w} x {l} um is not above 0")
    area = float(fact(kit, "cap", "density", "area_ff_um2"))
    perimeter = float(fact(kit, "cap", "density", "perimeter_ff_um"))
    return w * l * area + 2 * (w + l) * perimeter
