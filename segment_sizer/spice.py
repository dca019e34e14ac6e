import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "sar7.limits.toml"
LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP = {"high": "high", "low": "low", None: "typical"}
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|simulation interrupted|doAnalyses: TRAN", re.I | re.M)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None
    cap: str | None
    params: dict


def corners(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpiceError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res"), entry.get("cap"), dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: a corner lacks or garbles {error}") from None
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path} has no corner")
    return found


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise SpiceError(f"no corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


def model_lines(corner_entry, pdk_root=None, mismatch=False):
    """The kit's continuous models for one corner, loaded once, with or without device mismatch."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    combined = Path(pdk_root) / kit.PDK / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SpiceError(f"{combined} is missing")
    process = corner_entry.process
    res = LEVELS[corner_entry.res]
    cap = LEVELS[corner_entry.cap]
    rescap = f"res_{RESCAP[corner_entry.res]}__cap_{RESCAP[corner_entry.cap]}"
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines += [f".include {combined / name}" for name in files]
    return lines


def deck(body, corner_entry, netlist, seed=1, pdk_root=None, mismatch=False):
    """A run deck: the bench's title, the corner's models and values, the netlist, the bench."""
    body_lines = body.splitlines()
    if not body_lines or not body_lines[0].startswith("*"):
        raise SpiceError("a bench deck must begin with its title line")
    lines = [body_lines[0], f"* run at {corner_entry.name}"]
    lines += model_lines(corner_entry, pdk_root, mismatch)
    lines += [f".option seed={int(seed)}", f".temp {corner_entry.temp:g}", f".param vdd={corner_entry.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner_entry.params.items()]
    lines.append(f".include {Path(netlist).resolve()}")
    lines += body_lines[1:]
    return "\n".join(lines) + "\n"


def run(body, corner_entry, netlist, folder, seed=1, pdk_root=None, mismatch=False):
    """Runs one deck with one thread in its own folder and returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise SpiceError(f"{netlist} is missing")
    (folder / "run.sp").write_text(deck(body, corner_entry, netlist, seed, pdk_root, mismatch))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice ended with {result.returncode} in {folder}")
    found = ERROR_LINE.search(log)
    if found:
        raise SpiceError(f"ngspice reported {found.group(0).strip()!r} in {folder / 'run.log'}")
    return log
