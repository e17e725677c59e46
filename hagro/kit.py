import os
import tomllib
from pathlib import Path

from hagro import sim
from hagro.sim import SimulationError

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = Path("signoff/hagro.limits.toml")
CELLS = ["hagro_bias", "hagro_comparator", "hagro_halfcells", "hagro_dac", "hagro_trim"]
DRAWN = ["hagro_comparator", "hagro_halfcells"]
EXTRACTED = Path("build/extracted")
PARAMETER_LEVELS = {"typical": "nom", "high": "high", "low": "low"}


def corner(name):
    """A corner of the locked limits, by name."""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"{LIMITS} has no corner {name}")


def header(entry, seed):
    """The kit's models at one corner, as the sign-off includes them."""
    process = entry["process"]
    level = entry.get("res", "typical")
    if entry.get("cap", level) != level:
        raise SimulationError(f"corner {entry['name']}: res and cap must move together")
    parameters = PARAMETER_LEVELS[level]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{level}__cap_{level}.spice", f"rescap/res_{level}__cap_{level}__lin.spice"]
    for name in files:
        if not (MODELS / name).is_file():
            raise SimulationError(f"{MODELS / name}: kit file not found")
    lines = [f"* {entry['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {MODELS / name}" for name in files]
    lines.append(f".option seed={seed} reltol=1e-4")
    return "\n".join(lines) + "\n"


def netlist(view):
    """Includes of every cell: all schematics, or the drawn cells as `signoff extract` wrote
    them and the rest as schematics."""
    if view not in ("schematic", "extracted"):
        raise SimulationError(f"view {view!r} is neither schematic nor extracted")
    lines = []
    for cell in CELLS:
        path = Path.cwd() / "spice" / f"{cell}.spice"
        if view == "extracted" and cell in DRAWN:
            path = Path.cwd() / EXTRACTED / f"{cell}.spice"
            if not path.is_file():
                raise SimulationError(f"{path}: no extracted netlist; run signoff extract first")
        lines.append(f".include {path}\n")
    return "".join(lines)


def runner_at(entry, temp, folder, seed=1, view="schematic"):
    """A sim.Runner at one corner and temperature, working in folder."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(entry, seed))
    (folder / "cells.spice").write_text(netlist(view))
    os.environ.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(temp)})
    return sim.Runner()
