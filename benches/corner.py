"""Write an ngspice header for one corner of the locked limits.

The lines match the header that signoff gives its own runs, so a block bench
run by hand sees the same models, temperature and supply.
"""
import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "txpll.limits.toml"
FET_CORNERS = {"tt", "ss", "ff", "sf", "fs"}


def corner_table(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"corner {name} is not in {LIMITS.name}")


def header(name, seed=1, mismatch=False):
    corner = corner_table(name)
    return crossing_header(corner["process"], corner["vdd"], corner["temp"], corner.get("res"), corner.get("cap"),
                           seed, name, mismatch)


def crossing_header(process, vdd, temp, res=None, cap=None, seed=1, name=None, mismatch=False):
    """Header of any process, supply and temperature, for runs at crossings outside the limits.

    With mismatch the kit's device mismatch is switched on, drawn from the seed.
    """
    if process not in FET_CORNERS:
        raise SystemExit(f"process {process} has no model section")
    res = {"high": "high", "low": "low"}.get(res, "nom")
    cap = {"high": "high", "low": "low"}.get(cap, "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* {name or f'{process}, {vdd} V, {temp} C'}"]
    lines += [f".param {p}" for p in (f"MC_MM_SWITCH={int(bool(mismatch))}", "MC_PR_SWITCH=0", "corner_factor=1",
                                       "process_mc_factor=1", "mismatch_factor=1")]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{m}.spice" for m in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / f}" for f in files]
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) == 2:
        sys.stdout.write(header(sys.argv[1]))
    elif len(sys.argv) in (4, 6):
        sys.stdout.write(crossing_header(*sys.argv[1:]))
    else:
        raise SystemExit("usage: corner.py CORNER | corner.py PROCESS VDD TEMP [RES CAP]")
