"""ngspice runs of the project's own checks, on schematics, with the kit's models at the sign-off corners."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from piers.tech.layers import KIT, kit_root

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:from|at)=.*)?\s*$")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open input file|could not find a valid modelname|"
                   r"^undefined parameter|too (few|many) parameters for subcircuit", re.I)


class SimulationError(RuntimeError):
    """ngspice could not give a usable result."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(path=LIMITS):
    """The corners of a sign-off limits file, by name, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"corner table {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"corner table {path} cannot be read: {error}") from error
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"corner {entry!r} in {path} is incomplete: {error}") from error
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{path} holds no corner")
    return found


def header(corner, kit=KIT):
    """Model sections, temperature and vdd of a corner, as signoff writes them for a bench."""
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner.name}", f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}"]
    if corner.res != "typ":
        lines += [f".lib {models / 'cornerRES.lib'} res_{corner.res}", f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}"]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder, kit=KIT, seed=1):
    """The start-up file of a run folder: one thread, the kit's compiled models and the random seed."""
    osdi = sorted((kit_root(kit) / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled models for ngspice")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"set rndseed={seed}"]
    lines += [f"osdi {path}" for path in osdi]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, folder, name, seed=1, timeout=1800, kit=KIT):
    """Run a deck in its own folder and return the log; any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, kit, seed)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {path}") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


def values(log, names):
    """Figures printed as 'name = number'; a missing, repeated or unreadable figure raises SimulationError."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        key = match.group(1).lower()
        if key in found:
            raise SimulationError(f"figure {key} printed twice")
        try:
            number = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"figure {key} is not a number: {line.strip()!r}") from error
        if not math.isfinite(number):
            raise SimulationError(f"figure {key} is {number}")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure printed for {', '.join(missing)}")
    return found
